Four-antenna noise, attempt 1: DAC legs and Rf scaled together
==============================================================

What was changed
  On a copy of the design (the design files of 471f3a9), every unit leg of the DACs (Ru, written by
  scripts/gen_dac.py) and every Rf leg in bilrot_core was made m times longer, with the amplifier,
  the network and the switches as they are. The length takes the head of each unit into account
  (the kit's head resistance is about 0.96 um of body at 1.41 um width), so that the whole leg
  scales by m:

  ===== ============= =====================
  m     Leg length    Ru at tt
  ===== ============= =====================
  1     96.49 um      22.5 kOhm (today)
  1.5   145.34 um     33.8 kOhm
  2     194.19 um     45.0 kOhm
  ===== ============= =====================

  Gain and noise gain stay where they are, and the four DACs load I and Q with 2/m of the network's
  conductance instead of 2. The trim procedure's check of the code 0 phase takes that load as
  1 + rotators/m (bilrot/trim.py), because the lowpass phase that it predicts from the measured
  ratio follows the load. The ratio itself does not depend on the load, and every trim position
  stayed inside the range of codes, between 1.52 and 13.44.

The run
  Noise bench of two rotators (``signoff sim signoff/bilrot_dual.toml noise --corner C --samples 0
  --schematic``) and the single rotator's noise bench (``signoff sim signoff/bilrot.toml noise
  --corner ss_hot --samples 0 --schematic``), on the copy and on schematics, because the layouts
  were not redrawn. The unchanged design was run the same way as the baseline. m = 1.5 was run at
  the five corners, m = 2 at ss_hot and tt.

Input-referred noise at the worst code, nV/rtHz (row at most 50), with the trim code and position

=========================== ====================== ====================== ======================
Run                         Baseline               m = 1.5                m = 2
=========================== ====================== ====================== ======================
two rotators, tt            52.18 (8), 7, 6.72     49.31 (8), 7, 6.57     50.57 (8), 6, 6.48
two rotators, ss_cold       44.58 (8), 14, 13.62   42.83 (8), 13, 13.44   not run
two rotators, ss_hot        60.16 (8), 2, 2.02     57.08 (8), 2, 1.91     57.11 (0), 2, 1.83
two rotators, ff_cold       46.38 (8), 2, 1.97     44.28 (8), 2, 1.83     not run
two rotators, ff_hot        56.74 (0), 14, 13.57   54.21 (8), 13, 13.34   not run
one rotator, ss_hot         42.58 (0), 2, 1.58     44.59 (0), 2, 1.54     47.26 (0), 2, 1.52
=========================== ====================== ====================== ======================

The other rows that were run on the copy at m = 1.5 all hold, against the baseline run the same
way:

================================================= ============ ============
Row, corner                                       Baseline     m = 1.5
================================================= ============ ============
rms phase error of each output, deg, ss_hot       0.724        0.680
gain spread of each output, dB, ss_hot            0.647        0.587
isolation, deg peak to peak, ss_hot               2.775        2.260
phase margin, deg, tt                             81.1         78.6
phase margin, deg, ss_cold                        78.6         76.3
headroom, mV, tt                                  195.9        196.0
headroom, mV, ss_cold                             118.7        118.7
================================================= ============ ============

These come from the four-antenna phase bench (``signoff sim signoff/bilrot_dual.toml phase
--corner ss_hot --samples 0 --schematic``, the other rotator held at code 0) and the single
rotator's stability and headroom benches, all on schematics. The supply current, the vcm loop,
start-up and the main function were not run. The amplifier's bias is unchanged.

Not kept. m = 1.5 is the best of the three attempts and meets 50 at tt, ss_cold and ff_cold, but
reads 57.08 at ss_hot, 7.1 above the row, and 54.21 at ff_hot, so the row stays out of reach with
or without it. The breakdown at ss_hot
(``signoff sim design/noise.toml breakdown --corner ss_hot --samples 0 --schematic`` on the copy)
shows the algebra of the architecture ("Second rotator (four-antenna mode)") at work. The
amplifier's share falls from 35.1 to 29.2 nV/rtHz input-referred and the other rotator's legs from
10.6 to 8.6, while the legs and Rf stay at 46.8 (46.3 on the baseline), with the idle I DAC's dummy
legs alone at 35.2. These dummy legs hang from vcm, so all of their noise current reaches the
summing nodes without signal, and m moves their share no more than that of the other legs. The
single rotator loses, because its lift is only abs(2 + j)/abs(1 + 1/m + j) while its legs'
noise grows by the square root of m, and it reads 44.59 at m = 1.5 and 47.26 at m = 2 against
42.58, still inside its row of 50.

The gain does not pay for what it costs. It takes 3 nV/rtHz off the four-antenna row at ss_hot
and adds 2 nV/rtHz to the single rotator's own noise row, a row of the specification that holds
today with 7 nV/rtHz to spare. Every DAC and Rf unit grows by half its length, so the drawn DAC must
be redrawn, and the load that the trim procedure's phase check and source-impedance term assume
changes with it. The rows that rest on the trim and on the drawn DAC (trim loss, main function,
model agreement, the DAC's own configuration) would all have to be shown again, and none of them was
run on this copy.
