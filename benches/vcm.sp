bilrot vcm against the input common mode
* Code 8 ties every I leg to vcm, the heaviest load that a driver's common-mode error puts on it.
* The driver's common mode steps to vcm + 20 mV at 1.5 us and to vcm - 20 mV at 3 us in one transient.
.include ../spice/bilrot_core.spice
.include source.spice
.include pins.spice
.include output.spice
* Sparse, not KLU: with KLU and the network of short resistor units the ff_cold operating point
* fell back to a transient; Sparse finds it by dynamic gmin stepping.
.param im3=0 im2=0 im1=0 im0=0 qm3=1 qm2=1 qm1=1 qm0=1
.param cmstep=0.02 cmt1=1.5u cmt2=3u
vsup vdd 0 dc {vdd}
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd 0 bilrot_core
.save v(vcm)
.tran 5n 4.5u
.meas tran vcm_mid avg v(vcm) from=1.2u to=1.5u
.meas tran vcm_high avg v(vcm) from=2.7u to=3u
.meas tran vcm_low avg v(vcm) from=4.2u to=4.5u
.meas tran vcm_shift_mv param='1000*max(abs(vcm_high-vcm_mid), abs(vcm_low-vcm_mid))'
.meas tran vcm_error_mv param='1000*(vcm_mid-vdd/3)'
.end
