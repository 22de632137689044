* Bilrot two rotators on one quadrature network

* Rotators a and b share the network, the vcm block and the bias reference. bilrot_rotator is in
* bilrot_core.spice, so a deck includes both files. Each rotator's differential and common-mode loops
* are open between their pin pairs, as in bilrot_core_open, and the vcm buffer's between vcm and vcm_fb.
.subckt bilrot_dual_core_open in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref trim_3 trim_2 trim_1 trim_0
+ a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0
+ b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0
+ sum_a_p sum_a_n ota_a_inp ota_a_inn cm_a_sense cm_a_gate sum_b_p sum_b_n ota_b_inp ota_b_inn cm_b_sense cm_b_gate
+ vcm_fb vdd vss

* quadrature network, loaded by four DACs
xquad in_p in_n i_p i_n q_p q_n trim_3 trim_2 trim_1 trim_0 vdd vss bilrot_quad

* rotators
xa i_p i_n q_p q_n out_a_p out_a_n vcm
+ a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0
+ sum_a_p sum_a_n ota_a_inp ota_a_inn cm_a_sense cm_a_gate ib1_a ib2_a ibc_a vdd vss bilrot_rotator
xb i_p i_n q_p q_n out_b_p out_b_n vcm
+ b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0
+ sum_b_p sum_b_n ota_b_inp ota_b_inn cm_b_sense cm_b_gate ib1_b ib2_b ibc_b vdd vss bilrot_rotator

* one vcm reference and one bias mirror for both
xvcm vcm vcm_fb ibv vdd vss bilrot_vcm
xbias iref ib1_a ib2_a ibc_a ibv ib1_b ib2_b ibc_b vdd vss bilrot_bias

* estimated wire loads
* The network sits between the two rotators, so each I and Q line runs about 250 um of met2 to
* the DACs on both sides, and vcm reaches four DACs and two amplifiers.
cwip i_p vss 80f
cwin i_n vss 80f
cwqp q_p vss 80f
cwqn q_n vss 80f
cwvcm vcm vss 160f
cwbv ibv vss 30f

.nodeset v(i_p)={vdd/3} v(i_n)={vdd/3} v(q_p)={vdd/3} v(q_n)={vdd/3} v(vcm)={vdd/3} v(vcm_fb)={vdd/3}
+ v(ibv)={vdd-1.12}
.ends bilrot_dual_core_open

.subckt bilrot_dual_core in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref trim_3 trim_2 trim_1 trim_0
+ a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0
+ b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0 vdd vss
xopen in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref trim_3 trim_2 trim_1 trim_0
+ a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0
+ b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0
+ sum_a_p sum_a_n sum_a_p sum_a_n cm_a cm_a sum_b_p sum_b_n sum_b_p sum_b_n cm_b cm_b vcm vdd vss bilrot_dual_core_open
.ends bilrot_dual_core
