* Bilrot output loads of two rotators and first guess at the common mode
cloadap out_a_p 0 2p
cloadan out_a_n 0 2p
cloadbp out_b_p 0 2p
cloadbn out_b_n 0 2p
.nodeset v(vcm)={vdd/3} v(out_a_p)={vdd/3} v(out_a_n)={vdd/3} v(out_b_p)={vdd/3} v(out_b_n)={vdd/3}
