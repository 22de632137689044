* Bilrot common-mode reference
* The buffer's loop is open between vcm and vcm_fb. The core joins the pair with a wire, so that the
* vcm loop testbench can open it on the extracted cell.
.subckt bilrot_vcm vcm vcm_fb ibv vdd vss

* bias diode, 2 units of 9 um at 10 uA from the bias block's fourth output (build/gmid/pfet_01v8.csv)
XM29 ibv ibv vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nf=2

* vcm divider, 3 x 6 units of 10 kOhm for 10 uA at 1.8 V, 5 pF on the tap
XR8a vdd r8_1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR8b r8_1 r8_2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR8c r8_2 r8_3 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR8d r8_3 r8_4 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR8e r8_4 r8_5 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR8f r8_5 vtap vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR9a vtap r9_1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR9b r9_1 r9_2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR9c r9_2 r9_3 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR9d r9_3 r9_4 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR9e r9_4 r9_5 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR9f r9_5 vref vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR10a vref r10_1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR10b r10_1 r10_2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR10c r10_2 r10_3 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR10d r10_3 r10_4 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR10e r10_4 r10_5 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XR10f r10_5 vss vss sky130_fd_pr__res_high_po w=0.69 l=20.1
XC5 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* buffer pair, 5 uA each at L 1 (build/gmid/pfet_01v8_lvt.csv)
* Keep the pair narrow. A wider pair drops its Vsg faster than its Vdsat, and starves it at fs, 1.62 V, 85 C.
XM22 bo vref btail btail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nf=2
XM23 bd vcm_fb btail btail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nf=2
* buffer tail, 2 units of 9 um for 10 uA
XM24 btail ibv vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nf=2
* buffer mirror, low threshold at L 2 so that bo sits low enough for the pair (build/gmid/nfet_01v8_lvt.csv)
XM25 bd bd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2
XM26 bo bd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nf=2
* buffer output, 8 times the mirror at 40 uA
XM27 vcm bo vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=4.64 as=5.22 pd=36.64 ps=41.22 nf=16
* buffer source, 8 units of 9 um for 40 uA, enough to source 20 uA
XM28 vcm ibv vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=1 ad=10.44 as=13.05 pd=74.32 ps=92.9 nf=8

* buffer compensation, Cc of 8.2 pF and Rz of 12 units (32.4 kOhm at tt)
* At code 8 the parked legs hang the I and Q nodes' 53 to 72 pF on vcm behind 1.75 kOhm a rotator.
* That load adds a pole near gm27/Cload and a zero near 1/(Rleg Cload), up to 35 deg of lag near
* 1 MHz with two rotators. Cc holds the crossover to 0.4 to 0.7 MHz, and Rz, well above 1/gm27, puts
* a zero near 0.6 MHz that gives back most of that lag (vcm_alone bench, design runs).
XR11a bo r11_1 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR11b r11_1 r11_2 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR11c r11_2 r11_3 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR11d r11_3 r11_4 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR11e r11_4 r11_5 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR11f r11_5 r11_6 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR11g r11_6 r11_7 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR11h r11_7 r11_8 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR11i r11_8 r11_9 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR11j r11_9 r11_10 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR11k r11_10 r11_11 vss sky130_fd_pr__res_high_po w=1.41 l=10.5
XR11l r11_11 zb vss sky130_fd_pr__res_high_po w=1.41 l=10.5
* Cc as four units of 32 um, the unit of C7
XC6a zb vcm sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC6b zb vcm sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC6c zb vcm sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC6d zb vcm sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* local decoupling of vcm, 2 pF
XC7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends bilrot_vcm
