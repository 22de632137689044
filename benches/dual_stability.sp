bilrot differential loop gain of each rotator with two rotators on one network
* Each amplifier's loop opens at its inputs while the other rotator's stays closed, with both
* rotators at codes 0, 8 and 4 in turn.
.include ../spice/bilrot_core.spice
.include ../spice/bilrot_dual_core.spice
.include source.spice
.include dual_pins.spice
.include dual_output.spice
vsup vdd 0 dc {vdd}
xdut in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref trim_3 trim_2 trim_1 trim_0
+ a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0
+ b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0
+ sum_a_p sum_a_n ota_a_inp ota_a_inn cm_a cm_a sum_b_p sum_b_n ota_b_inp ota_b_inn cm_b cm_b vcm vdd 0
+ bilrot_dual_core_open

* injection into the opened rotator, switched by the loop lines
.param loop_voltage=1 loop_current=0 open_a=1 open_b=0
vinjap ota_a_inp sum_a_p dc 0 ac {0.5*loop_voltage*open_a}
vinjan ota_a_inn sum_a_n dc 0 ac {-0.5*loop_voltage*open_a}
iinjap 0 ota_a_inp dc 0 ac {0.5*loop_current*open_a}
iinjan 0 ota_a_inn dc 0 ac {-0.5*loop_current*open_a}
vinjbp ota_b_inp sum_b_p dc 0 ac {0.5*loop_voltage*open_b}
vinjbn ota_b_inn sum_b_n dc 0 ac {-0.5*loop_voltage*open_b}
iinjbp 0 ota_b_inp dc 0 ac {0.5*loop_current*open_b}
iinjbn 0 ota_b_inn dc 0 ac {-0.5*loop_current*open_b}

.options klu
.control
set num_threads=1
set loop_quiet = ( vsig )
set loop_sweep = ( dec 40 100k 1g )

foreach step 0 8 4
  .include dual_codes.ctl
  foreach opened a b
    alterparam open_a=0
    alterparam open_b=0
    alterparam open_{$opened}=1
    set loop_fwd = "v(ota_{$opened}_inp)-v(ota_{$opened}_inn)"
    set loop_ret = "v(sum_{$opened}_p)-v(sum_{$opened}_n)"
    set loop_iret = "i(vinj{$opened}p)-i(vinj{$opened}n)"
    .include loop_gain.ctl
    let phase_margin_{$opened}_deg = phase_margin_deg
    print phase_margin_{$opened}_deg
    destroy all
  end
end
.endc
.end
