* Bilrot first guess at the common mode
* Without it every operating point falls back to gmin and source stepping.
.nodeset v(vcm)={vdd/3} v(out_p)={vdd/3} v(out_n)={vdd/3}
