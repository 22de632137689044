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
the five netlists that Magic extracts from the layouts. The vcm divider and buffer are a block of
their own, bilrot_vcm, so that one of them can serve two rotators on one network. The datasheet is doc/datasheet.rst. The design review of the
plan is doc/design_review.rst, the runs at crossed corners are in doc/crossings.rst, and the failures
met while designing are in doc/failures.rst.

## Results

The tables are build/signoff/NAME/spec/table.md of the seven sign-off runs in the clean-clone run of
`.ci/run` on commit 5c76b77. In every bench of the whole rotator the quadrature network, both DACs,
the amplifier, the vcm block and the bias are the netlists that Magic extracted from their layouts
(devices and wiring capacitance, no wiring resistance), with estimated wire loads on the nets between
the blocks, in ngspice with the sky130A models. The main-function rows are labelled "on the
schematic" because their benches also simulate the control logic as the kit's standard cells, which
have no layout in the run. Worst is taken over the corners tt, ss_cold, ss_hot, ff_cold and ff_hot,
or over 40 mismatch samples at ss_cold.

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
| rms phase error over all 32 codes at 2 MHz, from .ac, after trim | at most 2.5 | 0.7606 | deg | ss_hot | 0.5929 | 0.7606 | met |
| gain spread across the 32 codes, peak to peak, after trim | at most 1.2 | 0.6856 | dB | tt | 0.5222 | 0.6856 | met |
| rms phase error, mean plus 3 sigma of 40 mismatch samples, each trimmed | at most 3 | 0.9058 | deg | ss_cold, 3sigma of 40 samples | 0.35453 | 0.9058 | met |
| output-referred offset of the summing amplifier, untrimmed, mean and 3 sigma | no limit | -31.006 | mV | ss_cold, 3sigma of 40 samples | -31.006 | 26.988 | measured (stretch) |
| HD3 at 400 mVpp differential output, at the worst of the 32 codes, after trim | at most -50 | -74.507 | dBc | ff_hot | -82.508 | -74.507 | met |
| input-referred noise at 2 MHz from .noise, at the worst code, after trim | at most 50 | 42.895 | nV/rtHz | ss_hot | 31.012 | 42.895 | met |
| phase margin of the OTA in its summing configuration, differential loop | at least 55 | 76.066 | deg | ss_cold | 76.066 | 81.805 | met |
| phase margin of the common-mode feedback loop | at least 45 | 59.313 | deg | ss_cold | 59.313 | 66.358 | met |
| time from the end of the supply ramp until both outputs settle within 20 mV of their final common mode | at most 10 | 2.0512 | us | ss_hot | 1.705 | 2.0512 | met |
| supply current at 1.8 V, 27 C, typical, from a transient | at most 800 | 560.04 | uA | tt | 560.04 | 560.04 | met |
| transient of the whole circuit with its logic, eight codes 45 degrees apart, rms phase error after trim | at most 2.5 | 0.6964 | deg | ss_hot | 0.1893 | 0.6964 | met on the schematic |
| transient of the whole circuit with its logic through all 32 codes, rms phase error after trim | at most 2.5 | 0.6231 | deg | tt | 0.6231 | 0.6231 | met on the schematic |
| difference between the rms phase error of the Verilog-A model and of the transistors | at most 0.5 | 0.0063 | deg | tt | 0.0063 | 0.0063 | met |
| mismatches of the self-checking control logic bench | at most 0 | 0 | errors | tt | 0 | 0 | met |
| outputs still unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations left by the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 13.99 | ns | tt | 13.99 | 13.99 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.3185 | ns | tt | 0.3185 | 0.3185 | met |
| stretch: rms phase error at typical | at most 1.5 | 0.6366 | deg | tt | 0.6366 | 0.6366 | met (stretch) |
| stretch: HD3 at the worst code | at most -60 | -74.507 | dBc | ff_hot | -82.508 | -74.507 | met (stretch) |
| move of vcm when the input common mode is 20 mV above or below it, at code 8 | at most 5 | 1.0973 | mV | ss_hot | 0.57496 | 1.0973 | met |
| vcm against vdd/3, at code 8 | at least -20, at most 20 | 0.17331 | mV | ss_cold | 0.033997 | 0.17331 | met |
| phase margin of the vcm buffer's loop, opened at the gate of its feedback device, codes 0 and 8 | at least 55 | 94.853 | deg | ff_hot | 94.853 | 125.52 | met |
| least drain-source margin above saturation of every conducting transistor of the amplifier, the vcm block and the bias, codes 0 and 8 | at least 50 | 117 | mV | ss_cold | 117 | 196.8 | met |
| rms phase error of the picked trim code minus the least of it and its two neighbours, over all 32 codes | at most 0.15 | 0 | deg | tt | 0 | 0 | met |
| rms phase error of the Verilog-A model over all 32 codes at 2 MHz, after its own trim | at most 2.5 | 0.6429 | deg | tt | 0.6429 | 0.6429 | met |

Each drawn block is signed off alone by a configuration of kind analog: zero DRC errors in KLayout
and Magic, an LVS match in netgen, its own row on the extracted block at the five corners, and its
planted faults.

`signoff run signoff/bilrot_quad.toml` ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest error of Q against I from 90 deg at 2 MHz over the 16 trim codes, extracted network | at most 1 | 0.217 | deg | ss_hot | 0.1596 | 0.217 | met |

`signoff run signoff/bilrot_dac.toml` ended SIGNOFF PASS, with both planted faults caught (the generator slip by dac_rms_error
at every corner, the group 3 leg width by the drawing script, which refuses two unit widths).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rms phase error over the 32 codes of the extracted I and Q DACs into summing nodes held at vcm | at most 0.8 | 0.5884 | deg | tt | 0.5884 | 0.5884 | met |

`signoff run signoff/bilrot_vcm.toml` ended SIGNOFF PASS, with its planted fault caught (the zero
resistor cut to four units, which the schematic and the drawing both take, by vcm_loop_margin, 49.0
deg at ff_hot). Its bench drives the parked legs of one and of two rotators as kit resistors into
kit capacitors, so the row covers the load of the four-antenna mode.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the buffer's loop with the parked legs of one and of two rotators at code 8, each I and Q node at its largest trimmed capacitance | at least 55 | 69.038 | deg | ff_hot | 69.038 | 105.49 | met |

`signoff run signoff/bilrot_bias.toml` ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest error of the four output currents against the 10 uA reference, extracted mirror, each output at the voltage of the diode it feeds | at most 5 | 3.6144 | % | ss_cold | 0.24993 | 3.6144 | met |

`signoff run signoff/bilrot_ota.toml` (the locked configuration of the drawn amplifier) ended
SIGNOFF PASS, with its planted layout fault caught by LVS. Its deck holds the network, the DACs, the
vcm block and the bias as schematics around the extracted amplifier.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the extracted amplifier with its CMFB in its summing configuration, differential loop | at least 55 | 76.719 | deg | ss_cold | 76.719 | 82.328 | met |

`signoff run signoff/bilrot_crossed.toml` (kind models, the three crossed corners at which the first
circuit failed, doc/crossings.rst, on the five extracted blocks) ended SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least drain-source margin above saturation of every conducting transistor of the amplifier, the vcm block and the bias, codes 0 and 8 | at least 50 | 56.4 | mV | fs_1v62_85 | 56.4 | 192.6 | met |
| move of vcm when the input common mode is 20 mV above or below it, at code 8 | at most 5 | 2.3649 | mV | fs_1v62_85 | 1.2209 | 2.3649 | met |
| phase margin of the vcm buffer's loop, codes 0 and 8 | at least 55 | 91.61 | deg | fs_1v62_85 | 91.61 | 115.22 | met |
| phase margin of the extracted amplifier in its summing configuration, differential loop, codes 0, 8 and 4 | at least 55 | 81.979 | deg | fs_1v98_85 | 81.979 | 96.739 | met |
| phase margin of the common-mode feedback loop | at least 45 | 61.638 | deg | fs_1v98_85 | 61.638 | 68.153 | met |

## Running it

The main job runs the whole circuit with its control logic through all 32 codes at the typical
corner and prints the phase of every code:

    make main

`make layout` writes the GDS of the five blocks under build/gds, and `make layout-plot` draws
doc/bilrot_*_layout.png from them. `make model` compiles the Verilog-A model model/bilrot.va with
OpenVAF to build/model/bilrot.osdi. `make sweep` runs the model over the 16 trim codes and the 32
phase codes at the five corners and writes doc/trim_sweep.csv and doc/trim_sweep.png (a recorded run,
not part of CI). `make flow` runs the control logic through the OpenROAD flow into build/flow. The
test command builds everything from source, runs the unit tests and then the sign-off of every
configuration:

    make check

Both commands first install the Python packages that the scripts import (pytest, matplotlib and
gdstk) with pip. Open items are listed, each with its reason, in signoff/pending. The crossed-corner
design runs (doc/crossings.rst) are not part of CI. They are repeated with
`signoff sim design/crossings.toml BENCH --samples 0`.

## Tools

Bilrot needs the `signoff` command, which judges every figure against the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items. The other tools are ngspice (with its d_cosim and Icarus interface), OpenVAF,
Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
and OpenSTA, GNU make, Python 3 with numpy, gdstk, pytest and matplotlib, and the sky130A PDK under
`$PDK_ROOT`.

## CPU time

The whole of `.ci/run` in the clean-clone run of 5c76b77 used 9,239 s of user and 363 s of system
time, 160.0 CPU minutes, against the budget of 200, and took 28.9 minutes on 8 cores (`/usr/bin/time
-v bash .ci/run`, with nothing else on the machine). It was not run pinned to two cores. At the ratio
of wall to CPU time measured there on an earlier commit (81 minutes for 161 CPU minutes), it would take
about 80 minutes.

Each bench was timed alone at tt as the user and system time of `signoff sim signoff/bilrot.toml
BENCH --corner tt --samples 0` (`python3 scripts/bench_cpu.py --corner tt --jobs 4`, on f9b2f56, whose
circuits and benches are those of 5c76b77 but for the loop lines' reading of the crossover phase).
Every such run first extracts the five blocks, which takes about 63 CPU s alone (`signoff extract
signoff/bilrot.toml`); a sign-off run extracts them once. A mismatch sample of the phase bench took
80 CPU s (`--samples 2` at ss_cold against `--samples 0`).

| Bench | Runs in the sign-off | CPU s of one run at tt, with the extraction |
|---|---|---|
| phase | 5 corners and 40 samples at ss_cold (80 s a sample) | 239 |
| hd3 | 5 corners | 487 |
| main_full | tt | 474 |
| noise | 5 corners | 167 |
| main | 5 corners | 187 |
| model | tt | 128 |
| flow | one run, no extraction | 114 |
| startup | 5 corners | 92 |
| stability | 5 corners | 77 |
| current | tt | 75 |
| headroom | 5 corners | 71 |
| cmfb | 5 corners | 65 |
| offset | 40 samples at ss_cold | 60 |
| vcm_loop | 5 corners | 55 |
| vcm | 5 corners | 55 |
| logic | one run, no extraction | 6 |

The block configurations (network, DACs, bias, vcm block and amplifier) each take a few CPU minutes
with their DRC, LVS, extraction, five corners and planted faults. The vcm block's own bench runs in
about a second a corner.

The benches got faster in three ways, without losing a row, a corner or a sample. Every operating
point of the phase runs converges directly (doc/failures.rst, "Operating points fell back to gmin
and source stepping"): the phase bench at ff_cold went from 97 operating points with gmin stepping and
331 CPU s to none and 99 s, on the schematic network and DACs. The start-up transients end 12 us after
each start at a 10 ns step. Each planted fault reruns its shortest row: the DAC generator fault the
model bench at tt, the drawn DAC's and the vcm block's faults their block's own row, which runs in
seconds. A coarse time step for the hd3 ranking was tried and dropped, because it ranked the codes
unlike the fine step. The timings above are lower than those recorded on da824d3 (for example hd3
487 against 612 CPU s), which were taken while a whole CI run shared the machine.
