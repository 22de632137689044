* Bilrot summing amplifier
.subckt bilrot_ota inp inn outp outn vcm ib1 ib2 ibc vdd vss
xamp inp inn outp outn sense cmd ib1 ib2 vdd vss bilrot_ota_amp
xcmfb sense vcm cmd ibc vdd vss bilrot_ota_cmfb
xvcm vcm ibc vdd vss bilrot_ota_vcm
.ends bilrot_ota

* The common-mode loop is open at sense between the amplifier and its cmfb, so that the cmfb
* testbench can break it there.
.subckt bilrot_ota_amp inp inn outp outn sense cmd ib1 ib2 vdd vss

* input pair, gm/ID 17 at 0.13 uA/um and L 0.35 gives gm1 2.3 mS at 128 uA (build/gmid/pfet_01v8_lvt.csv)
* Bulk on vdd raises Vsg by about 0.12 V, which keeps the pair saturated with its drains at the second-stage Vgs.
XM1 s1p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 ad=145 as=152.25 pd=1011.6 ps=1062.18 nf=40
XM2 s1n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.35 ad=145 as=152.25 pd=1011.6 ps=1062.18 nf=40

* tail, 26 units of 9 um for 260 uA, gm/ID 10 at L 1, Vdsat 0.17 V (build/gmid/pfet_01v8.csv)
XM3 tail ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=234 l=1 ad=33.93 as=36.54 pd=241.54 ps=260.12 nf=26
* ib1 diode, one 9 um unit at 10 uA, gm/ID 10 at L 1 (build/gmid/pfet_01v8.csv)
XM4 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1

* fixed loads, 22 units of 4 um for 110 uA, gm/ID 13 at L 2 (build/gmid/nfet_01v8.csv)
XM5 s1p nfix sp vss sky130_fd_pr__nfet_01v8 w=88 l=2 ad=12.76 as=13.92 pd=94.38 ps=102.96 nf=22
XM6 s1n nfix sn vss sky130_fd_pr__nfet_01v8 w=88 l=2 ad=12.76 as=13.92 pd=94.38 ps=102.96 nf=22
* Degenerate the fixed loads by 0.3 V to cut their noise, which would otherwise exceed that of the input pair.
XR1 sp vss vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR2 sn vss vss sky130_fd_pr__res_high_po w=1.41 l=10.5

* steered loads, gm/ID 4.8 at L 4 keeps their noise low (build/gmid/nfet_01v8_lvt.csv)
* They are 6 % wider than the cmfb diodes so that the cmfb pair sits balanced at the nominal steered current.
XM7 s1p cmd vss vss sky130_fd_pr__nfet_01v8_lvt w=4.25 l=4 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 nf=1
XM8 s1n cmd vss vss sky130_fd_pr__nfet_01v8_lvt w=4.25 l=4 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 nf=1

* fixed load bias, one 9 um unit at 10 uA, gm/ID 10 at L 1 (build/gmid/pfet_01v8.csv)
XM9 nfix ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
* fixed load replica, 2 units of 4 um with 11 times the degeneration, gm/ID 13 at L 2 (build/gmid/nfet_01v8.csv)
* The replica is 8 um wide rather than one 4 um unit so that it falls in the same model bin as the loads.
XM10 nfix nfix sfix vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nf=2
XR3 sfix vss vss sky130_fd_pr__res_high_po w=1.41 l=127.6

* second stage, gm/ID 15 at L 0.5 for a Vdsat of 0.11 V at 100 uA (build/gmid/nfet_01v8_lvt.csv)
XM11 outp s1p vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=4.35 as=5.8 pd=31.74 ps=42.32 nf=6
XM12 outn s1n vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=4.35 as=5.8 pd=31.74 ps=42.32 nf=6
* second-stage sources, 10 units of 9 um for 100 uA, gm/ID 10 at L 1 (build/gmid/pfet_01v8.csv)
XM13 outp ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 ad=13.05 as=15.66 pd=92.9 ps=111.48 nf=10
XM14 outn ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 ad=13.05 as=15.66 pd=92.9 ps=111.48 nf=10
* ib2 diode, one 9 um unit at 10 uA, gm/ID 10 at L 1 (build/gmid/pfet_01v8.csv)
XM15 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1

* Miller compensation, Rz of 1 kOhm is above 1/gm2 (0.66 kOhm), Cc of 1.6 pF sets about 150 MHz
XR4 s1p zp vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XR5 s1n zn vss sky130_fd_pr__res_high_po w=1.41 l=3.1
XC1 zp outp sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC2 zn outn sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* common-mode sense, 50 kOhm each, 0.2 pF across each to cancel the sense pole
XR6 outp sense vss sky130_fd_pr__res_high_po w=0.69 l=105
XR7 outn sense vss sky130_fd_pr__res_high_po w=0.69 l=105
XC3 sense outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 sense outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bilrot_ota_amp

.subckt bilrot_ota_cmfb sense vcm cmd ibc vdd vss
* cmfb pair, gm/ID 8 at L 1 keeps the common-mode crossover below the differential one (build/gmid/pfet_01v8_lvt.csv)
XM16 cmd sense ctail ctail sky130_fd_pr__pfet_01v8_lvt w=13 l=1 ad=1.885 as=3.77 pd=13.58 ps=27.16 nf=2
XM17 cmr vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=13 l=1 ad=1.885 as=3.77 pd=13.58 ps=27.16 nf=2
* cmfb tail, 8 units of 9 um for 40 uA, gm/ID 13 at L 1 for headroom at ss, 1.62 V, -40 C (build/gmid/pfet_01v8.csv)
XM18 ctail ibc vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 ad=10.44 as=13.05 pd=74.32 ps=92.9 nf=8
* ibc diode, 2 units of 9 um at 10 uA, gm/ID 13 at L 1 (build/gmid/pfet_01v8.csv)
XM19 ibc ibc vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nf=2
* cmfb diodes, gm/ID 4.8 at L 4 (build/gmid/nfet_01v8_lvt.csv)
* Low-threshold devices hold cmd near 0.84 V, so the sense side still conducts when the outputs start low.
XM20 cmd cmd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XM21 cmr cmr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
.ends bilrot_ota_cmfb

.subckt bilrot_ota_vcm vcm ibc vdd vss
* vcm divider, 3 x 60 kOhm for 10 uA at 1.8 V, 5 pF on the tap
XR8 vdd vtap vss sky130_fd_pr__res_high_po w=0.69 l=126
XR9 vtap vref vss sky130_fd_pr__res_high_po w=0.69 l=126
XR10 vref vss vss sky130_fd_pr__res_high_po w=0.69 l=126
XC5 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vcm buffer pair, gm/ID 12 at L 1 and 5 uA each (build/gmid/pfet_01v8_lvt.csv)
XM22 bo vref btail btail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nf=2
XM23 bd vcm btail btail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nf=2
* buffer tail, 2 units of 9 um for 10 uA, gm/ID 13 at L 1 (build/gmid/pfet_01v8.csv)
XM24 btail ibc vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nf=2
* buffer mirror, gm/ID 10 at L 2 (build/gmid/nfet_01v8.csv)
XM25 bd bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XM26 bo bd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* buffer output, 8 times the mirror at 40 uA, gm/ID 10 at L 2 (build/gmid/nfet_01v8.csv)
XM27 vcm bo vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=2.32 as=2.9 pd=18.32 ps=22.9 nf=8
* buffer source, 8 units of 9 um for 40 uA, enough to source 20 uA, gm/ID 13 at L 1 (build/gmid/pfet_01v8.csv)
XM28 vcm ibc vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 ad=10.44 as=13.05 pd=74.32 ps=92.9 nf=8

* buffer compensation, 10 kOhm and 1.6 pF, stable with the 2 pF on vcm and up to 10 pF more
XR11 bo zb vss sky130_fd_pr__res_high_po w=1.41 l=42.2
XC6 zb vcm sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XC7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends bilrot_ota_vcm
