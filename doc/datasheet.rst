Bilrot datasheet
================

Bilrot shifts the phase of one antenna path of a 2 MHz low-IF receiver in 32 steps of 11.25 deg.
The single input phase is split into I and Q by a passive RC-CR network, each of I and Q is weighted
by a signed 5-bit resistor DAC, and a fully differential two-stage Miller amplifier adds the two
currents. Code k sets the weights k2 on I and k1 on Q from an integer table, so that the output leads
the code-0 output by 11.25 k deg. The technique is local phase rotation as described in "A 77-GHz
Phased-Array Transceiver With On-Chip Antennas in Silicon: Transmitter and Local LO-Path Phase
Shifting" (Natarajan et al., Section III.B and Section IV.D). The RC-CR capacitors are trimmed once
at test by a 4-bit code, which is then held over supply and temperature.

Every figure below names the run that made it. Unless it says otherwise, it comes from ngspice with
the sky130A models on a netlist in which the summing amplifier is extracted from its layout (devices
and wiring capacitance, Magic) and the quadrature network, the DACs and the bias are schematics with
junction areas and estimated wire loads between the blocks. No figure comes from a Verilog-A model,
because the model is not written yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, -40 C to 85 C
   * - in_p, in_n
     - input
     - DC coupled, common mode equal to vcm within 20 mV, driven through 1 kOhm differential
   * - out_p, out_n
     - output
     - common mode vcm, up to 400 mVpp differential, 2 pF to vss on each output
   * - vcm
     - output
     - about vdd/3, buffered, for the common mode of the driving stage
   * - iref
     - input
     - 10 uA into the pin from a source of at least 1 MOhm
   * - trim[3:0]
     - input
     - static CMOS levels, set once from the trim procedure
   * - phase[4:0], load
     - input
     - CMOS, sampled on the rising edge of clk when load is high
   * - clk, rst_n
     - input
     - clock up to 50 MHz, asynchronous active-low reset to code 0

The weights change together on the clock edge after the one that loads the phase code. The clock
needs to run only around each load.

Performance
-----------

The figures come from ``signoff run signoff/bilrot.toml`` in the clean-clone run of ``.ci/run`` on
commit 4fce074, with the extracted amplifier, after trim where the row says so. Worst is the worst
over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) or, for the mismatch row, the mean plus
3 sigma of 40 samples at ss_cold.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - Worst
     - Where
   * - rms phase error over 32 codes, after trim
     - at most 2.5 deg
     - 0.62 deg
     - 1.09 deg
     - ff_cold
   * - gain spread over 32 codes
     - at most 1.2 dB
     - 0.69 dB
     - 0.87 dB
     - ff_cold
   * - rms phase error under mismatch, each sample trimmed
     - at most 3.0 deg
     -
     - 0.71 deg
     - ss_cold, 40 samples
   * - HD3 at 400 mVpp output, worst code
     - at most -50 dBc
     - -77.8 dBc
     - -74.5 dBc
     - ff_hot
   * - input-referred noise at 2 MHz, worst code
     - at most 50 nV/rtHz
     - 36.9 nV/rtHz
     - 42.6 nV/rtHz
     - ss_hot
   * - phase margin, differential loop in the summing configuration
     - at least 55 deg
     - 79.4 deg
     - 76.6 deg
     - ss_cold
   * - phase margin, common-mode loop
     - at least 45 deg
     - 63.4 deg
     - 60.1 deg
     - ss_cold
   * - start-up settling after the supply ramp
     - at most 10 us
     - 1.29 us
     - 1.47 us
     - ff_hot
   * - supply current at 1.8 V, 27 C
     - at most 800 uA
     - 551 uA
     -
     -
   * - main function, 8 codes with the logic acting, input common mode vcm + 20 mV
     - at most 2.5 deg
     - 0.17 deg
     - 0.95 deg
     - ss_hot
   * - main function, 32 codes with the logic acting, input common mode vcm - 20 mV
     - at most 2.5 deg
     - 0.61 deg
     -
     - tt only
   * - vcm move for an input common mode 20 mV off vcm, at code 8
     - at most 5 mV (own row)
     - 0.71 mV
     - 1.48 mV
     - ss_hot
   * - phase margin of the vcm buffer's loop, codes 0 and 8
     - at least 45 deg (own row)
     - 54.6 deg
     - 49.0 deg
     - ff_hot
   * - least drain-source margin above saturation, amplifier and bias
     - at least 50 mV (own row)
     - 196 mV
     - 117 mV
     - ss_cold
   * - trim loss against the neighbouring trim codes
     - at most 0.15 deg (own row, not met, out of reach)
     - 0
     - 0.44 deg
     - ff_cold
   * - output offset, untrimmed (stretch row, no limit)
     -
     -
     - 33.1 mV
     - ss_cold, 40 samples

The phase margin of the drawn amplifier is also the one row of ``signoff run
signoff/bilrot_ota.toml``, which adds DRC, LVS and the extraction, with the same figures. The
supply current is that of the core without the control logic, whose static CMOS cells draw only
leakage.

The model agreement, logic bench, reset test and OpenROAD flow rows have no figures yet, and the trim
loss is not met and is out of reach by analysis after three recorded attempts (see the trim procedure
below). These items stand in signoff/pending.

Headroom
--------

The headroom bench reads, from the operating point at codes 0 and 8, the drain-source voltage and the
saturation voltage of every conducting transistor of the amplifier and the bias, and prints the least
difference with the device's nets. It also prints the fixed-load current and the output common mode,
where a resistor ratio slip shows first.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin
     - Device
     - Fixed load
   * - tt
     - 196 mV
     - fixed load (s1n, nfix, sn)
     - 99.7 uA
   * - ss_cold
     - 117 mV
     - cmfb tail (ctail, ibc, vdd)
     - 95.4 uA
   * - ss_hot
     - 135 mV
     - fixed load
     - 98.3 uA
   * - ff_cold
     - 197 mV
     - fixed load
     - 100.3 uA
   * - ff_hot
     - 147 mV
     - fixed load
     - 102.9 uA
   * - fs, 1.62 V, 85 C, low passives
     - 56 mV
     - input pair (tail, inn, s1n)
     -
   * - fs, 1.98 V, 85 C, low passives
     - 193 mV
     - cmfb pair (cmr, vcm, ctail)
     -
   * - ff, 1.62 V, 85 C, high passives
     - 79 mV
     - fixed load
     -

The first five rows come from the sign-off run above and the last three from ``signoff run
signoff/bilrot_crossed.toml`` in the same CI run, all with the extracted amplifier. Over all 30
crossings of the supply, temperature, process and passive ranges the least margin is 60 mV (design
runs on the schematic amplifier, doc/crossings.rst). The input pair at fs, low supply and 85 C and
the fixed loads at sf, high supply and 85 C with high resistors bound the second stage's size from
both sides.

Crossed corners
---------------

The short benches of every block were run once at the 30 crossings that the specification's ranges
allow (doc/crossings.rst). Every block works at every crossing: the rms phase error is at most 1.34
deg, the gain spread at most 0.94 dB, the differential phase margin at least 76.6 deg, the
common-mode margin at least 66.0 deg, the vcm loop margin at least 48.4 deg, vcm_shift at most
2.4 mV and start-up at most 1.59 us (design runs, schematic amplifier). The three crossings at which
the first circuit failed are rows of ``signoff/bilrot_crossed.toml``, run by CI on the extracted
amplifier.

Trim procedure
--------------

A tester measures the differential output phasor at 2 MHz against the source, at 27 C and 1.8 V,
with the trim pins at code 8, for phase codes 0 and 8. Code 0 passes I alone and code 8 passes Q
alone, so the amplitude ratio r = abs(H(8))/abs(H(0)) is omega R C at trim code 8 to within a few
percent. The designed capacitance of trim code n is C(n) = (0.71 + 0.045 n) Cnom, a step of 4.5 %.
The procedure (``bilrot.trim.pick_code``) computes the unrounded position p at which the ratio would
reach its target of 0.98, p = (0.98 C(8)/r - 0.71 Cnom)/(0.045 Cnom), and picks the nearest code.

The target is below 1 because the amplifier's loop gain at 2 MHz is only about 5. The summing nodes
then carry signal, and the selected legs load I and Q unlike the parked ones, so the least rms error
over the 32 codes lies at a ratio of 0.98 (32-code .ac at tt over trim codes 0 to 11, fitted
through the three codes around the minimum: 0.981 with the extracted amplifier).

.. list-table::
   :header-rows: 1

   * - Trim code
     - C/Cnom
   * - 0
     - 0.710
   * - 1
     - 0.755
   * - 2
     - 0.800
   * - 3
     - 0.845
   * - 4
     - 0.890
   * - 5
     - 0.935
   * - 6
     - 0.980
   * - 7
     - 1.025
   * - 8
     - 1.070
   * - 9
     - 1.115
   * - 10
     - 1.160
   * - 11
     - 1.205
   * - 12
     - 1.250
   * - 13
     - 1.295
   * - 14
     - 1.340
   * - 15
     - 1.385

Each record carries its phase code, the trim code that was applied, the amplitude and the phase.
The procedure refuses a set of records in which:

- a record is missing, doubled, or not finite,
- a phase code other than 0 and 8, or a trim code other than 8, was applied,
- an amplitude is zero or negative,
- the phase difference, wrapped to (-180, 180] deg, is outside 90 +/- 10 deg,
- the position lies beyond the range, below -0.5 or above 15.5, so that the nearest code is not a code,
- the phase of H(0) is more than 6 deg from the phase that r predicts, -atan(r/2) - 29.9 deg.

The last check catches an amplitude read 3 dB off on one record (an rms value taken as a peak),
which two records cannot otherwise reveal. The -29.9 deg term is the phase of the source against the
network's input impedance, with the off trim units loading it, plus the closed-loop lag of the
amplifier, taken from the trim measurement at tt. The five corners read -27.8 to -31.5 deg. Three
garbles are known to pass and are kept as listed misses in the trim tests: trim pins left at 0 while
the records say 8, a 1 dB error on one amplitude, and a 3 dB error on a die whose amplifier phase is
more than about 1.4 deg from the designed one.

Every corner and every ss_cold mismatch sample lands at least one code inside both ends of the range
(phase bench, extracted amplifier, one design run a corner, the same figures as the clean-clone run
of 4fce074; the samples are from that run):

.. list-table::
   :header-rows: 1

   * - Die
     - Position
     - Code
   * - tt
     - 6.18
     - 6
   * - ss_cold
     - 12.95
     - 13
   * - ss_hot
     - 1.62
     - 2
   * - ff_cold
     - 1.50
     - 1
   * - ff_hot
     - 12.76
     - 13
   * - 40 samples at ss_cold
     - 12.71 to 13.12
     - 13

The trim is held over supply and temperature. The network's resistors are written as short units
(seven 2.85 x 0.5 um and one 5.73 x 0.5 um in series), whose heads carry no temperature coefficient
in the kit's model, so R moves only -1.2 % at -40 C and +1.4 % at 85 C from 27 C, about 0.3 of a
trim step. A die whose 27 C position lies near the middle between two codes still loses to the
neighbouring code at the end of the range toward which its RC drifts: 0.44 deg at ff_cold (position
1.50), 0.17 deg at ss_hot, 0.14 deg at ff_hot, 0 at ss_cold and tt (same runs). The project's row
for that loss (0.15 deg) is not met; analysis and three recorded attempts show it out of reach with
the specification's resistor, capacitor, 4-bit trim and held code, and it stands in signoff/pending
with its best figure. The rms error and gain spread rows are met at every corner with the pick.

Drawn amplifier
---------------

The summing amplifier bilrot_ota, with its CMFB, the vcm divider and the vcm buffer, is drawn by
``scripts/layout_ota.py`` (``make layout``). The cell is 99.4 um by 221.1 um and symmetric about a
vertical axis, with the p side on the left. The input pair is one row of 80 fingers in ABBA groups
with a dummy at each end, each diode sits in the middle of the units it mirrors, the resistors are two
interleaved arrays of unit segments (25 units of 1.41 um and 30 of 0.69 um, each array with end
dummies), and the Miller and sense capacitors are mirrored about the axis in a column of MIM
capacitors over the rows. Every row has its own tap ring.

.. image:: bilrot_ota_layout.png

The layout plot is generated by ``scripts/plot_layout.py`` (``make layout-plot``) from the GDS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Description
   * - inp, inn
     - summing nodes, the amplifier inputs
   * - outp, outn
     - outputs, common mode vcm
   * - vcm
     - output of the vcm buffer, about vdd/3
   * - vcm_fb
     - gate of the buffer's feedback device, to be joined to vcm
   * - cm_sense
     - midpoint of the common-mode sense resistors
   * - cm_gate
     - gate of the cmfb pair, to be joined to cm_sense
   * - ib1, ib2, ibc
     - 10 uA each from bilrot_bias, drawn out of the pin
   * - vdd, vss
     - supply

The cell ships with its common-mode loop and its vcm buffer's loop open. Its parent (bilrot_core)
joins cm_gate to cm_sense and vcm_fb to vcm with a wire, so that the cmfb and vcm loop benches can
open the loops of the extracted cell there. ``signoff run signoff/bilrot_ota.toml`` finds zero DRC
errors in KLayout's deck and in Magic's full rules, and an LVS match in netgen against
spice/bilrot_ota.spice, in which every long resistor is written as the same series units that are
drawn. Antenna rules and density rules were not run.

Curves
------

.. image:: phase_error.png

Phase error after the mean is removed, and gain against the largest, for every code at every
corner. Generated by ``scripts/plot_datasheet.py`` from the phase bench of the sign-off run above
(clean-clone run of 4fce074, extracted amplifier).
