bilrot supply current
.include ../spice/bilrot_core.spice
.include driver.spice
.include pins.spice
.include output.spice
.options klu
.param sigpk=0.05
* full reference, the worst case for supply current
iref 0 iref dc 10u
vsup vdd 0 dc {vdd}
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd 0 bilrot_core
.tran 2n 3u
.meas tran isup avg i(vsup) from=2u to=3u
.meas tran supply_ua param='-isup*1e6'
.save i(vsup)
.end
