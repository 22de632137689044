* merge_gates, fingers on two gates and of two lengths
.subckt merge_gates d ga gb s b
X0 d ga s b sky130_fd_pr__pfet_01v8 ad=2 pd=9 as=2 ps=9 w=4 l=1
X1 d gb s b sky130_fd_pr__pfet_01v8 ad=2 pd=9 as=2 ps=9 w=4 l=1
X2 d ga s b sky130_fd_pr__pfet_01v8 ad=2 pd=9 as=2 ps=9 w=4 l=2
X3 d ga s b sky130_fd_pr__pfet_01v8_lvt ad=2 pd=9 as=2 ps=9 w=4 l=1
X4 d ga s b sky130_fd_pr__pfet_01v8 ad=2 pd=9 as=2 ps=9 w=4 l=1
.ends merge_gates
