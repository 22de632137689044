bilrot common-mode loop gain
* Middlebrook voltage injection at the gate of the cmfb pair, which draws no current, with the
* amplifier in its summing configuration: feedback legs, both DACs and the quadrature network.
.include ../spice/bilrot_core.spice
.include ../spice/bilrot_ota.spice
.include source.spice
.include pins.spice
.include nodeset.spice
vsup vdd 0 dc {vdd}

* the core, with the amplifier's three parts placed here so that the loop can be opened
xquad in_p in_n i_p i_n q_p q_n trim_3 trim_2 trim_1 trim_0 vdd 0 bilrot_quad
xdaci i_p i_n sum_p sum_n vcm i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0 vdd 0 bilrot_dac
xdacq q_p q_n sum_p sum_n vcm q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd 0 bilrot_dac
xamp sum_p sum_n out_p out_n sense cmd ib1 ib2 vdd 0 bilrot_ota_amp
xcmfb sense_gate vcm cmd ibc vdd 0 bilrot_ota_cmfb
xvcm vcm ibc vdd 0 bilrot_ota_vcm
xbias iref ib1 ib2 ibc vdd 0 bilrot_bias
xrfp1 out_p rfp1 0 sky130_fd_pr__res_high_po w=1.41 l=96.49
xrfp2 out_p rfp2 0 sky130_fd_pr__res_high_po w=1.41 l=96.49
xmfp1 rfp1 vdd sum_n 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfp2 rfp2 vdd sum_n 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrfn1 out_n rfn1 0 sky130_fd_pr__res_high_po w=1.41 l=96.49
xrfn2 out_n rfn2 0 sky130_fd_pr__res_high_po w=1.41 l=96.49
xmfn1 rfn1 vdd sum_p 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfn2 rfn2 vdd sum_p 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwsp sum_p 0 80f
cwsn sum_n 0 80f
cwop out_p 0 60f
cwon out_n 0 60f
cwvcm vcm 0 400f

vinj sense_gate sense dc 0 ac 1
.control
set num_threads=1
save v(sense) v(sense_gate)
ac dec 40 10k 1g
let loop = -v(sense)/v(sense_gate)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac crossover_hz when loopdb=0 fall=1
meas ac crossover_ph find loopph at=crossover_hz
let phase_margin_deg = 180 + crossover_ph
print crossover_hz phase_margin_deg
.endc
.end
