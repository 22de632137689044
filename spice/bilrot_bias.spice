* Bilrot bias mirrors
.subckt bilrot_bias iref ib1 ib2 ibc ibv ib1_b ib2_b ibc_b vdd vss

* reference diode, 10 uA at gm/ID 11 and L 2, Vdsat 0.17 V (build/gmid/nfet_01v8.csv)
XM1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

* sinks for ib1, ib2 and ibc of the amplifier and ibv of the vcm block, copies of the diode at 10 uA each
* The drains sit about 0.34 V above vss at ss, 1.62 V, -40 C, so the low Vdsat of gm/ID 11 is needed.
XM2 ib1 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XM3 ib2 iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XM4 ibc iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XM5 ibv iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

* sinks for the second rotator's amplifier
* The single rotator ties their drains to vss, where they carry no current.
XM6 ib1_b iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XM7 ib2_b iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
XM8 ibc_b iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1

.ends bilrot_bias
