Four-antenna noise, attempt 3: the network at half its impedance
================================================================

What was changed
  On a copy of the design (the design files of 471f3a9), every resistor unit of bilrot_quad got a
  second unit in parallel and every capacitor unit a second unit in parallel, so that R fell to
  0.75 kOhm and every C doubled at the same RC. The trim switches and their pull-downs were made
  twice as wide, to keep their Ron against 1/wC. The DACs, Rf and the amplifier were left as they
  are, so the four DACs load I and Q half as much against the network as before.

  Two terms of the trim procedure follow the network's impedance and were changed on the copy. The
  check of the code 0 phase takes the DAC load as 1 + rotators/2 instead of 1 + rotators
  (bilrot/trim.py), and the phase of the rest of the path moves from -29.9 to -39.5 deg
  (bilrot/sim.py), because the 500 Ohm source sides now face half the input impedance. Without the
  second change the procedure refused the ss_hot die, with the code 0 phase 9.6 deg off its
  prediction.

Cost
  The network's MIM area doubles, from 0.145 to 0.291 mm2 (sum of the units' drawn areas). A
  nodal calculation with ideal elements at 2 MHz gives an input impedance of 1,068 Ohm at -45 deg
  per side today and 534 Ohm at half R, so the 1 kOhm differential source passes 0.559 of its
  voltage instead of 0.729, a loss of 2.3 dB. The lighter load lifts I and Q by 3 dB, so the net
  gain at I and Q is 0.7 dB. The breakdown bench on the copy (``signoff sim design/noise.toml
  breakdown --corner ss_hot --samples 0 --schematic``) read a gain from the source to output a of
  1.599 at code 8, against 1.567 on the unchanged schematic.

The run
  Noise bench of two rotators (``signoff sim signoff/bilrot_dual.toml noise --corner C --samples 0
  --schematic``) at ss_hot and tt, and the single rotator's noise bench (``signoff sim
  signoff/bilrot.toml noise --corner ss_hot --samples 0 --schematic``), all on the copy and on
  schematics, because the layouts were not redrawn. The unchanged design was run the same way as
  the baseline. ss_cold, ff_cold and ff_hot were not run.

Input-referred noise at the worst code (row at most 50 nV/rtHz)

================================ ============== ============== ==================
Run                              Baseline       Attempt 3      Trim code, attempt
================================ ============== ============== ==================
two rotators, ss_hot             60.16 (code 8) 60.46 (code 0) 2 (position 1.89)
two rotators, tt                 52.18 (code 8) 51.87 (code 0) 7 (position 6.57)
one rotator, ss_hot              42.58 (code 0) 50.32 (code 0) 2 (position 1.53)
================================ ============== ============== ==================

Not kept. The gain at I and Q is lost again at the source, so the four-antenna row moves by
-0.3 to +0.3 nV/rtHz. The breakdown at ss_hot shows why: the dummy legs fall from 35.5 to 34.5
nV/rtHz input-referred and the other rotator's legs from 10.6 to 7.2, but the own Q legs rise
from 25.6 to 28.0, because the lower q node impedance shunts less of their noise current. The
single rotator, whose network loading halves too, loses the source divider without the 3 dB lift
and misses its own row at 50.3 nV/rtHz, and the MIM area doubles.
