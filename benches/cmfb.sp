bilrot common-mode loop gain
* Voltage injection at the gate of the cmfb pair, with the amplifier in its summing configuration
.include ../spice/bilrot_core.spice
.include source.spice
.include pins.spice
.include nodeset.spice
vsup vdd 0 dc {vdd}
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 sum_p sum_n sum_p sum_n vcm cm_sense cm_gate vdd 0 bilrot_core_open

vinj cm_gate cm_sense dc 0 ac 1
.control
set num_threads=1
save v(cm_sense) v(cm_gate)
ac dec 40 10k 1g
let loop = -v(cm_sense)/v(cm_gate)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac crossover_hz when loopdb=0 fall=1
meas ac crossover_ph find loopph at=crossover_hz
let phase_margin_deg = 180 + crossover_ph
print crossover_hz phase_margin_deg
.endc
.end
