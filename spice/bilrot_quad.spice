* Bilrot RC-CR quadrature network

.subckt bilrot_quad in_p in_n i_p i_n q_p q_n trim_3 trim_2 trim_1 trim_0 vdd vss

* Cnom is 52.7 pF, so that w R Cnom = 1 at 2 MHz. Each capacitor is 0.71 Cnom
* fixed plus 0.045 Cnom per trim LSB. The range holds every corner and every
* mismatch sample at least one code inside either end. The unit and fixed
* sizes come from an .ac fit of |Q|/|I| to that table at tt, with the switch
* capacitance included.
* The lowpass units are 2 % larger than the highpass units. This balances the
* capacitance that the highpass switches put on q, and keeps Q at 90 deg from I
* at every trim code.
* A highpass switch node is pulled to vss while its bit is off. Left floating,
* it follows the input through its unit, and a swing of about 0.5 V would
* forward-bias the switch's drain. The off units then load the input, more at
* low codes, which moves the gain and phase of every phase code alike.
* Every capacitor is drawn from units 30 um wide. The fixed part is sixteen
* units, their length set so that together they hold 0.71 Cnom. The kit's MIM
* takes its top plate first. The lowpass trim units have their bottom plate on
* the switch node, which their switch holds at vss, so that no bottom-plate
* capacitance lands on i.

* R is seven 2.85 x 0.51 um units and one 5.73 x 0.51 um unit in series
* (1.51 kOhm at tt). In the kit's model the head of a res_high_po unit has no
* temperature coefficient and the body has +0.51e-3/K; at the least length
* the heads are about half of R, so R moves -1.2 % at -40 C and +1.4 % at
* 85 C from 27 C, against -2.4 % and +2.9 % for one long unit. The trim is
* taken at 27 C and held, so this drift is what moves the best code away
* from the pick at the ends of the temperature range.
* The units are 0.51 um long, not the kit's least length of 0.5 um, because
* Magic reads the body 0.16 um shorter than the kit's length and refuses a
* body under 0.35 um. This raises R by 0.57 %, and every capacitor unit is
* 0.57 % smaller to keep w R C where it was.

* Lowpass resistors
XRp_0 in_p rp_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ short unit, its head half of its resistance
XRp_1 rp_1 rp_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRp_2 rp_2 rp_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRp_3 rp_3 rp_4 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRp_4 rp_4 rp_5 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRp_5 rp_5 rp_6 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRp_6 rp_6 rp_7 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRp_7 rp_7 i_p vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ trims the total to R
XRn_0 in_n rn_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ short unit, its head half of its resistance
XRn_1 rn_1 rn_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRn_2 rn_2 rn_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRn_3 rn_3 rn_4 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRn_4 rn_4 rn_5 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRn_5 rn_5 rn_6 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRn_6 rn_6 rn_7 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRn_7 rn_7 i_n vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ trims the total to R

* Shunt 2R across q, two copies of R so that the I and Q loads stay equal
XRqp_0 q_p rqp_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same units as R
XRqp_1 rqp_1 rqp_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqp_2 rqp_2 rqp_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqp_3 rqp_3 rqp_4 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqp_4 rqp_4 rqp_5 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqp_5 rqp_5 rqp_6 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqp_6 rqp_6 rqp_7 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqp_7 rqp_7 q_mid vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ trims the total to R
XRqn_0 q_mid rqn_1 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same units as R
XRqn_1 rqn_1 rqn_2 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqn_2 rqn_2 rqn_3 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqn_3 rqn_3 rqn_4 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqn_4 rqn_4 rqn_5 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqn_5 rqn_5 rqn_6 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqn_6 rqn_6 rqn_7 vss sky130_fd_pr__res_high_po w=2.85 l=0.51 $ same unit
XRqn_7 rqn_7 q_n vss sky130_fd_pr__res_high_po w=5.73 l=0.51 $ trims the total to R

* Inverted trim bits for the highpass pull-downs
XMoff0p off_0 trim_0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two pull-down gates, static in use
XMoff0n off_0 trim_0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two pull-down gates, static in use
XMoff1p off_1 trim_1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two pull-down gates, static in use
XMoff1n off_1 trim_1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two pull-down gates, static in use
XMoff2p off_2 trim_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two pull-down gates, static in use
XMoff2n off_2 trim_2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two pull-down gates, static in use
XMoff3p off_3 trim_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two pull-down gates, static in use
XMoff3n off_3 trim_3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two pull-down gates, static in use

* Fixed lowpass capacitor, side p
XCLFp1 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp2 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp3 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp4 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp5 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp6 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp7 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp8 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp9 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp10 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp11 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp12 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp13 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp14 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp15 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFp16 i_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all

* Fixed highpass capacitor, side p
XCHFp1 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp2 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp3 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp4 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp5 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp6 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp7 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp8 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp9 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp10 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp11 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp12 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp13 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp14 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp15 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFp16 q_p in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all

* Trim bit 0, side p
XCLp0_1 i_p lp_p0 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XMLp0 lp_p0 trim_0 vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHp0_1 hp_p0 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XMHp0 hp_p0 trim_0 q_p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold
XMDp0 hp_p0 off_0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Ron 4.5 % of 1/wC of its bit at ss_cold, so the node follows the input by a few percent

* Trim bit 1, side p
XCLp1_1 i_p lp_p1 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLp1_2 i_p lp_p1 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XMLp1 lp_p1 trim_1 vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHp1_1 hp_p1 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHp1_2 hp_p1 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XMHp1 hp_p1 trim_1 q_p vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold
XMDp1 hp_p1 off_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 4.5 % of 1/wC of its bit at ss_cold, so the node follows the input by a few percent

* Trim bit 2, side p
XCLp2_1 i_p lp_p2 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLp2_2 i_p lp_p2 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLp2_3 i_p lp_p2 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLp2_4 i_p lp_p2 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XMLp2 lp_p2 trim_2 vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHp2_1 hp_p2 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHp2_2 hp_p2 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHp2_3 hp_p2 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHp2_4 hp_p2 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XMHp2 hp_p2 trim_2 q_p vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold
XMDp2 hp_p2 off_2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron 4.5 % of 1/wC of its bit at ss_cold, so the node follows the input by a few percent

* Trim bit 3, side p
XCLp3_1 i_p lp_p3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLp3_2 i_p lp_p3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLp3_3 i_p lp_p3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLp3_4 i_p lp_p3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLp3_5 i_p lp_p3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLp3_6 i_p lp_p3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLp3_7 i_p lp_p3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLp3_8 i_p lp_p3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XMLp3 lp_p3 trim_3 vss vss sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHp3_1 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHp3_2 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHp3_3 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHp3_4 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHp3_5 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHp3_6 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHp3_7 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHp3_8 hp_p3 in_p sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XMHp3 hp_p3 trim_3 q_p vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ Ron 0.6 % of 1/wC of its bit at ss_cold
XMDp3 hp_p3 off_3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron 4.5 % of 1/wC of its bit at ss_cold, so the node follows the input by a few percent

* Fixed lowpass capacitor, side n
XCLFn1 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn2 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn3 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn4 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn5 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn6 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn7 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn8 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn9 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn10 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn11 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn12 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn13 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn14 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn15 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all
XCLFn16 i_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 $ one of sixteen units, 0.71 Cnom in all

* Fixed highpass capacitor, side n
XCHFn1 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn2 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn3 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn4 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn5 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn6 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn7 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn8 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn9 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn10 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn11 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn12 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn13 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn14 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn15 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all
XCHFn16 q_n in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=38.68 $ one of sixteen units, 0.71 Cnom in all

* Trim bit 0, side n
XCLn0_1 i_n lp_n0 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XMLn0 lp_n0 trim_0 vss vss sky130_fd_pr__nfet_01v8 w=4.75 l=0.15 ad=1.377 as=1.377 pd=10.08 ps=10.08 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHn0_1 hp_n0 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XMHn0 hp_n0 trim_0 q_n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold
XMDn0 hp_n0 off_0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Ron 4.5 % of 1/wC of its bit at ss_cold, so the node follows the input by a few percent

* Trim bit 1, side n
XCLn1_1 i_n lp_n1 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLn1_2 i_n lp_n1 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XMLn1 lp_n1 trim_1 vss vss sky130_fd_pr__nfet_01v8 w=9.5 l=0.15 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHn1_1 hp_n1 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHn1_2 hp_n1 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XMHn1 hp_n1 trim_1 q_n vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold
XMDn1 hp_n1 off_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 4.5 % of 1/wC of its bit at ss_cold, so the node follows the input by a few percent

* Trim bit 2, side n
XCLn2_1 i_n lp_n2 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLn2_2 i_n lp_n2 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLn2_3 i_n lp_n2 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLn2_4 i_n lp_n2 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XMLn2 lp_n2 trim_2 vss vss sky130_fd_pr__nfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHn2_1 hp_n2 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHn2_2 hp_n2 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHn2_3 hp_n2 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHn2_4 hp_n2 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XMHn2 hp_n2 trim_2 q_n vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ Ron 0.6 % of 1/wC of its bit at ss_cold
XMDn2 hp_n2 off_2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron 4.5 % of 1/wC of its bit at ss_cold, so the node follows the input by a few percent

* Trim bit 3, side n
XCLn3_1 i_n lp_n3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLn3_2 i_n lp_n3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLn3_3 i_n lp_n3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLn3_4 i_n lp_n3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLn3_5 i_n lp_n3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLn3_6 i_n lp_n3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLn3_7 i_n lp_n3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XCLn3_8 i_n lp_n3 sky130_fd_pr__cap_mim_m3_1 w=30 l=39.88 $ unit, 2 % above the highpass unit
XMLn3 lp_n3 trim_3 vss vss sky130_fd_pr__nfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ Ron 0.5 % of 1/wC of its bit at ss_cold
XCHn3_1 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHn3_2 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHn3_3 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHn3_4 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHn3_5 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHn3_6 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHn3_7 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XCHn3_8 hp_n3 in_n sky130_fd_pr__cap_mim_m3_1 w=30 l=39.1 $ unit, 0.045 Cnom
XMHn3 hp_n3 trim_3 q_n vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.6 ps=192.6 $ Ron 0.6 % of 1/wC of its bit at ss_cold
XMDn3 hp_n3 off_3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron 4.5 % of 1/wC of its bit at ss_cold, so the node follows the input by a few percent

.ends bilrot_quad
