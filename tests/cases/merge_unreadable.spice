* merge_unreadable, a card that is not read
.subckt merge_unreadable a b
.param width=4
X0 a a b b sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=2 ps=9 w=4 l=2
.ends merge_unreadable
