* merge_swapped, two fingers with drain and source swapped
.subckt merge_swapped d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=1 ps=4.5 w=4 l=2
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=3 ps=13 w=4 l=2
.ends merge_swapped
