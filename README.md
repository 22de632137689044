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
commit 4fce074. In every bench of every configuration the amplifier bilrot_ota is the netlist that
Magic extracted from its layout (devices and wiring capacitance), and the quadrature network, the
DACs and the bias are schematics with junction areas and estimated wire loads between the blocks, in
ngspice with the sky130A models. signoff labels every row of a configuration of kind models "on the
schematic" whatever netlist a cell has. Each run's cells.spice holds the extracted amplifier (358
devices and 482 wiring capacitors). Worst is taken over the corners tt, ss_cold, ss_hot, ff_cold and
ff_hot, or over 40 mismatch samples at ss_cold. The rows with no figure are parts not built yet, and
they and the one row not met are listed in signoff/pending. The last five rows are the project's own.
The trim-loss row is out of reach by analysis after three recorded attempts (doc/failures.rst, "Trim
loss at the hot and cold corners"), and stands in signoff/pending with its best figure.

`signoff run signoff/bilrot.toml` (kind models, the whole rotator) ended SIGNOFF OPEN, with only the rows in signoff/pending failing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rms phase error over all 32 codes at 2 MHz, from .ac, after trim | at most 2.5 | 1.093 | deg | ff_cold | 0.6194 | 1.093 | met on the schematic |
| gain spread across the 32 codes, peak to peak, after trim | at most 1.2 | 0.8676 | dB | ff_cold | 0.5377 | 0.8676 | met on the schematic |
| rms phase error, mean plus 3 sigma of 40 mismatch samples, each trimmed | at most 3 | 0.71226 | deg | ss_cold, 3sigma of 40 samples | 0.55466 | 0.71226 | met on the schematic |
| output-referred offset of the summing amplifier, untrimmed, mean and 3 sigma | no limit | -33.123 | mV | ss_cold, 3sigma of 40 samples | -33.123 | 29.771 | measured on the schematic (stretch) |
| HD3 at 400 mVpp differential output, at the worst of the 32 codes, after trim | at most -50 | -74.498 | dBc | ff_hot | -82.561 | -74.498 | met on the schematic |
| input-referred noise at 2 MHz from .noise, at the worst code, after trim | at most 50 | 42.584 | nV/rtHz | ss_hot | 31.025 | 42.584 | met on the schematic |
| phase margin of the OTA in its summing configuration, differential loop | at least 55 | 76.603 | deg | ss_cold | 76.603 | 82.227 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 45 | 60.065 | deg | ss_cold | 60.065 | 66.742 | met on the schematic |
| time from the end of the supply ramp until both outputs settle within 20 mV of their final common mode | at most 10 | 1.4675 | us | ff_hot | 1.1625 | 1.4675 | met on the schematic |
| supply current at 1.8 V, 27 C, typical, from a transient | at most 800 | 550.78 | uA | tt | 550.78 | 550.78 | met on the schematic |
| transient of the whole circuit with its logic, eight codes 45 degrees apart, rms phase error after trim | at most 2.5 | 0.9501 | deg | ss_hot | 0.1249 | 0.9501 | met on the schematic |
| transient of the whole circuit with its logic through all 32 codes, rms phase error after trim | at most 2.5 | 0.606 | deg | tt | 0.606 | 0.606 | met on the schematic |
| difference between the rms phase error of the Verilog-A model and of the transistors | at most 0.5 |  | deg |  |  |  | not measured |
| mismatches of the self-checking control logic bench | at most 0 |  | errors |  |  |  | not measured |
| outputs still unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| routing and DRC violations left by the stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| stretch: rms phase error at typical | at most 1.5 | 0.6194 | deg | tt | 0.6194 | 0.6194 | met on the schematic (stretch) |
| stretch: HD3 at the worst code | at most -60 | -74.498 | dBc | ff_hot | -82.561 | -74.498 | met on the schematic (stretch) |
| move of vcm when the input common mode is 20 mV above or below it, at code 8 | at most 5 | 1.4837 | mV | ss_hot | 0.53057 | 1.4837 | met on the schematic |
| vcm against vdd/3, at code 8 | at least -20, at most 20 | 0.17399 | mV | ss_cold | 0.034044 | 0.17399 | met on the schematic |
| phase margin of the vcm buffer's loop, opened at the gate of its feedback device, codes 0 and 8 | at least 45 | 48.955 | deg | ff_hot | 48.955 | 70.098 | met on the schematic |
| least drain-source margin above saturation of every conducting transistor of the amplifier and the bias, codes 0 and 8 | at least 50 | 117 | mV | ss_cold | 117 | 196.8 | met on the schematic |
| rms phase error of the picked trim code minus the least of it and its two neighbours, over all 32 codes | at most 0.15 | 0.4356 | deg | ff_cold | 0 | 0.4356 | missed on the schematic |

`signoff run signoff/bilrot_ota.toml` (kind analog, the drawn amplifier) ended SIGNOFF PASS, with
zero DRC errors in KLayout and Magic, an LVS match, and the planted layout fault caught by LVS. The
cell is 99.4 um by 221.1 um.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the extracted amplifier with its CMFB in its summing configuration, differential loop | at least 55 | 76.603 | deg | ss_cold | 76.603 | 82.227 | met |

`signoff run signoff/bilrot_crossed.toml` (kind models, the three crossed corners at which the first
circuit failed, doc/crossings.rst) ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least drain-source margin above saturation of every conducting transistor of the amplifier and the bias, codes 0 and 8 | at least 50 | 56.4 | mV | fs_1v62_85 | 56.4 | 192.6 | met on the schematic |
| move of vcm when the input common mode is 20 mV above or below it, at code 8 | at most 5 | 2.8497 | mV | fs_1v62_85 | 1.199 | 2.8497 | met on the schematic |
| phase margin of the vcm buffer's loop, codes 0 and 8 | at least 45 | 48.879 | deg | fs_1v98_85 | 48.879 | 62.762 | met on the schematic |
| phase margin of the extracted amplifier in its summing configuration, differential loop, codes 0, 8 and 4 | at least 55 | 82.364 | deg | fs_1v98_85 | 82.364 | 97.106 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 45 | 62.722 | deg | fs_1v98_85 | 62.722 | 68.573 | met on the schematic |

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
wall-clock time of every run of the bench (from each run's command and log files). Each ngspice run
uses one thread, but runs shared the cores, so these figures are upper bounds on the CPU time. The
whole of `.ci/run` took 46 minutes (42 in the clean-clone run of 10cdc04, before the network's
resistors became short units and before the warm start), against the aim of about 30.

| Bench | Runs | CPU minutes | Each run, minutes |
|---|---|---|---|
| phase | 5 corners and 40 ss_cold samples | 89.5 | 1.4 to 8.8 |
| hd3 | 5 corners | 64.7 | 11.6 to 15.2 |
| noise | 5 corners | 20.2 | 3.3 to 6.4 |
| startup | 5 corners | 17.5 | 3.4 to 3.7 |
| main | 5 corners | 17.3 | 2.9 to 4.8 |
| main_full | tt | 9.6 | 9.6 |
| offset | 40 ss_cold samples | 7.4 | 0.1 to 0.3 |
| stability | 5 corners | 2.8 | 0.2 to 1.0 |
| vcm | 5 corners | 2.5 | 0.4 to 0.6 |
| vcm_loop | 5 corners | 2.0 | 0.2 to 0.7 |
| headroom | 5 corners | 1.8 | 0.2 to 0.6 |
| cmfb | 5 corners | 1.1 | 0.1 to 0.3 |
| current | tt | 0.4 | 0.4 |

The sign-off of the whole rotator took 36 minutes of wall-clock time for its rows and 6.4 for its
planted fault. The drawn amplifier's DRC, LVS and extraction took under half a minute together, its
stability bench about one minute and its planted fault 11 s. The crossed configuration took under a
minute.

The extracted amplifier has 358 devices against 86 in its schematic. It made every bench slower,
most of all the phase bench with its mismatch samples, hd3, startup and noise. The ac and hd3 runs
now start warm (doc/failures.rst, "Operating points fell back to gmin and source stepping"): one
operating point is solved and its node voltages are set as nodesets, so the later operating points
of the run converge without gmin stepping, except at ff_cold, where the warm start is checked and
left out. The phase bench took 90 minutes, against 118 in the run of 10cdc04. The hd3 bench is
mostly its transients (about 10 minutes for the 32 codes at each corner), and the noise bench its 32
.noise analyses: the tt noise deck of this run took 2.1 minutes with its warm nodesets and 2.0
without them (both alone on the machine, timed by hand), so the warm start saved nothing there. In
that run the noise bench still used the warm start; it no longer does, with the same figures (noise
bench at tt and ff_cold, design runs). The planted faults rerun the phase bench at the five corners
and the drawn amplifier's LVS.
