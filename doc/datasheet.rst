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

Every figure below names the run that made it. All of them come from the schematic (transistor
netlists with junction areas and estimated wire loads, simulated in ngspice with the sky130A models).
No figure comes from the model or an extracted layout yet, because neither exists.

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
commit b02fb6e, on the schematic, after trim where the row says so. Worst is the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) or,
for the mismatch row, the mean plus 3 sigma of 40 samples at ss_cold.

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
     - 1.44 deg
     - ff_hot
   * - gain spread over 32 codes
     - at most 1.2 dB
     - 0.59 dB
     - 0.78 dB
     - ff_hot
   * - rms phase error under mismatch, each sample trimmed
     - at most 3.0 deg
     -
     - 0.69 deg
     - ss_cold, 40 samples
   * - HD3 at 400 mVpp output, worst code
     - at most -50 dBc
     - -78.2 dBc
     - -74.6 dBc
     - ff_hot
   * - input-referred noise at 2 MHz, worst code
     - at most 50 nV/rtHz
     - 35.3 nV/rtHz
     - 40.4 nV/rtHz
     - ff_hot
   * - phase margin, differential loop in the summing configuration
     - at least 55 deg
     - 75.7 deg
     - 74.3 deg
     - ss_cold
   * - phase margin, common-mode loop
     - at least 45 deg
     - 74.9 deg
     - 72.7 deg
     - ss_cold
   * - start-up settling after the supply ramp
     - at most 10 us
     - 1.27 us
     - 1.73 us
     - ff_hot
   * - supply current at 1.8 V, 27 C
     - at most 800 uA
     - 551 uA
     -
     -
   * - main function, 8 codes with the logic acting, input common mode vcm + 20 mV
     - at most 2.5 deg
     - 0.50 deg
     - 1.62 deg
     - ff_hot
   * - main function, 32 codes with the logic acting, input common mode vcm - 20 mV
     - at most 2.5 deg
     - 0.66 deg
     -
     - tt only
   * - vcm move for an input common mode 20 mV off vcm, at code 8
     - at most 5 mV (own row)
     - 0.81 mV
     - 1.51 mV
     - ff_hot
   * - output offset, untrimmed (stretch row, no limit)
     -
     -
     - 31.2 mV
     - ss_cold, 40 samples

The trim code picked at each corner is 6 at tt, 15 at ss_cold and ff_hot, 1 at ss_hot and 0 at
ff_cold, so the low-passive corners sit at the top of the trim range. The unit leg's switch is
1.04 % of Ru at tt and 1.93 % at ss_cold (phase bench). The supply current is that of the core
without the control logic, whose static CMOS cells draw only leakage.

The model agreement, logic bench, reset test and OpenROAD flow rows have no figures yet, and the
phase margin is that of the schematic amplifier, because the amplifier is not drawn yet. These
items stand in signoff/pending.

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
(phase bench, extracted amplifier):

.. list-table::
   :header-rows: 1

   * - Die
     - Position
     - Code
   * - tt
     - 6.22
     - 6
   * - ss_cold
     - 13.45
     - 13
   * - ss_hot
     - 1.64
     - 2
   * - ff_cold
     - 1.37
     - 1
   * - ff_hot
     - 13.02
     - 13
   * - 40 samples at ss_cold
     - 13.13 to 13.69
     - 13 or 14

The trim is held over supply and temperature. At the hot and cold corners a neighbouring code beats
the pick by 0.24 to 0.56 deg, because the network's RC drifts by about 0.7 of a step between 27 C and
either end of the temperature range. The project's row for that loss (0.15 deg) is not met and stands
in signoff/pending. The rms error and gain spread rows are met at every corner with the pick.

Curves
------

.. image:: phase_error.png

Phase error after the mean is removed, and gain against the largest, for every code at every
corner. Generated by ``scripts/plot_datasheet.py`` from the phase bench of a sign-off run
(schematic).
