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
their own, bilrot_vcm, so that one of them serves both rotators of the four-antenna mode, in which
two rotators share one network (below). The datasheet is doc/datasheet.rst. The design review of the
plan is doc/design_review.rst, the runs at crossed corners are in doc/crossings.rst, and the failures
met while designing are in doc/failures.rst.

## Results

The tables are build/signoff/NAME/spec/table.md of the eight sign-off runs in the clean-clone run of
`.ci/run` on commit 4095ea1. In every bench of the whole rotator the quadrature network, both DACs,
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
| rms phase error, mean plus 3 sigma of 40 mismatch samples, each trimmed | at most 3 | 0.87048 | deg | ss_cold, 3sigma of 40 samples | 0.3764 | 0.87048 | met |
| output-referred offset of the summing amplifier, untrimmed, mean and 3 sigma | no limit | -27.506 | mV | ss_cold, 3sigma of 40 samples | -27.506 | 26.794 | measured (stretch) |
| HD3 at 400 mVpp differential output, at the worst of the 32 codes, after trim | at most -50 | -74.507 | dBc | ff_hot | -82.508 | -74.507 | met |
| input-referred noise at 2 MHz from .noise, at the worst code, after trim | at most 50 | 42.895 | nV/rtHz | ss_hot | 31.012 | 42.895 | met |
| phase margin of the OTA in its summing configuration, differential loop | at least 55 | 76.066 | deg | ss_cold | 76.066 | 81.805 | met |
| phase margin of the common-mode feedback loop | at least 45 | 59.312 | deg | ss_cold | 59.312 | 66.355 | met |
| time from the end of the supply ramp until both outputs settle within 20 mV of their final common mode | at most 10 | 2.0512 | us | ss_hot | 1.705 | 2.0512 | met |
| supply current at 1.8 V, 27 C, typical, from a transient | at most 800 | 560.04 | uA | tt | 560.04 | 560.04 | met |
| transient of the whole circuit with its logic, eight codes 45 degrees apart, rms phase error after trim | at most 2.5 | 0.4985 | deg | ss_hot | 0.0793 | 0.4985 | met on the schematic |
| transient of the whole circuit with its logic through all 32 codes, rms phase error after trim | at most 2.5 | 0.6301 | deg | tt | 0.6301 | 0.6301 | met on the schematic |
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
| largest error of the seven output currents against the 10 uA reference, extracted mirror, each output at the voltage of the diode it feeds | at most 5 | 3.6144 | % | ss_cold | 0.24993 | 3.6144 | met |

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
| phase margin of the common-mode feedback loop | at least 45 | 61.635 | deg | fs_1v98_85 | 61.635 | 68.15 | met |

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

`signoff run signoff/bilrot_dual.toml` (kind models, two rotators on one network at the five corners
of the whole rotator, on the five extracted blocks) ended SIGNOFF PASS, with its planted fault caught
(rotator b's code register loading on load_a, by logic_bench). Its rows are the project's own. Each
output's rows hold the other rotator at code 0, and the trim is taken once from rotator a's codes 0
and 8 with b at code 0. The two rotators are the same extracted cells with the same estimated wire
loads, so the rows of a and b read alike. The isolation rows have the least margin, 2.86 deg against
3.0 at ss_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rms phase error of output a over its 32 codes at 2 MHz, from .ac, after trim, b held at code 0 | at most 2.5 | 0.9074 | deg | ff_cold | 0.659 | 0.9074 | met |
| rms phase error of output b over its 32 codes at 2 MHz, from .ac, after trim, a held at code 0 | at most 2.5 | 0.9074 | deg | ff_cold | 0.659 | 0.9074 | met |
| gain spread of output a across its 32 codes, peak to peak, after trim, b held at code 0 | at most 1.2 | 0.7854 | dB | ss_cold | 0.6088 | 0.7854 | met |
| gain spread of output b across its 32 codes, peak to peak, after trim, a held at code 0 | at most 1.2 | 0.7854 | dB | ss_cold | 0.6088 | 0.7854 | met |
| largest move of output a's phase, peak to peak, while b steps through its 32 codes, a at code 0 | at most 3 | 2.8624 | deg | ss_hot | 2.126 | 2.8624 | met |
| largest move of output b's phase, peak to peak, while a steps through its 32 codes, b at code 0 | at most 3 | 2.8624 | deg | ss_hot | 2.126 | 2.8624 | met |
| input-referred noise of output a at 2 MHz from .noise, at its worst code, b connected at code 0 | at most 65 | 61.559 | nV/rtHz | ss_hot | 45.551 | 61.559 | met |
| input-referred noise of output b at 2 MHz from .noise, at its worst code, a connected at code 0 | at most 65 | 61.559 | nV/rtHz | ss_hot | 45.551 | 61.559 | met |
| supply current of both rotators at 1.8 V, 27 C, typical, from a transient | at most 1100 | 1054.6 | uA | tt | 1054.6 | 1054.6 | met |
| transient of both rotators with their logic, a through eight codes 45 degrees apart with b held at code 0, rms phase error of output a after trim | at most 2.5 | 0.3637 | deg | tt | 0.3637 | 0.3637 | met on the schematic |
| transient of both rotators with their logic, b through eight codes 45 degrees apart with a held at code 0, rms phase error of output b after trim | at most 2.5 | 0.3637 | deg | tt | 0.3637 | 0.3637 | met on the schematic |
| phase margin of the vcm buffer's loop with both rotators at codes 0 and 8 | at least 55 | 85.11 | deg | ff_hot | 85.11 | 110.51 | met |
| mismatches of the self-checking control logic bench | at most 0 | 0 | errors | tt | 0 | 0 | met |
| outputs still unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| routing and DRC violations left by the stock OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 13.915 | ns | tt | 13.915 | 13.915 | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.3311 | ns | tt | 0.3311 | 0.3311 | met |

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
`signoff sim design/crossings.toml BENCH --samples 0`. The run of two rotators stepping at once
(datasheet, "Cross-talk") is repeated with `signoff sim design/steering.toml steering --samples 0`.

## Tools

Bilrot needs the `signoff` command, which judges every figure against the specification. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items. The other tools are ngspice (with its d_cosim and Icarus interface), OpenVAF,
Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
and OpenSTA, GNU make, Python 3 with numpy, gdstk, pytest and matplotlib, and the sky130A PDK under
`$PDK_ROOT`.

## CPU time

The whole of `.ci/run` in the clean-clone run of 4095ea1 used 11,252 s of user and 486 s of system
time, 195.6 CPU minutes, against the budget of 200, and took 41.9 minutes on 8 cores (`/usr/bin/time
-v bash .ci/run`, with no other simulation on the machine). It was not run pinned to two cores. At the
ratio of wall to CPU time measured on an earlier commit (81 minutes for 161 CPU minutes), it would take
about 98 minutes. The budget has 4.4 CPU minutes left.

The two-rotator configuration takes about 60 of those minutes: `signoff run signoff/bilrot_dual.toml
-j 8` alone, on the circuits and benches of 4095ea1, used 3,491 s of user and 117 s of system time.
The plan's estimate was 35. Its noise bench runs 64 .noise points a corner with the Sparse solver,
because ngspice refuses .noise with KLU, and its main function runs 16 segments, eight for each
rotator with the other held. The single rotator's benches got faster in the same change, because the
warm starts no longer set nodesets inside kit resistors (doc/failures.rst, "Nodesets that cost more
than they saved"). Without the second rotator the whole run would have taken about 136 CPU minutes
(195.6 less the 60 of the separate run), against 160.0 on 5c76b77.

Each bench was timed at tt as the user and system time of `signoff sim CONFIG BENCH --corner tt
--samples 0` (`python3 scripts/bench_cpu.py CONFIG --corner tt --jobs 4`, on 4095ea1, the two
configurations at once, so eight runs shared the machine). Every such run first extracts the five
blocks, which takes about 63 CPU s alone (`signoff extract signoff/bilrot.toml`); a sign-off run
extracts them once. A mismatch sample of the phase bench took 54 CPU s (`--samples 2` at ss_cold
against `--samples 0`).

| Bench | Runs in the sign-off | CPU s of one run at tt, with the extraction |
|---|---|---|
| phase | 5 corners and 40 samples at ss_cold (54 s a sample) | 179 |
| hd3 | 5 corners | 493 |
| main_full | tt | 502 |
| noise | 5 corners | 120 |
| main | 5 corners | 199 |
| model | tt | 120 |
| flow | one run, no extraction | 121 |
| startup | 5 corners | 108 |
| stability | 5 corners | 81 |
| current | tt | 74 |
| headroom | 5 corners | 75 |
| cmfb | 5 corners | 65 |
| offset | 40 samples at ss_cold | 75 |
| vcm_loop | 5 corners | 70 |
| vcm | 5 corners | 78 |
| logic | one run, no extraction | 8 |
| two rotators: main | tt | 690 |
| two rotators: noise | 5 corners | 379 |
| two rotators: phase | 5 corners | 317 |
| two rotators: flow | one run, no extraction | 145 |
| two rotators: current | tt | 97 |
| two rotators: vcm_loop | 5 corners | 95 |
| two rotators: logic | one run, no extraction | 22 |

The block configurations (network, DACs, bias, vcm block and amplifier) each take a few CPU minutes
with their DRC, LVS, extraction, five corners and planted faults. The vcm block's own bench runs in
about a second a corner.

The benches got faster in four ways, without losing a row, a corner or a sample. The warm starts set
no nodeset inside kit resistors, which halved the time of an operating point on two rotators. Every operating
point of the phase runs converges directly (doc/failures.rst, "Operating points fell back to gmin
and source stepping"): the phase bench at ff_cold went from 97 operating points with gmin stepping and
331 CPU s to none and 99 s, on the schematic network and DACs. The start-up transients end 12 us after
each start at a 10 ns step. Each planted fault reruns its shortest row: the DAC generator fault the
model bench at tt, the drawn DAC's and the vcm block's faults their block's own row, which runs in
seconds, and the second rotator's logic fault the logic bench. A coarse time step for the hd3 ranking
was tried and dropped, because it ranked the codes unlike the fine step.
