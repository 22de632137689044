bilrot vcm buffer loop gain with two rotators
* The loop opens between the buffer output and the gate of its feedback device. At code 8 of both
* rotators the parked I legs of both I DACs load vcm, twice the single rotator's load.
.include ../spice/bilrot_core.spice
.include ../spice/bilrot_dual_core.spice
.include source.spice
.include dual_pins.spice
.include dual_output.spice
vsup vdd 0 dc {vdd}
xdut in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref trim_3 trim_2 trim_1 trim_0
+ a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0
+ b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0
+ sum_a_p sum_a_n sum_a_p sum_a_n cm_a cm_a sum_b_p sum_b_n sum_b_p sum_b_n cm_b cm_b vcm_fb vdd 0 bilrot_dual_core_open

* injection, switched by the loop lines
.param loop_voltage=1 loop_current=0
vinj vcm_fb vcm dc 0 ac {loop_voltage}
iinj 0 vcm_fb dc 0 ac {loop_current}

.options klu
.control
set num_threads=1
set loop_quiet = ( vsig )
set loop_sweep = ( dec 40 1k 1g )
set loop_fwd = "v(vcm_fb)"
set loop_ret = "v(vcm)"
set loop_iret = "i(vinj)"

* step both rotators through codes 0 and 8
foreach step 0 8
  if $step = 8
    alterparam aim3=0
    alterparam aim2=0
    alterparam aim1=0
    alterparam aim0=0
    alterparam aqm3=1
    alterparam aqm2=1
    alterparam aqm1=1
    alterparam aqm0=1
    alterparam bim3=0
    alterparam bim2=0
    alterparam bim1=0
    alterparam bim0=0
    alterparam bqm3=1
    alterparam bqm2=1
    alterparam bqm1=1
    alterparam bqm0=1
  end
  .include loop_gain.ctl
  destroy all
end
.endc
.end
