bilrot supply current of two rotators on one network
.include ../spice/bilrot_core.spice
.include ../spice/bilrot_dual_core.spice
.include driver.spice
.include dual_pins.spice
.options klu
.param sigpk=0.05
* full reference, the worst case for supply current
iref 0 iref dc 10u
vsup vdd 0 dc {vdd}
xdut in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref trim_3 trim_2 trim_1 trim_0
+ a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0
+ b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0 vdd 0 bilrot_dual_core
.include dual_output.spice
.tran 2n 3u
.meas tran isup avg i(vsup) from=2u to=3u
.meas tran supply_ua param='-isup*1e6'
.save i(vsup)
.end
