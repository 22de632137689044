* Bilrot core

* One rotator behind the quadrature network: its two weight DACs, summing amplifier and feedback legs
* The amplifier inputs and the common-mode loop are open between the pin pairs sum and ota_in, and
* cm_sense and cm_gate, so that the loop benches can open them.
.subckt bilrot_rotator i_p i_n q_p q_n out_p out_n vcm
+ i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0 q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0
+ sum_p sum_n ota_inp ota_inn cm_sense cm_gate ib1 ib2 ibc vdd vss

* weight DACs
xdaci i_p i_n sum_p sum_n vcm i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0 vdd vss bilrot_dac
xdacq q_p q_n sum_p sum_n vcm q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd vss bilrot_dac

* summing amplifier
xota ota_inp ota_inn out_p out_n vcm cm_sense cm_gate ib1 ib2 ibc vdd vss bilrot_ota

* feedback legs, out_p to sum_n and out_n to sum_p
* Rf is two DAC unit legs in parallel, each with an always-on switch of the DAC's size,
* so that gain and feedback factor track Ron and the resistor corner.
xrfp1 out_p rfp1 vss sky130_fd_pr__res_high_po w=1.41 l=96.49
xrfp2 out_p rfp2 vss sky130_fd_pr__res_high_po w=1.41 l=96.49
xmfp1 rfp1 vdd sum_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfp2 rfp2 vdd sum_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrfn1 out_n rfn1 vss sky130_fd_pr__res_high_po w=1.41 l=96.49
xrfn2 out_n rfn2 vss sky130_fd_pr__res_high_po w=1.41 l=96.49
xmfn1 rfn1 vdd sum_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmfn2 rfn2 vdd sum_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* estimated wire loads between the blocks
* Every block is drawn, and its own wiring comes from its extraction. These are the routes between
* the cells: about 150 um of met2 from the DACs to the amplifier and the amplifier's bias lines.
cwsp sum_p vss 40f
cwsn sum_n vss 40f
cwop out_p vss 60f
cwon out_n vss 60f
cwb1 ib1 vss 30f
cwb2 ib2 vss 30f
cwbc ibc vss 30f

* first guess at the operating point
* Without it most operating points of the extracted core need gmin stepping, and at ff_cold they
* fall back to a transient. The bias values hold within 0.1 V over the corners.
.nodeset v(sum_p)={vdd/3} v(sum_n)={vdd/3} v(ota_inp)={vdd/3} v(ota_inn)={vdd/3} v(out_p)={vdd/3} v(out_n)={vdd/3}
+ v(cm_sense)={vdd/3} v(cm_gate)={vdd/3} v(ib1)={vdd-1.17} v(ib2)={vdd-1.17} v(ibc)={vdd-1.12}
.ends bilrot_rotator

* The core with its three loops open: the differential loop at the amplifier inputs, the
* common-mode loop between cm_sense and cm_gate, and the vcm buffer's loop between vcm and vcm_fb
.subckt bilrot_core_open in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0
+ i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0 q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0
+ sum_p sum_n ota_inp ota_inn vcm_fb cm_sense cm_gate vdd vss

* quadrature network
xquad in_p in_n i_p i_n q_p q_n trim_3 trim_2 trim_1 trim_0 vdd vss bilrot_quad

* rotator
xrot i_p i_n q_p q_n out_p out_n vcm i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0 q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0
+ sum_p sum_n ota_inp ota_inn cm_sense cm_gate ib1 ib2 ibc vdd vss bilrot_rotator

* vcm reference and bias, the second amplifier's sinks unused
xvcm vcm vcm_fb ibv vdd vss bilrot_vcm
xbias iref ib1 ib2 ibc ibv vss vss vss vdd vss bilrot_bias

* estimated wire loads: the network to each DAC, vcm to both DACs and the amplifier, the vcm block's bias
cwip i_p vss 50f
cwin i_n vss 50f
cwqp q_p vss 50f
cwqn q_n vss 50f
cwvcm vcm vss 100f
cwbv ibv vss 30f

.nodeset v(i_p)={vdd/3} v(i_n)={vdd/3} v(q_p)={vdd/3} v(q_n)={vdd/3} v(vcm)={vdd/3} v(vcm_fb)={vdd/3}
+ v(ibv)={vdd-1.12}
.ends bilrot_core_open

.subckt bilrot_core in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0
+ i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0 q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 vdd vss
xopen in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0
+ i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0 q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0
+ sum_p sum_n sum_p sum_n vcm cm_sense cm_sense vdd vss bilrot_core_open
.ends bilrot_core
