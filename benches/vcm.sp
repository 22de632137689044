bilrot vcm against the input common mode
* Code 8 ties every I leg to vcm, the heaviest load that a driver's common-mode error puts on it.
.include ../spice/bilrot_core.spice
.include source.spice
.include pins.spice
.include nodeset.spice
.param im3=0 im2=0 im1=0 im0=0 qm3=1 qm2=1 qm1=1 qm0=1
vsup vdd 0 dc {vdd}
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd 0 bilrot_core
.control
set num_threads=1
save v(vcm) v(vdd)
tran 5n 1u
meas tran vcm_mid avg v(vcm) from=0.8u to=1u
meas tran supply avg v(vdd) from=0.8u to=1u
alterparam cmoff=0.02
reset
tran 5n 1u
meas tran vcm_high avg v(vcm) from=0.8u to=1u
alterparam cmoff=-0.02
reset
tran 5n 1u
meas tran vcm_low avg v(vcm) from=0.8u to=1u
let shift_high = abs(tran2.vcm_high-tran1.vcm_mid)
let shift_low = abs(tran3.vcm_low-tran1.vcm_mid)
let vcm_shift_mv = 500*(shift_high+shift_low+abs(shift_high-shift_low))
let vcm_error_mv = 1000*(tran1.vcm_mid - tran1.supply/3)
print vcm_shift_mv vcm_error_mv
.endc
.end
