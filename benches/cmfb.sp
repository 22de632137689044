bilrot common-mode loop gain
* The loop opens between the sense node and the gate of the cmfb pair, with the amplifier in its
* summing configuration.
.include ../spice/bilrot_core.spice
.include source.spice
.include pins.spice
.include output.spice
vsup vdd 0 dc {vdd}
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 sum_p sum_n sum_p sum_n vcm cm_sense cm_gate vdd 0 bilrot_core_open

* injection, switched by the loop lines
.param loop_voltage=1 loop_current=0
vinj cm_gate cm_sense dc 0 ac {loop_voltage}
iinj 0 cm_gate dc 0 ac {loop_current}

.options klu
.control
set num_threads=1
set loop_quiet = ( vsig )
set loop_sweep = ( dec 40 10k 1g )
set loop_fwd = "v(cm_gate)"
set loop_ret = "v(cm_sense)"
set loop_iret = "i(vinj)"
.include loop_gain.ctl
.endc
.end
