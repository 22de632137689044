# Bilrot

Bilrot is a trimmable IF phase rotator on SKY130 for the multi-antenna receiver of a 2.4 GHz radio.
Each antenna path delivers one phase of a 2 MHz low-IF signal, and Bilrot shifts it in 32 steps of
11.25 deg so that the paths add coherently. It generates quadrature locally from the single phase
with an RC-CR network, weights I and Q with two signed resistor DACs whose weights come from an
integer cos/sin table, and adds the two currents in a fully differential summing amplifier. The
capacitors of the RC-CR network are trimmed once at test by a 4-bit code.

```
             trim[3:0]              k2 = (i_sign, i_mag[3:0])
                 |                          |
 in_p ---+--> bilrot_quad --- i_p, i_n --> bilrot_dac (I) ---+
 in_n ---+    (RC-CR, trim) - q_p, q_n --> bilrot_dac (Q) ---+-- sum_p, sum_n --> bilrot_ota --> out_p, out_n
                                            |       vcm ------+          ^   (Rf to sum)      2 pF each
                                  k1 = (q_sign, q_mag[3:0])             |
 iref (10 uA) --> bilrot_bias ------------------------------------------+
 phase[4:0], load, clk, rst_n --> bilrot_ctrl (SystemVerilog, kit cells) --> k1, k2
```

The datasheet is doc/datasheet.rst. The design review of the plan is doc/design_review.rst, and the
failures met while designing are in doc/failures.rst.

## Results

The table is spec/table.md of the clean-clone run of `.ci/run` on commit b02fb6e, which runs
`signoff run signoff/bilrot.toml` whole. Every figure comes from the schematic: the transistor
netlists with junction areas and estimated wire loads, in ngspice with the sky130A models, after trim
where the row says so. Worst is taken over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, or
over 40 mismatch samples at ss_cold. The rows with no figure are parts not built yet, listed in
signoff/pending. The last two rows are the project's own, for the vcm buffer.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rms phase error over all 32 codes at 2 MHz, from .ac, after trim | at most 2.5 | 1.4417 | deg | ff_hot | 0.6095 | 1.4417 | met on the schematic |
| gain spread across the 32 codes, peak to peak, after trim | at most 1.2 | 0.7817 | dB | ff_hot | 0.5913 | 0.7817 | met on the schematic |
| rms phase error, mean plus 3 sigma of 40 mismatch samples, each trimmed | at most 3 | 0.68855 | deg | ss_cold, 3sigma of 40 samples | 0.5416 | 0.68855 | met on the schematic |
| output-referred offset of the summing amplifier, untrimmed, mean and 3 sigma | no limit | -31.187 | mV | ss_cold, 3sigma of 40 samples | -31.187 | 25.443 | measured on the schematic (stretch) |
| HD3 at 400 mVpp differential output, at the worst of the 32 codes, after trim | at most -50 | -74.604 | dBc | ff_hot | -82.831 | -74.604 | met on the schematic |
| input-referred noise at 2 MHz from .noise, at the worst code, after trim | at most 50 | 40.389 | nV/rtHz | ff_hot | 30.548 | 40.389 | met on the schematic |
| phase margin of the OTA in its summing configuration, differential loop | at least 55 | 74.284 | deg | ss_cold | 74.284 | 90.515 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 45 | 72.746 | deg | ss_cold | 72.746 | 78.13 | met on the schematic |
| time from the end of the supply ramp until both outputs settle within 20 mV of their final common mode | at most 10 | 1.7325 | us | ff_hot | 0.9775 | 1.7325 | met on the schematic |
| supply current at 1.8 V, 27 C, typical, from a transient | at most 800 | 550.79 | uA | tt | 550.79 | 550.79 | met on the schematic |
| transient of the whole circuit with its logic, eight codes 45 degrees apart, rms phase error after trim | at most 2.5 | 1.6181 | deg | ff_hot | 0.2285 | 1.6181 | met on the schematic |
| transient of the whole circuit with its logic through all 32 codes, rms phase error after trim | at most 2.5 | 0.6602 | deg | tt | 0.6602 | 0.6602 | met on the schematic |
| difference between the rms phase error of the Verilog-A model and of the transistors | at most 0.5 |  | deg |  |  |  | not measured |
| mismatches of the self-checking control logic bench | at most 0 |  | errors |  |  |  | not measured |
| outputs still unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| routing and DRC violations left by the stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| stretch: rms phase error at typical | at most 1.5 | 0.6216 | deg | tt | 0.6216 | 0.6216 | met on the schematic (stretch) |
| stretch: HD3 at the worst code | at most -60 | -74.604 | dBc | ff_hot | -82.831 | -74.604 | met on the schematic (stretch) |
| move of vcm when the input common mode is 20 mV above or below it, at code 8 | at most 5 | 1.5064 | mV | ff_hot | 0.54513 | 1.5064 | met on the schematic |
| vcm against vdd/3, at code 8 | at least -20, at most 20 | 0.19129 | mV | ff_hot | -0.001194 | 0.19129 | met on the schematic |

## Running it

The main job runs the whole circuit with its control logic through all 32 codes at the typical
corner and prints the phase of every code:

    make main

The test command builds everything from source, runs the unit tests and then the sign-off:

    make check

Open items that the sign-off still fails are listed, each with its reason, in signoff/pending.

## Tools

Bilrot needs the `signoff` command, which judges every figure against the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items. The other tools are ngspice, Yosys, Icarus Verilog, GNU make, Python 3 with
numpy, pytest and matplotlib, and the sky130A PDK under `$PDK_ROOT`.

## Bench CPU time

Times were measured in the same clean-clone run of `.ci/run` on an 8-core machine, as the sum of
the wall-clock time of every run of the bench. Each ngspice run uses one thread, but runs shared the
cores, so these figures are upper bounds on the CPU time. The whole of `.ci/run` took 29 minutes.

| Bench | Runs | CPU minutes | Each run, minutes |
|---|---|---|---|
| phase | 5 corners and 40 ss_cold samples | 65.3 | 0.3 to 3.5 |
| hd3 | 5 corners | 36.0 | 5.1 to 10.2 |
| main | 5 corners | 16.6 | 2.7 to 4.6 |
| main_full | tt | 8.7 | 8.7 |
| startup | 5 corners | 8.0 | 1.5 to 1.8 |
| noise | 5 corners | 5.9 | 0.2 to 2.8 |
| offset | 40 ss_cold samples | 3.4 | under 0.2 |
| vcm | 5 corners | 1.0 | 0.1 to 0.3 |
| stability | 5 corners | 0.7 | under 0.4 |
| cmfb | 5 corners | 0.3 | under 0.2 |
| current | tt | 0.2 | 0.2 |

The planted fault reruns the phase bench at the five corners, which took 2.4 minutes of wall-clock
time. The ff_cold runs and some ss_cold samples are the slow ones, because their operating points need
gmin stepping (doc/failures.rst).
