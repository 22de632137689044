* merge_caps, capacitors and resistors
.subckt merge_caps a b c
Cw0 a b 1e-15
Cw1 b a 2.5e-15
Cw2 a c 3f
Rw0 a c 100
Rw1 a c 100
.ends merge_caps
