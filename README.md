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

The summing amplifier is drawn by scripts/layout_ota.py, and every bench simulates its extracted
netlist. The datasheet is doc/datasheet.rst. The design review of the plan is doc/design_review.rst,
the runs at crossed corners are in doc/crossings.rst, and the failures met while designing are in
doc/failures.rst.

## Results

The tables are build/signoff/NAME/spec/table.md of the three sign-off runs in the clean-clone run of `.ci/run` on
commit 10cdc04. In every bench of every configuration the amplifier bilrot_ota is the netlist that
Magic extracted from its layout (devices and wiring capacitance), and the quadrature network, the
DACs and the bias are schematics with junction areas and estimated wire loads between the blocks, in
ngspice with the sky130A models. signoff labels every row of a configuration of kind models "on the
schematic" whatever netlist a cell has. Each run's cells.spice holds the extracted amplifier (358
devices and 482 wiring capacitors). Worst is taken over the corners tt, ss_cold, ss_hot, ff_cold and
ff_hot, or over 40 mismatch samples at ss_cold. The rows with no figure are parts not built yet, and
they and the one row not met are listed in signoff/pending. The last five rows are the project's own.

`signoff run signoff/bilrot.toml` (kind models, the whole rotator) ended SIGNOFF OPEN, with only the rows in signoff/pending failing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rms phase error over all 32 codes at 2 MHz, from .ac, after trim | at most 2.5 | 1.1803 | deg | ff_cold | 0.6303 | 1.1803 | met on the schematic |
| gain spread across the 32 codes, peak to peak, after trim | at most 1.2 | 0.8979 | dB | ff_cold | 0.5689 | 0.8979 | met on the schematic |
| rms phase error, mean plus 3 sigma of 40 mismatch samples, each trimmed | at most 3 | 1.3509 | deg | ss_cold, 3sigma of 40 samples | 0.382 | 1.3509 | met on the schematic |
| output-referred offset of the summing amplifier, untrimmed, mean and 3 sigma | no limit | -27.55 | mV | ss_cold, 3sigma of 40 samples | -27.55 | 26.062 | measured on the schematic (stretch) |
| HD3 at 400 mVpp differential output, at the worst of the 32 codes, after trim | at most -50 | -74.497 | dBc | ff_hot | -82.562 | -74.497 | met on the schematic |
| input-referred noise at 2 MHz from .noise, at the worst code, after trim | at most 50 | 42.87 | nV/rtHz | ss_hot | 31.517 | 42.87 | met on the schematic |
| phase margin of the OTA in its summing configuration, differential loop | at least 55 | 76.62 | deg | ss_cold | 76.62 | 82.223 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 45 | 60.072 | deg | ss_cold | 60.072 | 66.743 | met on the schematic |
| time from the end of the supply ramp until both outputs settle within 20 mV of their final common mode | at most 10 | 1.4725 | us | ff_hot | 1.1525 | 1.4725 | met on the schematic |
| supply current at 1.8 V, 27 C, typical, from a transient | at most 800 | 550.78 | uA | tt | 550.78 | 550.78 | met on the schematic |
| transient of the whole circuit with its logic, eight codes 45 degrees apart, rms phase error after trim | at most 2.5 | 1.2153 | deg | ss_hot | 0.1498 | 1.2153 | met on the schematic |
| transient of the whole circuit with its logic through all 32 codes, rms phase error after trim | at most 2.5 | 0.6118 | deg | tt | 0.6118 | 0.6118 | met on the schematic |
| difference between the rms phase error of the Verilog-A model and of the transistors | at most 0.5 |  | deg |  |  |  | not measured |
| mismatches of the self-checking control logic bench | at most 0 |  | errors |  |  |  | not measured |
| outputs still unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| routing and DRC violations left by the stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| stretch: rms phase error at typical | at most 1.5 | 0.6303 | deg | tt | 0.6303 | 0.6303 | met on the schematic (stretch) |
| stretch: HD3 at the worst code | at most -60 | -74.497 | dBc | ff_hot | -82.562 | -74.497 | met on the schematic (stretch) |
| move of vcm when the input common mode is 20 mV above or below it, at code 8 | at most 5 | 1.4742 | mV | ss_hot | 0.53129 | 1.4742 | met on the schematic |
| vcm against vdd/3, at code 8 | at least -20, at most 20 | 0.17399 | mV | ss_cold | 0.034044 | 0.17399 | met on the schematic |
| phase margin of the vcm buffer's loop, opened at the gate of its feedback device, codes 0 and 8 | at least 45 | 48.96 | deg | ff_hot | 48.96 | 70.068 | met on the schematic |
| least drain-source margin above saturation of every conducting transistor of the amplifier and the bias, codes 0 and 8 | at least 50 | 117 | mV | ss_cold | 117 | 196.8 | met on the schematic |
| rms phase error of the picked trim code minus the least of it and its two neighbours, over all 32 codes | at most 0.15 | 0.5598 | deg | ff_cold | 0 | 0.5598 | missed on the schematic |

`signoff run signoff/bilrot_ota.toml` (kind analog, the drawn amplifier) ended SIGNOFF PASS, with
zero DRC errors in KLayout and Magic, an LVS match, and the planted layout fault caught by LVS. The
cell is 99.4 um by 221.1 um.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the extracted amplifier with its CMFB in its summing configuration, differential loop | at least 55 | 76.62 | deg | ss_cold | 76.62 | 82.223 | met |

`signoff run signoff/bilrot_crossed.toml` (kind models, the three crossed corners at which the first
circuit failed, doc/crossings.rst) ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least drain-source margin above saturation of every conducting transistor of the amplifier and the bias, codes 0 and 8 | at least 50 | 56.4 | mV | fs_1v62_85 | 56.4 | 192.6 | met on the schematic |
| move of vcm when the input common mode is 20 mV above or below it, at code 8 | at most 5 | 2.8478 | mV | fs_1v62_85 | 1.1982 | 2.8478 | met on the schematic |
| phase margin of the vcm buffer's loop, codes 0 and 8 | at least 45 | 48.88 | deg | fs_1v98_85 | 48.88 | 62.892 | met on the schematic |
| phase margin of the extracted amplifier in its summing configuration, differential loop, codes 0, 8 and 4 | at least 55 | 82.363 | deg | fs_1v98_85 | 82.363 | 97.104 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 45 | 62.722 | deg | fs_1v98_85 | 62.722 | 68.568 | met on the schematic |

## Running it

The main job runs the whole circuit with its control logic through all 32 codes at the typical
corner and prints the phase of every code:

    make main

`make layout` writes the amplifier's GDS to build/gds/bilrot_ota.gds, and `make layout-plot` draws
doc/bilrot_ota_layout.png from it. The test command builds everything from source, runs the unit tests
and then the sign-off of every configuration:

    make check

Open items that the sign-off still fails are listed, each with its reason, in signoff/pending. The
crossed-corner design runs (doc/crossings.rst) are not part of CI. They are repeated with
`signoff sim design/crossings.toml BENCH --samples 0`.

## Tools

Bilrot needs the `signoff` command, which judges every figure against the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items. The other tools are ngspice, Yosys, Icarus Verilog, Magic, Netgen, KLayout,
GNU make, Python 3 with numpy, gdstk, pytest and matplotlib, and the sky130A PDK under `$PDK_ROOT`.

## Bench CPU time

Times were measured in the same clean-clone run of `.ci/run` on an 8-core machine, as the sum of the
wall-clock time of every run of the bench. Each ngspice run uses one thread, but runs shared the
cores, so these figures are upper bounds on the CPU time. The whole of `.ci/run` took 42
minutes, against 29 minutes before the amplifier was extracted.

| Bench | Runs | CPU minutes | Each run, minutes |
|---|---|---|---|
| phase | 5 corners and 40 ss_cold samples | 118.2 | 0.3 to 5.8 |
| hd3 | 5 corners | 45.4 | 7.8 to 9.8 |
| main | 5 corners | 12.8 | 2.2 to 3.4 |
| startup | 5 corners | 12.3 | 2.2 to 2.9 |
| noise | 5 corners | 9.5 | 0.4 to 3.4 |
| main_full | tt | 8.2 | 8.2 |
| offset | 40 ss_cold samples | 6.5 | 0.1 to 0.3 |
| stability | 5 corners | 2.1 | 0.2 to 0.7 |
| vcm_loop | 5 corners | 1.6 | 0.1 to 0.6 |
| headroom | 5 corners | 1.4 | 0.1 to 0.5 |
| vcm | 5 corners | 1.3 | 0.2 to 0.4 |
| cmfb | 5 corners | 0.7 | 0.1 to 0.2 |
| current | tt | 0.3 | 0.3 |

The sign-off of the whole rotator took 33 minutes of wall-clock time for its rows and 6 for its planted
fault. The drawn amplifier's DRC, LVS and extraction took under half a minute together, its stability
bench about one minute and its planted fault 11 s. The crossed configuration took under a minute.

The extracted amplifier has 358 devices against 86 in its schematic. It made every bench slower,
most of all the phase bench with its mismatch samples, hd3, startup and noise. About half of the
ss_cold mismatch samples still need gmin stepping at most codes (doc/failures.rst), and those samples
take five to ten times as long as the others. The planted faults rerun the phase bench at the five
corners and the drawn amplifier's LVS.
