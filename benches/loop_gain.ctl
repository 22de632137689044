* Loop gain by double injection

* inject voltage
* The deck names the voltages on either side of its series source (loop_fwd toward the amplifier
* input, loop_ret toward the output that closes the loop) and the current loop_iret that leaves the
* forward node through that source.
alterparam loop_voltage=1
alterparam loop_current=0
reset
foreach source $loop_quiet
  alter $source acmag=0
end
ac $loop_sweep
let loop_tv = -($loop_ret)/($loop_fwd)
set loop_vplot = $curplot

* inject current
* The deck's current sources add up to 1, so the forward side takes 1 less the return side's share.
alterparam loop_voltage=0
alterparam loop_current=1
reset
foreach source $loop_quiet
  alter $source acmag=0
end
ac $loop_sweep
let loop_ti = ($loop_iret)/(1-($loop_iret))

* combine by Middlebrook's full method
let loop_tv = {$loop_vplot}.loop_tv
let loop_t = (loop_tv*loop_ti-1)/(loop_tv+loop_ti+2)
let loop_db = db(loop_t)
let loop_deg = 180/pi*cph(loop_t)

* keep the curve where the deck names a file
if $?loop_data
  wrdata $loop_data loop_db loop_deg
end

* read the margin at the first crossover
* Take the crossover phase between -360 and 0 deg. A loop whose low-frequency phase sits at 180 deg
* (the common-mode loop, with its inner loop through the input pair's tail) otherwise reads 360 deg
* high or low, depending on which side of 180 deg the sweep's first point falls.
meas ac crossover_hz when loop_db=0 fall=1
meas ac loop_phase_deg find loop_deg at=crossover_hz
let loop_wrapped_deg = loop_phase_deg-360*ceil(loop_phase_deg/360)
let phase_margin_deg = 180+loop_wrapped_deg
print phase_margin_deg
