bilrot start-up of two rotators on one network
* The single rotator's starts but the 10 us ramp, which that deck covers for the same cells: a 1 us
* ramp, then with all four outputs held at vdd and at vss. Each transient ends 12 us after its start.
.include ../spice/bilrot_core.spice
.include ../spice/bilrot_dual_core.spice
.include source.spice
.include dual_pins.spice
.options klu
.param tramp=1u high=0 low=0
vsup vdd 0 pwl(0 0 {tramp} {vdd} 1 {vdd})
xdut in_p in_n out_a_p out_a_n out_b_p out_b_n vcm iref trim_3 trim_2 trim_1 trim_0
+ a_i_sign a_i_mag_3 a_i_mag_2 a_i_mag_1 a_i_mag_0 a_q_sign a_q_mag_3 a_q_mag_2 a_q_mag_1 a_q_mag_0
+ b_i_sign b_i_mag_3 b_i_mag_2 b_i_mag_1 b_i_mag_0 b_q_sign b_q_mag_3 b_q_mag_2 b_q_mag_1 b_q_mag_0 vdd 0 bilrot_dual_core
cloadap out_a_p 0 2p
cloadan out_a_n 0 2p
cloadbp out_b_p 0 2p
cloadbn out_b_n 0 2p
vhigh hctl 0 pwl(0 {high} {tramp+2u} {high} {tramp+2.001u} 0)
vlow lctl 0 pwl(0 {low} {tramp+2u} {low} {tramp+2.001u} 0)
shighap out_a_p vdd hctl 0 holdsw
shighan out_a_n vdd hctl 0 holdsw
shighbp out_b_p vdd hctl 0 holdsw
shighbn out_b_n vdd hctl 0 holdsw
slowap out_a_p 0 lctl 0 holdsw
slowan out_a_n 0 lctl 0 holdsw
slowbp out_b_p 0 lctl 0 holdsw
slowbn out_b_n 0 lctl 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=200 roff=1e12
.control
set num_threads=1
save v(out_a_p) v(out_a_n) v(out_b_p) v(out_b_n) v(vdd) v(vcm)
tran 10n 13u
wrdata startup_fast.data v(out_a_p) v(out_a_n) v(out_b_p) v(out_b_n) v(vdd)
destroy all
alterparam tramp=1u
alterparam high=1
reset
tran 10n 15u
wrdata startup_high.data v(out_a_p) v(out_a_n) v(out_b_p) v(out_b_n) v(vdd)
destroy all
alterparam high=0
alterparam low=1
reset
tran 10n 15u
wrdata startup_low.data v(out_a_p) v(out_a_n) v(out_b_p) v(out_b_n) v(vdd)
.endc
.end
