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
                                            |    ^ vcm                                ^       (Rf to sum, 2 pF each)
                                  k1 = (q_sign, q_mag[3:0])                           | vcm, ib1, ib2, ibc
 iref (10 uA) --> bilrot_bias -- ibv --> bilrot_vcm (vdd/3 and buffer) --> vcm: pin, both DACs, bilrot_ota
                       +-- ib1, ib2, ibc --> bilrot_ota
 phase[4:0], load, clk, rst_n --> bilrot_ctrl (SystemVerilog, kit cells) --> k1, k2
```

Every analog block is drawn by its own short script (scripts/layout_quad.py, layout_dac.py,
layout_ota.py, layout_vcm.py and layout_bias.py, on the shared primitives of scripts/drawing.py),
each reading its devices from the block's schematic, and every bench of the whole rotator simulates
the five netlists that Magic extracts from the layouts, with the parallel fingers of each transistor
merged into one device (scripts/merge_fingers.py). The vcm divider and buffer are a block of
their own, bilrot_vcm, so that one of them serves both rotators of the four-antenna mode, in which
two rotators share one network (below). The datasheet is doc/datasheet.rst. The design review of the
plan is doc/design_review.rst, the runs at crossed corners are in doc/crossings.rst, and the failures
met while designing are in doc/failures.rst.

## Results

The tables are build/signoff/NAME/spec/table.md of the eight sign-off runs in the clean-clone run of
`.ci/run` on commit 5b8d6ef, row for row the same figures as the run on 7a64757, whose circuit it
keeps. In every bench of the whole rotator the quadrature network, both DACs,
the amplifier, the vcm block and the bias are the netlists that Magic extracted from their layouts
(devices and wiring capacitance, no wiring resistance) with the parallel fingers of each transistor
merged, and with estimated wire loads on the nets between the blocks, in ngspice with the sky130A
models. signoff matched each merged netlist against its schematic and against Magic's capacitance
before the run. The main-function rows are labelled "on the schematic" because their benches also
simulate the control logic as the kit's standard cells, which have no layout in the run. Worst is
taken over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot, or over 40 mismatch samples at
ss_cold. The supply current rows feed the full 10 uA into iref, and every other row 10 uA with
1 MOhm across the pin, the weakest reference that the datasheet allows.

The model rows compare the Verilog-A model (model/bilrot.va), with its parameters fitted to the
extracted blocks at tt, against the transistors. The two logic rows run the RTL in Icarus, the bench
through ngspice's d_cosim around the model. The flow rows come from the stock OpenROAD flow, which
routes its own Yosys synthesis of the RTL (1_2_yosys.v of the flow), timed in OpenSTA with the routed
parasitics at the slow and fast Liberty corners, one at a time, with a 5 % derate. The main-function
benches run the logic as the Yosys netlist of kit cells in build/ctrl, not the flow's netlist. LVS of
the routed logic is not run, because the flow's LVS step fails as installed. These rows sit at tt
because no analog corner bears on them. The rows after the stretch rows are the project's own.

`signoff run signoff/bilrot.toml` (kind models, the whole rotator) ended SIGNOFF PASS, with every
row met and its three planted faults caught (the DAC generator slip by model_rms_error, the two logic
faults by the logic rows).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rms phase error over all 32 codes at 2 MHz, from .ac, after trim | at most 2.5 | 0.7461 | deg | ss_hot | 0.5933 | 0.7461 | met |
| gain spread across the 32 codes, peak to peak, after trim | at most 1.2 | 0.6796 | dB | tt | 0.5269 | 0.6796 | met |
| rms phase error, mean plus 3 sigma of 40 mismatch samples, each trimmed | at most 3 | 1.0275 | deg | ss_cold, 3sigma of 40 samples | 0.29738 | 1.0275 | met |
| output-referred offset of the summing amplifier, untrimmed, mean and 3 sigma | no limit | -25.51 | mV | ss_cold, 3sigma of 40 samples | -25.51 | 28.827 | measured (stretch) |
| HD3 at 400 mVpp differential output, at the worst of the 32 codes, after trim | at most -50 | -69.574 | dBc | ff_hot | -77.333 | -69.574 | met |
| input-referred noise at 2 MHz from .noise, at the worst code, after trim | at most 50 | 42.93 | nV/rtHz | ss_hot | 31.03 | 42.93 | met |
| phase margin of the OTA in its summing configuration, differential loop | at least 55 | 73.16 | deg | ss_cold | 73.16 | 79.981 | met |
| phase margin of the common-mode feedback loop | at least 45 | 54.149 | deg | ss_cold | 54.149 | 61.72 | met |
| time from the end of the supply ramp until both outputs settle within 20 mV of their final common mode | at most 10 | 2.0412 | us | ss_hot | 1.695 | 2.0412 | met |
| supply current at 1.8 V, 27 C, typical, from a transient | at most 800 | 562.62 | uA | tt | 562.62 | 562.62 | met |
| transient of the whole circuit with its logic, eight codes 45 degrees apart, rms phase error after trim | at most 2.5 | 0.474 | deg | ss_hot | 0.0722 | 0.474 | met on the schematic |
| transient of the whole circuit with its logic through all 32 codes, rms phase error after trim | at most 2.5 | 0.6385 | deg | tt | 0.6385 | 0.6385 | met on the schematic |
| difference between the rms phase error of the Verilog-A model and of the transistors | at most 0.5 | 0.0065 | deg | tt | 0.0065 | 0.0065 | met |
| mismatches of the self-checking control logic bench | at most 0 | 0 | errors | tt | 0 | 0 | met |
| outputs still unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations left by the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 13.99 | ns | tt | 13.99 | 13.99 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.3185 | ns | tt | 0.3185 | 0.3185 | met |
| stretch: rms phase error at typical | at most 1.5 | 0.6454 | deg | tt | 0.6454 | 0.6454 | met (stretch) |
| stretch: HD3 at the worst code | at most -60 | -69.574 | dBc | ff_hot | -77.333 | -69.574 | met (stretch) |
| move of vcm when the input common mode is 20 mV above or below it, at code 8 | at most 5 | 1.0798 | mV | ss_hot | 0.57935 | 1.0798 | met |
| vcm against vdd/3, at code 8 | at least -20, at most 20 | 0.13327 | mV | ss_cold | -0.018063 | 0.13327 | met |
| phase margin of the vcm buffer's loop, opened at the gate of its feedback device, codes 0 and 8 | at least 55 | 95.198 | deg | ff_hot | 95.198 | 125.85 | met |
| least drain-source margin above saturation of every conducting transistor of the amplifier, the vcm block and the bias, codes 0 and 8 | at least 50 | 118.9 | mV | ss_cold | 118.9 | 186.3 | met |
| rms phase error of the picked trim code minus the least of it and its two neighbours, over all 32 codes | at most 0.15 | 0 | deg | tt | 0 | 0 | met |
| rms phase error of the Verilog-A model over all 32 codes at 2 MHz, after its own trim | at most 2.5 | 0.6519 | deg | tt | 0.6519 | 0.6519 | met |

Each drawn block is signed off alone by a configuration of kind analog: zero DRC errors in KLayout
and Magic, an LVS match in netgen, its own rows on the extracted block, and its planted faults.

`signoff run signoff/bilrot_quad.toml` ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest error of Q against I from 90 deg at 2 MHz over the 16 trim codes, extracted network | at most 1 | 0.217 | deg | ss_hot | 0.1596 | 0.217 | met |

`signoff run signoff/bilrot_dac.toml` ended SIGNOFF PASS, with both planted faults caught (the
generator slip by dac_rms_error at every corner, the group 3 leg width by the drawing script, which
refuses two unit widths). The second row is the DAC's own rms error beyond the weight table, mean plus
3 sigma of 40 mismatch samples at ss_cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rms phase error over the 32 codes of the extracted I and Q DACs into summing nodes held at vcm | at most 0.8 | 0.5884 | deg | tt | 0.5884 | 0.5884 | met |
| rms phase error of the extracted I and Q DACs beyond the weight table's own, over the 32 codes | at most 0.5 | 0.024967 | deg | ss_cold, 3sigma of 40 samples | -0.0031449 | 0.024967 | met |

`signoff run signoff/bilrot_vcm.toml` ended SIGNOFF PASS, with its planted fault caught (the zero
resistor cut to four units, which the schematic and the drawing both take, by vcm_loop_margin). Its
loop bench drives the parked legs of one and of two rotators as kit resistors into kit capacitors, so
the row covers the load of the four-antenna mode. vcm's error against vdd/3 is judged on the nominal
block at every corner and in each of 40 mismatch samples at ss_cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the buffer's loop with the parked legs of one and of two rotators at code 8, each I and Q node at its largest trimmed capacitance | at least 55 | 69.038 | deg | ff_hot | 69.038 | 105.49 | met |
| vcm less vdd/3 on a nominal die, with the parked legs of one rotator at code 8 | at least -20, at most 20 | 0.081194 | mV | ss_cold | 0.00064775 | 0.081194 | met |
| vcm less vdd/3 in every one of 40 mismatch samples, with the parked legs of one rotator at code 8 | at least -20, at most 20 | -14.956 | mV | ss_cold sample 4 | -14.956 | 10.161 | met |

`signoff run signoff/bilrot_bias.toml` ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest error of the seven output currents against the 10 uA reference, extracted mirror, each output at the voltage of the diode it feeds | at most 5 | 3.6144 | % | ss_cold | 0.24993 | 3.6144 | met |

`signoff run signoff/bilrot_ota.toml` (the locked configuration of the drawn amplifier) ended
SIGNOFF PASS, with its planted layout fault caught by LVS. Its deck holds the network, the DACs, the
vcm block and the bias as schematics around the extracted amplifier.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the extracted amplifier with its CMFB in its summing configuration, differential loop | at least 55 | 73.904 | deg | ss_cold | 73.904 | 80.374 | met |

`signoff run signoff/bilrot_crossed.toml` (kind models, the three crossed corners at which the first
circuit failed, doc/crossings.rst, on the five extracted blocks) ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least drain-source margin above saturation of every conducting transistor of the amplifier, the vcm block and the bias, codes 0 and 8 | at least 50 | 65.2 | mV | ff_1v62_85 | 65.2 | 188.9 | met |
| move of vcm when the input common mode is 20 mV above or below it, at code 8 | at most 5 | 2.3233 | mV | fs_1v62_85 | 1.1936 | 2.3233 | met |
| phase margin of the vcm buffer's loop, codes 0 and 8 | at least 55 | 93.665 | deg | fs_1v62_85 | 93.665 | 115.48 | met |
| phase margin of the extracted amplifier in its summing configuration, differential loop, codes 0, 8 and 4 | at least 55 | 80.778 | deg | fs_1v98_85 | 80.778 | 95.186 | met |
| phase margin of the common-mode feedback loop | at least 45 | 56.864 | deg | fs_1v98_85 | 56.864 | 65.302 | met |

### Four-antenna mode

Two rotators can share one quadrature network, so that one antenna path feeds two beams with their
own phase codes (the datasheet, "Four-antenna mode"). The top level is spice/bilrot_dual_core.spice
with the same five drawn cells, and bilrot_dual_ctrl holds the two code registers.

```
                       +--> bilrot_dac (I, a) --+
 in_p, in_n --> bilrot_quad                     +--> bilrot_ota (a) --> out_a_p, out_a_n
                       +--> bilrot_dac (Q, a) --+
                       +--> bilrot_dac (I, b) --+
                       +--> bilrot_dac (Q, b) --+--> bilrot_ota (b) --> out_b_p, out_b_n
 bilrot_vcm (one divider and buffer) --> vcm of both rotators
 iref --> bilrot_bias (ib1, ib2, ibc of each amplifier, ibv of the vcm block)
 phase_a[4:0], load_a, phase_b[4:0], load_b, clk, rst_n --> bilrot_dual_ctrl --> weights of a and b
```

`signoff run signoff/bilrot_dual.toml` (kind models, two rotators on one network, on the five
extracted blocks) ended SIGNOFF OPEN. The four-antenna mode does not meet the
specification's noise limit: each output reads 61.6 nV/rtHz at ss_hot against 50. That row is
printed as missed and stands in signoff/pending as out of reach, with a device-by-device breakdown
and three recorded attempts (doc/attempts/dual_noise_1.rst to dual_noise_3.rst, doc/failures.rst,
"Four-antenna noise above the specification's limit"). Every other row is met, and the planted fault
(rotator b's code register loading on load_a) is caught by logic_bench. The rows are the project's
own. Each output's rms error, spread and isolation take the worse of the other rotator held at code 0
and at code 8. To bring CI nearer its CPU budget, those rows and the start-up run at ss_hot and ff_hot,
and the loop margins at their worst corner, the corners at which the clean-clone runs of 0d8a419 and
c82a85d read each of them worst at all five corners (the datasheet, "Four-antenna mode", gives the
five-corner figures). The noise rows run at every corner. The two rotators are the same extracted cells with the
same estimated wire loads, so the rows of a and b read alike.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rms phase error of output a over its 32 codes at 2 MHz, from .ac, after trim, b held at code 0 and at code 8, the worse | at most 2.5 | 1.4673 | deg | ff_hot | 1.2313 | 1.4673 | met |
| rms phase error of output b over its 32 codes at 2 MHz, from .ac, after trim, a held at code 0 and at code 8, the worse | at most 2.5 | 1.4673 | deg | ff_hot | 1.2313 | 1.4673 | met |
| gain spread of output a across its 32 codes, peak to peak, after trim, b held at code 0 and at code 8, the worse | at most 1.2 | 0.8427 | dB | ff_hot | 0.7928 | 0.8427 | met |
| gain spread of output b across its 32 codes, peak to peak, after trim, a held at code 0 and at code 8, the worse | at most 1.2 | 0.8427 | dB | ff_hot | 0.7928 | 0.8427 | met |
| largest move of output a's phase, peak to peak, while b steps through its 32 codes, a held at code 0 and at code 8, the worse | at most 3 | 2.6301 | deg | ss_hot | 2.5987 | 2.6301 | met |
| largest move of output b's phase, peak to peak, while a steps through its 32 codes, b held at code 0 and at code 8, the worse | at most 3 | 2.6301 | deg | ss_hot | 2.5987 | 2.6301 | met |
| input-referred noise of output a at 2 MHz from .noise, at its worst code, b connected at code 0 | at most 50 | 61.623 | nV/rtHz | ss_hot | 45.586 | 61.623 | missed |
| input-referred noise of output b at 2 MHz from .noise, at its worst code, a connected at code 0 | at most 50 | 61.623 | nV/rtHz | ss_hot | 45.586 | 61.623 | missed |
| supply current of both rotators at 1.8 V, 27 C, typical, from a transient, the full 10 uA into iref | at most 1100 | 1055.5 | uA | tt | 1055.5 | 1055.5 | met |
| transient of both rotators with their logic, a through eight codes 45 degrees apart with b held at code 0, rms phase error of output a after trim | at most 2.5 | 0.281 | deg | tt | 0.281 | 0.281 | met on the schematic |
| transient of both rotators with their logic, b through eight codes 45 degrees apart with a held at code 0, rms phase error of output b after trim | at most 2.5 | 0.2811 | deg | tt | 0.2811 | 0.2811 | met on the schematic |
| phase margin of the vcm buffer's loop with both rotators at codes 0 and 8 | at least 55 | 85.729 | deg | ff_hot | 85.729 | 93.168 | met |
| phase margin of rotator a's differential loop, b's closed, both rotators at codes 0, 8 and 4 | at least 55 | 73.66 | deg | ss_cold | 73.66 | 75.099 | met |
| phase margin of rotator b's differential loop, a's closed, both rotators at codes 0, 8 and 4 | at least 55 | 73.66 | deg | ss_cold | 73.66 | 75.099 | met |
| phase margin of rotator a's common-mode loop, b's closed | at least 45 | 55.344 | deg | ss_cold | 55.344 | 55.344 | met |
| phase margin of rotator b's common-mode loop, a's closed | at least 45 | 55.343 | deg | ss_cold | 55.343 | 55.343 | met |
| time from the end of the supply ramp, or from the release of the outputs held at vdd and at vss, until all four outputs settle within 20 mV of their final common mode | at most 10 | 3.3312 | us | ff_hot | 3.1512 | 3.3312 | met |
| mismatches of the self-checking control logic bench | at most 0 | 0 | errors | tt | 0 | 0 | met |
| outputs still unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations left by the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 13.915 | ns | tt | 13.915 | 13.915 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.3311 | ns | tt | 0.3311 | 0.3311 | met |

## Running it

The main job runs the whole circuit with its control logic through all 32 codes at the typical
corner and prints the phase and gain of every code, the trim code and the rms error:

    make main

`make layout` writes the GDS of the five blocks under build/gds, and `make layout-plot` draws
doc/bilrot_*_layout.png from them. `make model` compiles the Verilog-A model model/bilrot.va with
OpenVAF to build/model/bilrot.osdi. `make sweep` runs the model over the 16 trim codes and the 32
phase codes at the five corners and writes doc/trim_sweep.csv and doc/trim_sweep.png (a recorded run,
not part of CI). `make flow` runs the control logic through the OpenROAD flow into build/flow. The
test command builds everything from source, runs the unit tests and then the sign-off of every
configuration:

    make check

`.ci/run` calls it as `make -k -j 2 --output-sync=target check`, which runs two configurations side
by side and every one of them even if another fails. Both commands first make a virtual environment
under build/venv (with the system's site packages) and install the Python packages that the scripts
import (pytest, matplotlib and gdstk) into it with pip, so they also run where the system Python
refuses pip installs. The Makefile puts that environment first on PATH, so every python3 that make
and the sign-off benches start is the environment's. Open items are listed, each with its reason, in signoff/pending. The crossed-corner
design runs (doc/crossings.rst) are not part of CI. They are repeated with
`signoff sim design/crossings.toml BENCH --samples 0`. The run of two rotators stepping at once
(datasheet, "Cross-talk") is repeated with `signoff sim design/steering.toml steering --samples 0`,
and the noise breakdown of the four-antenna mode with `signoff sim design/noise.toml breakdown
--corner ss_hot --samples 0`.

## Tools

Bilrot needs the `signoff` command, which judges every figure against the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items. The other tools are ngspice (with its d_cosim and Icarus interface), OpenVAF,
Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
and OpenSTA, GNU make, Python 3 with numpy, gdstk, pytest and matplotlib, and the sky130A PDK under
`$PDK_ROOT`.

## CPU time

The whole of `.ci/run` in the clean-clone run of 5b8d6ef used 9,326 s of user and 385 s of system
time, 161.8 CPU minutes, and took 35.5 minutes on 8 cores (`/usr/bin/time -v bash .ci/run` with HOME
unset, nothing else simulating on the machine). That is within the budget of 200 CPU minutes. Two
configurations ran side by side, each on three cores. On a machine of two cores, where the run keeps
two simulations going, it would take about half its CPU time, 81 minutes, within CI's 120.

The run before it, on 7a64757, used 205.7 CPU minutes with the same circuit and the same benches. The
benches of more than a minute took between 41 % less and 5 % more time in the later run (the four-antenna noise bench
18.7 minutes against 31.5, its main bench 10.6 against 10.1), so the machine and its load, not the
project, set that difference. One run cannot show that the budget holds on a slower machine, so
cpu_budget stays in signoff/pending with both figures.

The table gives where the time went in the run of 5b8d6ef: for each bench, the time from the first to
the last file of each of its run folders, summed over its corners or samples. With six simulations on
eight cores each run had a core to itself, so these sums stand close to CPU time. They add up to 147
minutes; the rest is the build, the unit tests, the extractions, DRC and LVS, and the faults.

| Configuration | Bench | Runs | Minutes, summed over its runs |
|---|---|---|---|
| bilrot | hd3 | 5 corners | 27.1 |
| bilrot | phase | 40 samples | 22.6 |
| bilrot_dual | noise | 5 corners | 18.7 |
| bilrot_dual | main | 1 corners | 10.6 |
| bilrot_dual | phase | 2 corners | 10.0 |
| bilrot | main | 5 corners | 9.5 |
| bilrot | phase | 5 corners | 6.7 |
| bilrot | main_full | 1 corners | 5.8 |
| bilrot | startup | 5 corners | 4.2 |
| bilrot | noise | 5 corners | 4.1 |
| bilrot_dual | flow | 1 corners | 2.9 |
| bilrot_dac | dac_alone | 40 samples | 2.9 |
| bilrot_dual | startup | 2 corners | 2.3 |
| bilrot | offset | 40 samples | 2.1 |
| bilrot_ota | stability | 5 corners | 2.0 |
| bilrot | flow | 1 corners | 1.9 |
| bilrot | stability | 5 corners | 1.4 |
| bilrot | vcm | 5 corners | 1.2 |
| bilrot_crossed | stability | 3 corners | 1.0 |
| bilrot_crossed | vcm | 3 corners | 1.0 |
| bilrot | headroom | 5 corners | 1.0 |
| bilrot | vcm_loop | 5 corners | 0.9 |
| bilrot_crossed | vcm_loop | 3 corners | 0.8 |
| bilrot_crossed | headroom | 3 corners | 0.7 |
| bilrot_vcm | vcm_error | 40 samples | 0.7 |
| bilrot_dual | vcm_loop | 1 corners | 0.6 |
| bilrot | cmfb | 5 corners | 0.6 |
| bilrot_dual | logic | 1 corners | 0.6 |
| bilrot_dac | dac_alone | 5 corners | 0.6 |
| bilrot | model | 1 corners | 0.5 |
| bilrot_dual | current | 1 corners | 0.5 |
| bilrot_crossed | cmfb | 3 corners | 0.4 |
| bilrot_dual | stability | 1 corners | 0.4 |

The four-antenna rows of R30 to R33 (the second held code, which doubles the four-antenna phase
bench, and the loops and start-up of two rotators) and the matching rows of R36 came in with these
levers, each with the figures of the benches it touched compared before and after (doc/failures.rst,
"CI above its CPU budget with the four-antenna rows"):

- Merged-finger netlists (scripts/merge_fingers.py, `make merge`): the extracted amplifier goes from
  258 transistors to 27, the two-rotator core from 1,264 to 754, and the four-antenna benches take
  about half their time with the same figures to 0.001 deg.
- KLU in the loop decks, which read the same margins in about a third of the time at the ff corners.
- The four-antenna start-up without the 10 us ramp, which the single rotator's deck covers.
- The four-antenna rms error, spread, isolation, loop and start-up rows, all the project's own, at the
  corners at which runs at all five read each worst. The first clean-clone run with the new rows
  (0d8a419), with every row at five corners and the loop decks on Sparse, used 252.6 CPU minutes in
  38.4 minutes, and the second (c82a85d), with the phase rows at two corners and the loop decks on
  KLU, 208.8 CPU minutes in 59.7 minutes on a quarter of the cores for each configuration.

The offset row now reads an operating point instead of a transient, which saved about a minute over
its 40 samples, not the six that the plan expected, because most of each run is the netlist's setup.

