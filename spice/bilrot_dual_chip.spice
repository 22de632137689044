* Bilrot two rotators with their control logic

.subckt bilrot_dual_chip in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref trim_3 trim_2 trim_1 trim_0
+ clk rst_n load_a phase_a_4 phase_a_3 phase_a_2 phase_a_1 phase_a_0 load_b phase_b_4 phase_b_3 phase_b_2 phase_b_1 phase_b_0 vdd vss
xctrl clk rst_n load_a phase_a_4 phase_a_3 phase_a_2 phase_a_1 phase_a_0 load_b phase_b_4 phase_b_3 phase_b_2 phase_b_1 phase_b_0
+ a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0
+ b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0 vdd vss bilrot_dual_ctrl
xcore in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref trim_3 trim_2 trim_1 trim_0
+ a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0
+ b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0 vdd vss bilrot_dual_core

* estimated wire loads of the weight buses
cwais a_i_sign vss 20f
cwaim3 a_i_mag_3 vss 20f
cwaim2 a_i_mag_2 vss 20f
cwaim1 a_i_mag_1 vss 20f
cwaim0 a_i_mag_0 vss 20f
cwaqs a_q_sign vss 20f
cwaqm3 a_q_mag_3 vss 20f
cwaqm2 a_q_mag_2 vss 20f
cwaqm1 a_q_mag_1 vss 20f
cwaqm0 a_q_mag_0 vss 20f
cwbis b_i_sign vss 20f
cwbim3 b_i_mag_3 vss 20f
cwbim2 b_i_mag_2 vss 20f
cwbim1 b_i_mag_1 vss 20f
cwbim0 b_i_mag_0 vss 20f
cwbqs b_q_sign vss 20f
cwbqm3 b_q_mag_3 vss 20f
cwbqm2 b_q_mag_2 vss 20f
cwbqm1 b_q_mag_1 vss 20f
cwbqm0 b_q_mag_0 vss 20f
.ends bilrot_dual_chip
