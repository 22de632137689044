bilrot amplifier offset
* The offset is a DC figure, so it is read at the operating point. The transient fallback is switched
* off with optran, so that an operating point that fails voids the run instead of giving a transient's end.
.include ../spice/bilrot_core.spice
.include source.spice
.include pins.spice
.include output.spice
.options klu
vsup vdd 0 dc {vdd}
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd 0 bilrot_core
.control
set num_threads=1
optran 1 1 1 0 10u 0
op
let offset_mv = (v(out_p)-v(out_n))*1e3
print offset_mv
.endc
.end
