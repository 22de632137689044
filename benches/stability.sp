bilrot differential loop gain
* Middlebrook voltage injection at the amplifier inputs, which draw no current,
* with the whole feedback network, both DACs and the quadrature network in place.
.include ../spice/bilrot_core.spice
.include source.spice
.include pins.spice
.include nodeset.spice
vsup vdd 0 dc {vdd}
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 sum_p sum_n ota_inp ota_inn vcm cm_sense cm_sense vdd 0 bilrot_core_open
vinjp ota_inp sum_p dc 0 ac 0.5
vinjn ota_inn sum_n dc 0 ac -0.5
.control
set num_threads=1
save v(sum_p) v(sum_n) v(ota_inp) v(ota_inn)
* step through codes 0 (I only), 8 (Q only) and the mixed code 4
foreach step 0 8 4
  if $step = 8
    alterparam im3=0
    alterparam im2=0
    alterparam im1=0
    alterparam im0=0
    alterparam qm3=1
    alterparam qm2=1
    alterparam qm1=1
    alterparam qm0=1
    reset
  end
  if $step = 4
    alterparam im3=1
    alterparam im2=0
    alterparam im1=1
    alterparam im0=1
    alterparam qm3=1
    alterparam qm2=0
    alterparam qm1=1
    alterparam qm0=1
    reset
  end
  ac dec 40 100k 1g
  let loop = -(v(sum_p)-v(sum_n))/(v(ota_inp)-v(ota_inn))
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac crossover_hz when loopdb=0 fall=1
  meas ac crossover_ph find loopph at=crossover_hz
  let phase_margin_deg = 180 + crossover_ph
  print crossover_hz phase_margin_deg
  destroy all
end
.endc
.end
