bilrot bias mirror alone
* Each output sinks from a copy of the diode on its line (XM4, XM15 and XM19 of the amplifier, XM29
* of the vcm block), so it sits at the voltage that diode gives at the corner.
vsup vdd 0 dc {vdd}
iref vdd iref dc 10u
xdut iref ib1 ib2 ibc ibv vdd 0 bilrot_bias

* amplifier diodes, each fed from vdd through a 0 V source that reads its current
vib1 vdd s1 dc 0
xd1 ib1 ib1 s1 s1 sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
vib2 vdd s2 dc 0
xd2 ib2 ib2 s2 s2 sky130_fd_pr__pfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nf=1
vibc vdd sc dc 0
xdc ibc ibc sc sc sky130_fd_pr__pfet_01v8 w=18 l=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nf=2
vibv vdd sv dc 0
xdv ibv ibv sv sv sky130_fd_pr__pfet_01v8 w=18 l=1 ad=2.61 as=5.22 pd=18.58 ps=37.16 nf=2

.control
set num_threads=1
op
let ib1_ua = i(vib1)*1e6
let ib2_ua = i(vib2)*1e6
let ibc_ua = i(vibc)*1e6
let ibv_ua = i(vibv)*1e6
print ib1_ua ib2_ua ibc_ua ibv_ua
print v(iref) v(ib1) v(ib2) v(ibc) v(ibv)

* take the worst of the four errors against 10 uA
let current_error_pct = abs(ib1_ua/10 - 1)*100
let error = abs(ib2_ua/10 - 1)*100
if error > current_error_pct
  let current_error_pct = error
end
let error = abs(ibc_ua/10 - 1)*100
if error > current_error_pct
  let current_error_pct = error
end
let error = abs(ibv_ua/10 - 1)*100
if error > current_error_pct
  let current_error_pct = error
end
print current_error_pct
.endc
.end
