* Bilrot output loads and first guess at the common mode
* Without the guess every operating point falls back to gmin and source stepping.
cloadp out_p 0 2p
cloadn out_n 0 2p
.nodeset v(vcm)={vdd/3} v(out_p)={vdd/3} v(out_n)={vdd/3}
