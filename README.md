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
commit ea53e7b. In every bench of every configuration the amplifier bilrot_ota is the netlist that
Magic extracted from its layout (devices and wiring capacitance), and the quadrature network, the
DACs and the bias are schematics with junction areas and estimated wire loads between the blocks, in
ngspice with the sky130A models. signoff labels every row of a configuration of kind models "on the
schematic" whatever netlist a cell has. Each run's cells.spice holds the extracted amplifier (358
devices and 482 wiring capacitors). Worst is taken over the corners tt, ss_cold, ss_hot, ff_cold and
ff_hot, or over 40 mismatch samples at ss_cold.

The model row compares the Verilog-A model (model/bilrot.va), with its parameters fitted to the
blocks at tt, against the transistors with the extracted amplifier. The two logic rows run the RTL in
Icarus, the bench through ngspice's d_cosim around the model. The flow rows come from the stock
OpenROAD flow, which routes its own Yosys synthesis of the RTL (1_2_yosys.v of the flow), timed in
OpenSTA with the routed parasitics at the slow and fast Liberty corners, one at a time, with a 5 %
derate. The main-function benches run the logic as the Yosys netlist of kit cells in build/ctrl, not
the flow's netlist. LVS of the routed logic is not run, because the flow's LVS step fails as
installed. These rows sit at tt because no analog corner bears on them.

The last five rows are the project's own. The trim-loss row is not met, and is out of reach by
analysis after three recorded attempts (doc/failures.rst, "Trim loss at the hot and cold corners").
It stands in signoff/pending with its best figure, and it is the only item there.

`signoff run signoff/bilrot.toml` (kind models, the whole rotator) ended SIGNOFF OPEN, with only the
trim-loss row of signoff/pending failing and its four planted faults caught.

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
| difference between the rms phase error of the Verilog-A model and of the transistors | at most 0.5 | 0.0062 | deg | tt | 0.0062 | 0.0062 | met on the schematic |
| mismatches of the self-checking control logic bench | at most 0 | 0 | errors | tt | 0 | 0 | met |
| outputs still unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations left by the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 13.99 | ns | tt | 13.99 | 13.99 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.3185 | ns | tt | 0.3185 | 0.3185 | met |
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
doc/bilrot_ota_layout.png from it. `make model` compiles the Verilog-A model model/bilrot.va with
OpenVAF to build/model/bilrot.osdi. `make sweep` runs the model over the 16 trim codes and the 32
phase codes at the five corners and writes doc/trim_sweep.csv and doc/trim_sweep.png (a recorded run,
not part of CI). `make flow` runs the control logic through the OpenROAD flow into build/flow. The
test command builds everything from source, runs the unit tests and then the sign-off of every
configuration:

    make check

Open items that the sign-off still fails are listed, each with its reason, in signoff/pending. The
crossed-corner design runs (doc/crossings.rst) are not part of CI. They are repeated with
`signoff sim design/crossings.toml BENCH --samples 0`.

## Tools

Bilrot needs the `signoff` command, which judges every figure against the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items. The other tools are ngspice (with its d_cosim and Icarus interface), OpenVAF,
Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
and OpenSTA, GNU make, Python 3 with numpy, gdstk, pytest and matplotlib, and the sky130A PDK under
`$PDK_ROOT`.

## Bench CPU time

Times were measured in the same clean-clone run of `.ci/run` on an 8-core machine, as the sum of the
wall-clock time of every run of the bench (from each run's command and log files). Each ngspice run
uses one thread, but runs shared the cores, so these figures are upper bounds on the CPU time. The
whole of `.ci/run` took 48 minutes (46 in the clean-clone run of 0492975, with the same benches,
and 36 in that of d8c9f3d, before the model, logic and flow benches and their faults), against the
aim of about 30.

| Bench | Runs | CPU minutes | Each run, minutes |
|---|---|---|---|
| phase | 5 corners and 40 ss_cold samples | 84.8 | 1.3 to 8.0 |
| hd3 | 5 corners | 58.9 | 10.4 to 14.4 |
| main | 5 corners | 17.2 | 2.9 to 4.6 |
| startup | 5 corners | 16.9 | 3.2 to 4.0 |
| noise | 5 corners | 12.4 | 0.6 to 4.3 |
| main_full | tt | 9.4 | 9.4 |
| offset | 40 ss_cold samples | 6.8 | 0.1 to 0.3 |
| flow | one run | 3.0 | 3.0 |
| vcm | 5 corners | 2.7 | 0.4 to 0.7 |
| stability | 5 corners | 2.5 | 0.3 to 0.9 |
| vcm_loop | 5 corners | 2.2 | 0.2 to 0.7 |
| model | tt | 2.1 | 2.1 |
| headroom | 5 corners | 1.7 | 0.2 to 0.6 |
| cmfb | 5 corners | 0.9 | 0.1 to 0.3 |
| current | tt | 0.5 | 0.5 |
| logic | one run | 0.2 | 0.2 |

The sign-off of the whole rotator took 33 minutes of wall-clock time for its rows, which is about
the bench total of 223 CPU minutes spread over 8 cores, and 11.4 minutes for its four planted faults,
which run after the rows. The two circuit faults each rerun the phase bench at the five corners and
take nearly all of that time; the two logic faults rerun the logic bench. The drawn amplifier's DRC,
LVS and extraction took about half a minute together, its stability bench about one minute and its
planted fault 11 s. The crossed configuration took one minute.

The extracted amplifier has 358 devices against 86 in its schematic. It made every bench slower,
most of all the phase bench with its mismatch samples, hd3, startup and noise. The ac and hd3 runs
start warm (doc/failures.rst, "Operating points fell back to gmin and source stepping"): one
operating point is solved and its node voltages are set as nodesets, so the later operating points
of the run converge without gmin stepping, except at ff_cold, where the warm start is checked and
left out. The hd3 bench is mostly its transients (about 10 minutes for the 32 codes at each corner),
and the noise bench its 32 .noise analyses.
