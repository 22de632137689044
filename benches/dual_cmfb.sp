bilrot common-mode loop gain of each rotator with two rotators on one network
* Each amplifier's common-mode loop opens between its sense node and the gate of its cmfb pair while
* the other rotator's stays closed, with both rotators at code 0.
.include ../spice/bilrot_core.spice
.include ../spice/bilrot_dual_core.spice
.include source.spice
.include dual_pins.spice
.include dual_output.spice
vsup vdd 0 dc {vdd}
xdut in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref trim_3 trim_2 trim_1 trim_0
+ a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0
+ b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0
+ sum_a_p sum_a_n sum_a_p sum_a_n cm_a_sense cm_a_gate sum_b_p sum_b_n sum_b_p sum_b_n cm_b_sense cm_b_gate
+ vcm vdd 0 bilrot_dual_core_open

* injection into the opened loop, switched by the loop lines
.param loop_voltage=1 loop_current=0 open_a=1 open_b=0
vinja cm_a_gate cm_a_sense dc 0 ac {loop_voltage*open_a}
iinja 0 cm_a_gate dc 0 ac {loop_current*open_a}
vinjb cm_b_gate cm_b_sense dc 0 ac {loop_voltage*open_b}
iinjb 0 cm_b_gate dc 0 ac {loop_current*open_b}

.options klu
.control
set num_threads=1
set loop_quiet = ( vsig )
set loop_sweep = ( dec 40 10k 1g )

foreach opened a b
  alterparam open_a=0
  alterparam open_b=0
  alterparam open_{$opened}=1
  set loop_fwd = "v(cm_{$opened}_gate)"
  set loop_ret = "v(cm_{$opened}_sense)"
  set loop_iret = "i(vinj{$opened})"
  .include loop_gain.ctl
  let phase_margin_{$opened}_deg = phase_margin_deg
  print phase_margin_{$opened}_deg
  destroy all
end
.endc
.end
