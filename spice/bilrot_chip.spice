* Bilrot with its control logic

.subckt bilrot_chip in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0
+ clk rst_n load phase_4 phase_3 phase_2 phase_1 phase_0 vdd vss
xctrl clk rst_n load phase_4 phase_3 phase_2 phase_1 phase_0
+ i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0 q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd vss bilrot_ctrl
xcore in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0
+ i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0 q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd vss bilrot_core

* estimated wire loads of the weight bus
cwis i_sign vss 20f
cwi3 i_mag_3 vss 20f
cwi2 i_mag_2 vss 20f
cwi1 i_mag_1 vss 20f
cwi0 i_mag_0 vss 20f
cwqs q_sign vss 20f
cwq3 q_mag_3 vss 20f
cwq2 q_mag_2 vss 20f
cwq1 q_mag_1 vss 20f
cwq0 q_mag_0 vss 20f
.ends bilrot_chip
