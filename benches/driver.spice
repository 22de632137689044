* Bilrot bench driver
* The driver takes its common mode from vcm without loading it, and sits cmoff away from it.
* A bench can step that offset by +cmstep at cmt1 and to -cmstep at cmt2.

.param cmoff=0 sigpk=0 cmstep=0 cmt1=1 cmt2=2
vsig sig 0 dc 0 ac 1 sin(0 {sigpk} 2meg)
ecm cmbuf 0 vcm 0 1
vcmoff cmref cmbuf pwl(0 {cmoff} {cmt1} {cmoff} {cmt1+1n} {cmoff+cmstep} {cmt2} {cmoff+cmstep} {cmt2+1n} {cmoff-cmstep})
esrcp src_p cmref sig 0 0.5
esrcn src_n cmref sig 0 -0.5
rsrcp src_p in_p 500
rsrcn src_n in_n 500
