* Bilrot digital pins held by sources
* Each bit is a parameter (0 or 1), so a control block can step codes with alterparam.

.param tr3=1 tr2=0 tr1=0 tr0=0
.param is=0 im3=1 im2=1 im1=1 im0=1
.param qs=0 qm3=0 qm2=0 qm1=0 qm0=0
vtrim3 trim_3 0 dc {vdd*tr3}
vtrim2 trim_2 0 dc {vdd*tr2}
vtrim1 trim_1 0 dc {vdd*tr1}
vtrim0 trim_0 0 dc {vdd*tr0}
vis i_sign 0 dc {vdd*is}
vim3 i_mag_3 0 dc {vdd*im3}
vim2 i_mag_2 0 dc {vdd*im2}
vim1 i_mag_1 0 dc {vdd*im1}
vim0 i_mag_0 0 dc {vdd*im0}
vqs q_sign 0 dc {vdd*qs}
vqm3 q_mag_3 0 dc {vdd*qm3}
vqm2 q_mag_2 0 dc {vdd*qm2}
vqm1 q_mag_1 0 dc {vdd*qm1}
vqm0 q_mag_0 0 dc {vdd*qm0}
