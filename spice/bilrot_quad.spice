* Bilrot RC-CR quadrature network

.subckt bilrot_quad in_p in_n i_p i_n q_p q_n trim_3 trim_2 trim_1 trim_0 vdd vss

* Cnom is 53 pF, so that w R Cnom = 1 at 2 MHz. Each capacitor is 0.77 Cnom
* fixed plus 0.038 Cnom per trim LSB. The unit and fixed sizes come from an .ac
* fit of |Q|/|I| to that table at tt, with the switch capacitance included.
* The lowpass units are 2 % larger than the highpass units. This balances the
* capacitance that the highpass switches put on q, and keeps Q at 90 deg from I
* at every trim code.
* A highpass switch node floats while its bit is off. Leakage holds it near vss,
* and the signal at in is too small to forward-bias the drain.
* vdd is not used, because the trim pins drive the switch gates directly.

* Lowpass resistors
XRp in_p i_p vss sky130_fd_pr__res_high_po w=1.41 l=5.305 $ R = 1.5 kOhm at tt
XRn in_n i_n vss sky130_fd_pr__res_high_po w=1.41 l=5.305 $ R = 1.5 kOhm at tt

* Shunt 2R across q, two copies of R so that the I and Q loads stay equal
XRqp q_p q_mid vss sky130_fd_pr__res_high_po w=1.41 l=5.305 $ same as R
XRqn q_mid q_n vss sky130_fd_pr__res_high_po w=1.41 l=5.305 $ same as R

* Fixed lowpass capacitor, side p
XCLFp1 i_p vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71.765 $ one of four, 0.77 Cnom in all
XCLFp2 i_p vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71.765 $ one of four, 0.77 Cnom in all
XCLFp3 i_p vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71.765 $ one of four, 0.77 Cnom in all
XCLFp4 i_p vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71.765 $ one of four, 0.77 Cnom in all

* Fixed highpass capacitor, side p
XCHFp1 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=71 l=71.645 $ one of four, 0.77 Cnom in all
XCHFp2 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=71 l=71.645 $ one of four, 0.77 Cnom in all
XCHFp3 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=71 l=71.645 $ one of four, 0.77 Cnom in all
XCHFp4 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=71 l=71.645 $ one of four, 0.77 Cnom in all

* Trim bit 0, side p
XCLp0_1 lp_p0 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XMLp0 lp_p0 trim_0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHp0_1 hp_p0 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XMHp0 hp_p0 trim_0 q_p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold

* Trim bit 1, side p
XCLp1_1 lp_p1 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLp1_2 lp_p1 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XMLp1 lp_p1 trim_1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHp1_1 hp_p1 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHp1_2 hp_p1 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XMHp1 hp_p1 trim_1 q_p vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold

* Trim bit 2, side p
XCLp2_1 lp_p2 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLp2_2 lp_p2 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLp2_3 lp_p2 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLp2_4 lp_p2 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XMLp2 lp_p2 trim_2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHp2_1 hp_p2 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHp2_2 hp_p2 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHp2_3 hp_p2 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHp2_4 hp_p2 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XMHp2 hp_p2 trim_2 q_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold

* Trim bit 3, side p
XCLp3_1 lp_p3 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLp3_2 lp_p3 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLp3_3 lp_p3 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLp3_4 lp_p3 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLp3_5 lp_p3 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLp3_6 lp_p3 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLp3_7 lp_p3 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLp3_8 lp_p3 i_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XMLp3 lp_p3 trim_3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHp3_1 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHp3_2 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHp3_3 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHp3_4 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHp3_5 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHp3_6 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHp3_7 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHp3_8 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XMHp3 hp_p3 trim_3 q_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold

* Fixed lowpass capacitor, side n
XCLFn1 i_n vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71.765 $ one of four, 0.77 Cnom in all
XCLFn2 i_n vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71.765 $ one of four, 0.77 Cnom in all
XCLFn3 i_n vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71.765 $ one of four, 0.77 Cnom in all
XCLFn4 i_n vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71.765 $ one of four, 0.77 Cnom in all

* Fixed highpass capacitor, side n
XCHFn1 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=71 l=71.645 $ one of four, 0.77 Cnom in all
XCHFn2 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=71 l=71.645 $ one of four, 0.77 Cnom in all
XCHFn3 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=71 l=71.645 $ one of four, 0.77 Cnom in all
XCHFn4 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=71 l=71.645 $ one of four, 0.77 Cnom in all

* Trim bit 0, side n
XCLn0_1 lp_n0 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XMLn0 lp_n0 trim_0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHn0_1 hp_n0 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XMHn0 hp_n0 trim_0 q_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold

* Trim bit 1, side n
XCLn1_1 lp_n1 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLn1_2 lp_n1 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XMLn1 lp_n1 trim_1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHn1_1 hp_n1 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHn1_2 hp_n1 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XMHn1 hp_n1 trim_1 q_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold

* Trim bit 2, side n
XCLn2_1 lp_n2 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLn2_2 lp_n2 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLn2_3 lp_n2 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLn2_4 lp_n2 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XMLn2 lp_n2 trim_2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHn2_1 hp_n2 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHn2_2 hp_n2 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHn2_3 hp_n2 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHn2_4 hp_n2 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XMHn2 hp_n2 trim_2 q_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold

* Trim bit 3, side n
XCLn3_1 lp_n3 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLn3_2 lp_n3 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLn3_3 lp_n3 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLn3_4 lp_n3 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLn3_5 lp_n3 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLn3_6 lp_n3 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLn3_7 lp_n3 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XCLn3_8 lp_n3 i_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.845 $ unit, 2 % above the highpass unit
XMLn3 lp_n3 trim_3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHn3_1 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHn3_2 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHn3_3 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHn3_4 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHn3_5 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHn3_6 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHn3_7 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XCHn3_8 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=33.18 $ unit, 0.038 Cnom
XMHn3 hp_n3 trim_3 q_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold

.ends bilrot_quad
