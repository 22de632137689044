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

RESULTS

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

Times were measured in one whole `signoff run signoff/bilrot.toml` on an 8-core machine, as the
sum of the wall-clock time of every run of the bench. Each ngspice run uses one thread, but runs
shared the cores, so these figures are upper bounds on the CPU time. The whole run took 29 minutes
and 163 CPU minutes.

| Bench | Runs | CPU minutes | Each run, minutes |
|---|---|---|---|
| phase | 5 corners and 40 ss_cold samples | 81.5 | 0.5 to 4.6 |
| hd3 | 5 corners | 39.2 | 6.2 to 10.2 |
| main | 5 corners | 14.9 | 2.4 to 4.1 |
| noise | 5 corners | 9.1 | 0.3 to 4.1 |
| main_full | tt | 8.3 | 8.3 |
| startup | 5 corners | 8.0 | 1.2 to 2.0 |
| offset | 40 ss_cold samples | 4.3 | 0.1 to 0.2 |
| stability | 5 corners | 1.0 | 0.1 to 0.4 |
| vcm | 5 corners | about 1.5 | about 0.3 |
| cmfb | 5 corners | 0.4 | under 0.25 |
| current | tt | 0.2 | 0.2 |
| planted fault (phase bench) | 5 corners | about 5 | 0.5 to 1.5 |

The ff_cold runs and some ss_cold samples are the slow ones, because their operating points need
gmin stepping (doc/failures.rst).
