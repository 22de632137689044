* Bilrot digital pins of two rotators held by sources
* Each bit is a parameter (0 or 1), a and b for the two rotators, so a control block can step codes with alterparam.

.param tr3=1 tr2=0 tr1=0 tr0=0
.param ais=0 aim3=1 aim2=1 aim1=1 aim0=1 aqs=0 aqm3=0 aqm2=0 aqm1=0 aqm0=0
.param bis=0 bim3=1 bim2=1 bim1=1 bim0=1 bqs=0 bqm3=0 bqm2=0 bqm1=0 bqm0=0
vtrim3 trim_3 0 dc {vdd*tr3}
vtrim2 trim_2 0 dc {vdd*tr2}
vtrim1 trim_1 0 dc {vdd*tr1}
vtrim0 trim_0 0 dc {vdd*tr0}
vais a_i_sign 0 dc {vdd*ais}
vaim3 a_i_mag_3 0 dc {vdd*aim3}
vaim2 a_i_mag_2 0 dc {vdd*aim2}
vaim1 a_i_mag_1 0 dc {vdd*aim1}
vaim0 a_i_mag_0 0 dc {vdd*aim0}
vaqs a_q_sign 0 dc {vdd*aqs}
vaqm3 a_q_mag_3 0 dc {vdd*aqm3}
vaqm2 a_q_mag_2 0 dc {vdd*aqm2}
vaqm1 a_q_mag_1 0 dc {vdd*aqm1}
vaqm0 a_q_mag_0 0 dc {vdd*aqm0}
vbis b_i_sign 0 dc {vdd*bis}
vbim3 b_i_mag_3 0 dc {vdd*bim3}
vbim2 b_i_mag_2 0 dc {vdd*bim2}
vbim1 b_i_mag_1 0 dc {vdd*bim1}
vbim0 b_i_mag_0 0 dc {vdd*bim0}
vbqs b_q_sign 0 dc {vdd*bqs}
vbqm3 b_q_mag_3 0 dc {vdd*bqm3}
vbqm2 b_q_mag_2 0 dc {vdd*bqm2}
vbqm1 b_q_mag_1 0 dc {vdd*bqm1}
vbqm0 b_q_mag_0 0 dc {vdd*bqm0}
