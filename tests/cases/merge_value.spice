* merge_value, a width that is no number
.subckt merge_value a b
X0 a a b b sky130_fd_pr__nfet_01v8 ad=2 pd=9 as=2 ps=9 w={wide} l=2
.ends merge_value
