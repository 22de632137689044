bilrot amplifier offset
.include ../spice/bilrot_core.spice
.include source.spice
.include pins.spice
.include output.spice
.options klu
vsup vdd 0 dc {vdd}
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd 0 bilrot_core
.tran 5n 0.4u
.meas tran outp_avg avg v(out_p) from=0.3u to=0.4u
.meas tran outn_avg avg v(out_n) from=0.3u to=0.4u
.meas tran offset_mv param='(outp_avg-outn_avg)*1e3'
.save v(out_p) v(out_n)
.end
