Trim loss, attempt 3: short resistor units at the kit's widths
==============================================================

What was changed
  R is seven 2.85 x 0.5 um res_high_po units and one 5.73 x 0.5 um unit in series, 1.502 kOhm at tt,
  moving -1.21 % at -40 C and +1.42 % at 85 C, about 0.3 of a trim step (spice/bilrot_quad.spice).

The run
  Phase bench, one corner at a time, extracted amplifier, schematic network, DACs and bias, design
  runs of the kept design.

Loss of the pick against the better neighbour (row at most 0.15 deg)

======== ======== ============ ========================== ==========
Corner   Position Pick, rms    Neighbours, rms            Loss, deg
======== ======== ============ ========================== ==========
tt       6.18     6, 0.62      5, 1.29; 7, 0.96           0
ss_cold  12.95    13, 0.64     12, 1.13; 14, 0.76         0
ss_hot   1.62     2, 0.93      1, 0.77; 3, 1.94           0.17
ff_cold  1.50     1, 1.09      0, 2.27; 2, 0.66           0.44
ff_hot   12.76    13, 0.78     12, 0.64; 14, 1.35         0.14
======== ======== ============ ========================== ==========

Kept. The row stays missed at ss_hot and ff_cold. A die whose 27 C position lies near the middle
between two codes loses to the neighbour at the end of the temperature range toward which its RC
drifts, and the row needs a drift under about a tenth of a step, which no res_high_po resistor of
units at least 0.5 um long gives (Design failures, "Trim loss at the hot and cold corners").
