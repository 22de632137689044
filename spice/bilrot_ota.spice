* Bilrot summing amplifier
* The common-mode loop is open between cm_sense and cm_gate. The core joins the pair with a wire,
* so that the cmfb testbench can open it on the extracted cell. vcm comes from bilrot_vcm.
.subckt bilrot_ota inp inn outp outn vcm cm_sense cm_gate ib1 ib2 ibc vdd vss

* input pair, gm/ID 17 at 0.13 uA/um and L 0.35 gives gm1 2.3 mS at 128 uA (build/gmid/pfet_01v8_lvt.csv)
* Bulk on vdd raises Vsg by about 0.12 V, which keeps the pair saturated with its drains at the second-stage Vgs.
XM1 s1p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 ad=145 as=152.25 pd=1011.6 ps=1062.18 nf=40
XM2 s1n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 ad=145 as=152.25 pd=1011.6 ps=1062.18 nf=40

* tail, 26 units of 9 um for 260 uA, gm/ID 10 at L 1, Vdsat 0.17 V (build/gmid/pfet_01v8.csv)
XM3 tail ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=234 l=1 ad=33.93 as=36.54 pd=241.54 ps=260.12 nf=26
* ib1 diode, one 9 um unit at 10 uA
XM4 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1

* fixed loads, 33 units of 4 um for 110 uA, gm/ID 15 at L 2, Vdsat 0.14 V at the sf crossings (build/gmid/nfet_01v8.csv)
XM5 s1p nfix sp vss sky130_fd_pr__nfet_01v8 w=132 l=2 ad=19.72 as=19.72 pd=145.8 ps=145.8 nf=33
XM6 s1n nfix sn vss sky130_fd_pr__nfet_01v8 w=132 l=2 ad=19.72 as=19.72 pd=145.8 ps=145.8 nf=33
* Degenerate the fixed loads by 0.3 V to cut their noise, which would otherwise exceed that of the input pair.
* Every 1.41 um resistor is built of this one unit (2.70 kOhm at tt), as drawn.
XR1 sp vss vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR2 sn vss vss sky130_fd_pr__res_high_po w=1.41 l=10.5

* steered loads, 3 units of 4.25 um at L 4 keeps their noise low (build/gmid/nfet_01v8_lvt.csv)
* They are 6 % wider than the cmfb diodes so that the cmfb pair sits balanced at the nominal steered current.
XM7 s1p cmd vss vss sky130_fd_pr__nfet_01v8_lvt w=12.75 l=4 ad=1.8488 as=2.465 pd=14.24 ps=18.98 nf=3
XM8 s1n cmd vss vss sky130_fd_pr__nfet_01v8_lvt w=12.75 l=4 ad=1.8488 as=2.465 pd=14.24 ps=18.98 nf=3

* fixed load bias, one 9 um unit at 10 uA
XM9 nfix ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
* fixed load replica, 3 units of 4 um, one eleventh of a load, in the same model bin
XM10 nfix nfix sfix vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 nf=3
* Write the replica's degeneration as 11 units in series, so that its heads track those of R1.
XR3a sfix r3_1 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR3b r3_1 r3_2 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR3c r3_2 r3_3 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR3d r3_3 r3_4 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR3e r3_4 r3_5 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR3f r3_5 r3_6 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR3g r3_6 r3_7 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR3h r3_7 r3_8 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR3i r3_8 r3_9 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR3j r3_9 r3_10 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR3k r3_10 vss vss sky130_fd_pr__res_high_po w=1.41 l=10.5

* second stage, 7 units of 6 um at L 0.5, 80 uA (build/gmid/nfet_01v8_lvt.csv)
* Its Vgs sets s1p, which must clear the input pair's saturation at fs, 1.62 V, 85 C and the fixed
* loads' at sf, 1.98 V, 85 C with high resistors. The width was set at 100 uA to split the margin
* between them. At 80 uA s1p sits lower, which gives the pair more and the loads less.
XM11 outp s1p vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.5 ad=5.22 as=6.96 pd=37.74 ps=50.32 nf=7
XM12 outn s1n vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.5 ad=5.22 as=6.96 pd=37.74 ps=50.32 nf=7
* second-stage sources, 8 units of 9 um for 80 uA
* Two rotators on one network must stay within 1,100 uA with the full reference. The outputs need
* about 20 uA of signal current (400 mVpp into 2 pF, Rf and the sense), so 80 uA keeps class A.
XM13 outp ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 ad=10.44 as=13.05 pd=74.32 ps=92.9 nf=8
XM14 outn ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 ad=10.44 as=13.05 pd=74.32 ps=92.9 nf=8
* ib2 diode, one 9 um unit at 10 uA
XM15 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1

* Miller compensation, Cc of 1.3 pF sets about 180 MHz
* Each rotator's summing nodes carry its output over the gain at 2 MHz, gm1/(2 pi 2 MHz Cc), and feed
* it into a shared network, so the isolation of two rotators scales with Cc. 1.6 pF read 3.01 deg at
* ss_hot against 3.0, and 1.3 pF reads 2.63 deg with the phase margin still above 73 deg.
* Rz is three units in parallel (0.9 kOhm), above 1/gm2 (0.66 kOhm at 100 uA, a little more at 80 uA).
XR4a s1p zp vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR4b s1p zp vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR4c s1p zp vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR5a s1n zn vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR5b s1n zn vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR5c s1n zn vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XC1 zp outp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 zn outn sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* common-mode sense, 5 units of 10 kOhm each side, 0.2 pF across each to cancel the sense pole
* Every 0.69 um resistor is built of this one unit (10.0 kOhm at tt), as drawn.
XR6a outp r6_1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR6b r6_1 r6_2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR6c r6_2 r6_3 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR6d r6_3 r6_4 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR6e r6_4 cm_sense vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR7a outn r7_1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR7b r7_1 r7_2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR7c r7_2 r7_3 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR7d r7_3 r7_4 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR7e r7_4 cm_sense vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XC3 cm_sense outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 cm_sense outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cmfb pair, gm/ID 8 at L 1 keeps the common-mode crossover below the differential one (build/gmid/pfet_01v8_lvt.csv)
XM16 cmd cm_gate ctail ctail sky130_fd_pr__pfet_01v8_lvt w=13 l=1 ad=1.885 as=3.77 pd=13.58 ps=27.16 nf=2
XM17 cmr vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=13 l=1 ad=1.885 as=3.77 pd=13.58 ps=27.16 nf=2
* cmfb tail, 8 units of 9 um for 40 uA, gm/ID 13 at L 1 for headroom at ss, 1.62 V, -40 C (build/gmid/pfet_01v8.csv)
XM18 ctail ibc vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 ad=10.44 as=13.05 pd=74.32 ps=92.9 nf=8
* ibc diode, 2 units of 9 um at 10 uA
XM19 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nf=2
* cmfb diodes, 3 units of 4 um at L 4 (build/gmid/nfet_01v8_lvt.csv)
* Low-threshold devices hold cmd low enough that the cmfb pair stays saturated at fs, 1.62 V, 85 C,
* and the sense side still conducts when the outputs start low.
XM20 cmd cmd vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=1.74 as=2.32 pd=13.74 ps=18.32 nf=3
XM21 cmr cmr vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=1.74 as=2.32 pd=13.74 ps=18.32 nf=3
.ends bilrot_ota
