bilrot start-up
* Four starts: a 1 us supply ramp, a 10 us ramp, and two 1 us ramps with both outputs held
* until 2 us after it, at vdd and then at vss. From either rail a weak common-mode loop can latch, and
* from vss the loop's positive inner path through Rf and the input pair's tail acts.
* Each transient ends 12 us after its start, so that a settling time up to the row's 10 us
* can be seen with the final common mode behind it. A 10 ns step resolves the settling time to
* within 10 ns (1.5225 against 1.525 us at ff_hot, 1.2025 against 1.195 us at ss_cold with 5 ns).
.include ../spice/bilrot_core.spice
.include source.spice
.include pins.spice
.options klu
.param tramp=1u high=0 low=0
vsup vdd 0 pwl(0 0 {tramp} {vdd} 1 {vdd})
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd 0 bilrot_core
cloadp out_p 0 2p
cloadn out_n 0 2p
vhigh hctl 0 pwl(0 {high} {tramp+2u} {high} {tramp+2.001u} 0)
vlow lctl 0 pwl(0 {low} {tramp+2u} {low} {tramp+2.001u} 0)
shighp out_p vdd hctl 0 holdsw
shighn out_n vdd hctl 0 holdsw
slowp out_p 0 lctl 0 holdsw
slown out_n 0 lctl 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=200 roff=1e12
.control
set num_threads=1
save v(out_p) v(out_n) v(vdd) v(vcm)
tran 10n 13u
wrdata startup_fast.data v(out_p) v(out_n) v(vdd)
destroy all
alterparam tramp=10u
reset
tran 10n 22u
wrdata startup_slow.data v(out_p) v(out_n) v(vdd)
destroy all
alterparam tramp=1u
alterparam high=1
reset
tran 10n 15u
wrdata startup_high.data v(out_p) v(out_n) v(vdd)
destroy all
alterparam high=0
alterparam low=1
reset
tran 10n 15u
wrdata startup_low.data v(out_p) v(out_n) v(vdd)
.endc
.end
