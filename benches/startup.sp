bilrot start-up
* Three starts: a 1 us supply ramp, a 10 us ramp, and a 1 us ramp with both outputs
* held at vdd until 2 us after it, the state in which a weak common-mode loop can latch.
* Each transient ends 12 us after its start, so that a settling time up to the row's 10 us
* can be seen with the final common mode behind it. A 10 ns step resolves the settling time to
* within 10 ns (1.5225 against 1.525 us at ff_hot, 1.2025 against 1.195 us at ss_cold with 5 ns).
.include ../spice/bilrot_core.spice
.include source.spice
.include pins.spice
.options klu
.param tramp=1u hold=0
vsup vdd 0 pwl(0 0 {tramp} {vdd} 1 {vdd})
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd 0 bilrot_core
cloadp out_p 0 2p
cloadn out_n 0 2p
vhold hctl 0 pwl(0 {hold} {tramp+2u} {hold} {tramp+2.001u} 0)
sholdp out_p vdd hctl 0 holdsw
sholdn out_n vdd hctl 0 holdsw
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
alterparam hold=1
reset
tran 10n 15u
wrdata startup_held.data v(out_p) v(out_n) v(vdd)
.endc
.end
