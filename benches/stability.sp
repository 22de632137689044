bilrot differential loop gain
* The loop opens at the amplifier inputs, with the whole feedback network, both DACs and the
* quadrature network in place. Both sides are driven differentially. The network, the DACs, the bias
* and the vcm block are included as schematics, for the amplifier's own configuration, which lists it alone.
.include ../spice/bilrot_core.spice
.include ../spice/bilrot_quad.spice
.include ../spice/bilrot_dac.spice
.include ../spice/bilrot_bias.spice
.include ../spice/bilrot_vcm.spice
.include source.spice
.include pins.spice
.include output.spice
vsup vdd 0 dc {vdd}
xdut in_p in_n out_p out_n vcm iref trim_3 trim_2 trim_1 trim_0 i_sign i_mag_3 i_mag_2 i_mag_1 i_mag_0
+ q_sign q_mag_3 q_mag_2 q_mag_1 q_mag_0 sum_p sum_n ota_inp ota_inn vcm cm_sense cm_sense vdd 0 bilrot_core_open

* injection, switched by the loop lines
.param loop_voltage=1 loop_current=0
vinjp ota_inp sum_p dc 0 ac {0.5*loop_voltage}
vinjn ota_inn sum_n dc 0 ac {-0.5*loop_voltage}
iinjp 0 ota_inp dc 0 ac {0.5*loop_current}
iinjn 0 ota_inn dc 0 ac {-0.5*loop_current}

.options klu
.control
set num_threads=1
set loop_quiet = ( vsig )
set loop_sweep = ( dec 40 100k 1g )
set loop_fwd = "v(ota_inp)-v(ota_inn)"
set loop_ret = "v(sum_p)-v(sum_n)"
set loop_iret = "i(vinjp)-i(vinjn)"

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
  end
  set loop_data = loop_gain_$step
  .include loop_gain.ctl
  destroy all
end
.endc
.end
