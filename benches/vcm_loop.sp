bilrot vcm buffer loop gain
* The loop opens between the buffer output and the gate of its feedback device. At code 8 the
* parked I legs load vcm with 1.75 kOhm into the I nodes, which are near AC ground.
.include ../spice/bilrot_core.spice
.include source.spice
.include pins.spice
.include output.spice
vsup vdd 0 dc {vdd}
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 sum_p sum_n sum_p sum_n vcm_fb cm_sense cm_sense vdd 0 bilrot_core_open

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

* step through codes 0 and 8
foreach step 0 8
  if $step = 8
    alterparam im3=0
    alterparam im2=0
    alterparam im1=0
    alterparam im0=0
    alterparam qm3=1
    alterparam qm2=1
    alterparam qm1=1
    alterparam qm0=1
  end
  .include loop_gain.ctl
  destroy all
end
.endc
.end
