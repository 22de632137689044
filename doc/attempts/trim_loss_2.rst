Trim loss, attempt 2: short resistor units of 1.48 um
=====================================================

What was changed
  On a copy of the design, the two lowpass resistors and the two halves of the shunt were each
  written as four short res_high_po units of 1.48 x 0.5 um, so that the heads, which carry no
  temperature coefficient in the kit's model, are about half of each resistor. R then moved
  -1.25 % at -40 C and +1.47 % at 85 C (an operating-point deck of the resistors alone).

The run
  Phase bench, one corner at a time, extracted amplifier, design runs on that copy. Only the two
  corners that missed in attempt 1 by the most were run; tt, ss_cold and ff_hot were not run.

Loss of the pick against the better neighbour (row at most 0.15 deg)

======== ========== ============================
Corner   Loss, deg  Pick
======== ========== ============================
tt       not run
ss_cold  not run
ss_hot   0.075      rms 0.88 deg, position 1.69
ff_cold  0.36       rms 1.04 deg, position 1.44
ff_hot   not run
======== ========== ============================

Not kept: 1.48 um is not one of the kit's resistor widths.
