Four-antenna noise, attempt 2: the quietest amplifier within 1,100 uA
=====================================================================

What was changed
  On a copy of the design (the design files of 471f3a9), bilrot_ota was changed as follows, and
  nothing else:

  ============================ ======================= ==========================================
  Device                       Today                   Attempt
  ============================ ======================= ==========================================
  XM13, XM14 second stage      10 units of 9 um        8 units (w=72, nf=8), 80 uA a side
  XM3 tail                     26 units, 260 uA        28 units, 280 uA
  XM5, XM6 fixed loads         33 units of 4 um        36 units, and a twelfth replica unit
                                                       in the XR3 string, so that they carry
                                                       12 times the replica's 10 uA
  XM1, XM2 input pair          w=1000, 40 fingers      w=2000, 80 fingers, or w=4000, 160
                                                       fingers, all of 25 um at L 0.35
  ============================ ======================= ==========================================

  The second stage's 40 uA a side pays for the tail's extra 20 uA in each amplifier. The fixed
  loads take that 20 uA, so the steered loads and the cmfb pair keep their currents. At 70 and
  35 nA/um the wider pairs sit at gm/ID 19.0 and 20.7 against 17.4 today (build/gmid, tt, L 0.35),
  for a gm of 2.66 and 2.90 mS against 2.26 mS.

The run
  On the copy and on schematics, because the layouts were not redrawn:

  - supply current of two rotators at tt with the full 10 uA into iref, from the current bench
    with the reference's 1 MOhm removed (a deck of the copy);
  - phase margin (``signoff sim signoff/bilrot.toml stability --corner C --samples 0
    --schematic``, codes 0, 8 and 4) and headroom (bench headroom) at tt and ss_cold;
  - noise bench of two rotators at ss_hot and tt, the single rotator's noise bench at ss_hot;
  - the breakdown bench at ss_hot (``signoff sim design/noise.toml breakdown --corner ss_hot
    --samples 0 --schematic``).

  The unchanged design was run the same way as the baseline. ss_cold, ff_cold and ff_hot were not
  run for the noise.

======================================= ============ ============ ============
Row, corner                             Baseline     Pair w=2000  Pair w=4000
======================================= ============ ============ ============
supply current, uA (at most 1,100), tt  1,135.0      1,095.3      1,095.9
phase margin, deg (at least 55), tt     81.1         77.2         71.3
phase margin, deg, ss_cold              78.6         74.2         67.5
headroom, mV (at least 50), tt          195.9        159.1        159.2
headroom, mV, ss_cold                   118.7        120.3        121.1
amplifier's share, nV/rtHz, ss_hot      35.05        31.65        30.25
two rotators, nV/rtHz, ss_hot           60.16        58.29        57.55
two rotators, nV/rtHz, tt               52.18        50.38        49.61
one rotator, nV/rtHz, ss_hot            42.58        41.30        40.80
======================================= ============ ============ ============

The worst code stayed 8 with two rotators and 0 with one, and the trim picked the same codes as the
baseline (2 at ss_hot, 7 at tt).

Not kept. The quieter amplifier moves the four-antenna row by 2.6 nV/rtHz at ss_hot and leaves it
7.5 above 50. The breakdown at ss_hot reads the amplifier at 30.3 nV/rtHz input-referred with the
w=4000 pair: the pair 24.9 (28.4 on the baseline), the first stage's loads 15.5 (19.2) and the
rest 7.5 (7.0). With the legs, Rf, network and the other rotator left as they are (49.0 nV/rtHz
together at ss_hot), 50 would need the amplifier's share below 10 nV/rtHz. The wider pair costs 11
deg of phase margin at ss_cold, and with 4 uA left under the current row, no more current can go
to the first stage.
