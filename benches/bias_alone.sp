bilrot bias mirror alone
* Each output sinks from a copy of the diode on its line (XM4, XM15 and XM19 of the amplifier, XM29
* of the vcm block), so it sits at the voltage that diode gives at the corner. The second amplifier's
* lines ib1_b, ib2_b and ibc_b are loaded as ib1, ib2 and ibc.
vsup vdd 0 dc {vdd}
iref vdd iref dc 10u
xdut iref ib1 ib2 ibc ibv ib1_b ib2_b ibc_b vdd 0 bilrot_bias

* amplifier diodes, each fed from vdd through a 0 V source that reads its current
vib1 vdd s1 dc 0
xd1 ib1 ib1 s1 s1 sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
vib2 vdd s2 dc 0
xd2 ib2 ib2 s2 s2 sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
vibc vdd sc dc 0
xdc ibc ibc sc sc sky130_fd_pr__pfet_01v8 w=18 l=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nf=2
vibv vdd sv dc 0
xdv ibv ibv sv sv sky130_fd_pr__pfet_01v8 w=18 l=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nf=2

* second amplifier diodes
vib1_b vdd s1_b dc 0
xd1_b ib1_b ib1_b s1_b s1_b sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
vib2_b vdd s2_b dc 0
xd2_b ib2_b ib2_b s2_b s2_b sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
vibc_b vdd sc_b dc 0
xdc_b ibc_b ibc_b sc_b sc_b sky130_fd_pr__pfet_01v8 w=18 l=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nf=2

.control
set num_threads=1
op

* read each output and keep the worst error against 10 uA
let current_error_pct = 0
foreach line ib1 ib2 ibc ibv ib1_b ib2_b ibc_b
  let {$line}_ua = i(v{$line})*1e6
  let error = abs({$line}_ua/10 - 1)*100
  if error > current_error_pct
    let current_error_pct = error
  end
end
print ib1_ua ib2_ua ibc_ua ibv_ua ib1_b_ua ib2_b_ua ibc_b_ua
print v(iref) v(ib1) v(ib2) v(ibc) v(ibv) v(ib1_b) v(ib2_b) v(ibc_b)
print current_error_pct
.endc
.end
