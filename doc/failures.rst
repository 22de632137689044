Design failures
===============

Each entry is a failure met while designing, with its cause and the fix or the reason it stands.

Weight table spread above its budget
------------------------------------

The weight table search gives 0.588 deg rms and 0.458 dB peak to peak for the table alone
(``python3 scripts/gen_weights.py``), against a table budget of 0.6 deg and 0.45 dB.

Cause: codes 0 and 8 must be (15, 0) and (0, 15), because the trim measures exactly these two codes
at full scale. With those fixed, every table within 0.45 dB has at least 0.98 deg rms (test_budget_pair_unreachable
in tests/test_weights.py). An exhaustive search of symmetric tables without that constraint, run once
and not kept, finds only one table inside both budgets, at an amplitude of 11 (0.588 deg, 0.428 dB).

Fix: none. The amplitude-11 table leaves a quarter of each DAC unused and lowers the signal by
2.7 dB against the same noise, which the input noise row cannot afford. The full-scale table is kept,
its 0.008 dB excess is carried in the gain spread budget, and the budget test stays in
tests/test_weights.py as a listed miss.

Trim refused every die
----------------------

The first phase bench at tt stopped in the trim procedure: the phase of H(0) was -53.5 deg where the
ratio predicted -28.0 deg.

Cause: the expected phase held only the loaded lowpass term, -atan(r/2). The 500 Ohm source sides
against the network's input impedance add -14 deg, and the closed-loop lag of the amplifier at
2 MHz adds -11.5 deg.

Fix: the trim benches pass -25.5 deg, taken from the phase bench at tt, as the phase of the rest of
the path. The source term stays within 0.3 deg of -14 deg for dice whose R and C move together, so
every corner trims (phase bench, all five corners and 40 ss_cold samples).

Operating points fell back to gmin and source stepping
------------------------------------------------------

Every operating point of the whole circuit took about 2.4 s (six ``op`` commands on the trim deck of
the phase bench at tt, schematic, timed by hand), because direct Newton iteration failed
from a zero start and ngspice went on to gmin and then source stepping. The 32-code sweeps took
minutes.

Cause: the amplifier alone does not converge from zero, with its differential, common-mode and vcm
buffer loops all open at the start.

Fix: every bench except start-up sets a nodeset of vdd/3 on vcm and both outputs, and direct
iteration then converges in about 0.1 s at tt (the same timed deck). At ff_cold and on some ss_cold
mismatch samples gmin stepping was still needed. The start-up bench has no nodeset of its own, so
that it still starts from the state a supply ramp gives.

Extracted core fell back to a transient operating point
-------------------------------------------------------

With the extracted amplifier, the headroom bench at ff_cold stopped: dynamic gmin, true gmin and
source stepping all failed, and ngspice took the transient fallback that the benches refuse. At
ss_cold every one of the 97 operating points of a phase run needed true gmin stepping, and one
corner took 12 minutes (phase bench, ss_cold, extracted amplifier).

Cause: not the amplifier's inner nodes. Nodesets on all 22 of them, at the values of the solved
operating point, changed nothing (attempt 1, a deck cut from the ff_cold headroom run). Nodesets on
groups of nodes, again at solved values, showed that the summing nodes, the bias lines and the I and Q
nodes are what direct iteration cannot find (attempt 2, the same deck and the ss_cold phase deck).
A shunt of 1e12 Ohm on every node let source stepping finish but saved no time (attempt 3).
``noopiter`` halved the time at ff_cold but made ss_cold seven times slower (attempt 4). A guess at
the bias lines that follows temperature let one slow ss_cold sample converge directly, but not four
others, and was taken back (attempt 5, decks cut from the phase runs of those samples).

Fix: bilrot_core sets nodesets on the summing nodes, the amplifier inputs, the outputs, vcm, the
loop-break pins and the three bias lines, and bilrot_core_frame on the I and Q nodes. Every operating
point at the ss_cold corner then converges directly (four ``op`` commands in 5 s against 35 s), and
those at ff_cold need one dynamic gmin stepping, which completes. KLU as the solver halves the time of
each remaining stepping in the phase, hd3 and main benches and the short transient decks. The noise
bench keeps Sparse because KLU breaks .noise, and so do the headroom, stability, cmfb and vcm loop
benches, because with KLU their operating points at ff_cold fell back to a transient (the first whole
sign-off run with KLU, extracted amplifier). About
half of the ss_cold mismatch samples still need gmin stepping at most codes, which makes them five to
ten times slower than the others, and is the largest part of the sign-off time. The start-up bench
starts from a supply of 0 V, where these nodesets do not change the solution.

The logs of the next clean-clone run (on 6100725) showed that dynamic gmin stepping still started at
every operating point of the phase bench at tt, ss_hot, ff_cold and ff_hot, and at every one of
about half the ss_cold samples, where most also needed true gmin stepping. It completed everywhere,
so no figure was wrong, but each operating point took 2.6 s at tt and the slow samples 4 to 5
minutes for 33 of them.

Cause: the core's nodesets place only a few nodes. Direct iteration from those nodesets does not
find the many inner nodes of the extracted amplifier, the DAC legs and the network together.

Fix (attempt 6, kept): a warm start (``sim.warm_start``). Each ac and hd3 run first solves one
operating point at its first state, by gmin stepping where it must, writes every node voltage with
``wrnodev``, and the run then sets a nodeset on every inner node of the core that lies more than
50 mV inside the rails. The logic and switch nodes near the rails are left out, because their level
flips from code to code. Every later operating point of the run then converges directly: no gmin
stepping in the phase deck at tt (96 operating points) or in that of ss_cold sample 1 (33), against
every one before. The ac results agree with those of the runs without the warm start to within 7e-6
(relative), and one sample stays the same die, because a nodeset draws no random number. The ss_cold
sample 1 phase deck took 15 s for the warm start and 72 s for the sweep against 285 s (decks cut from
the clean-clone run, with the sign-off's ngspice start-up file, timed by hand).

The clean-clone run of 10f4a12, the first with the warm start, failed: at ff_cold the operating points
still needed gmin stepping from the nodesets, and the stepping became far slower. The phase run at
ff_cold took 26.9 minutes and hd3 27.8 (5.8 and 9.8 before), and the noise run, on Sparse, passed its
20-minute limit, so the input-noise row had no figure at ff_cold. At every other corner and sample the
warm start worked as above: the phase bench over all 45 runs took 103 minutes with ff_cold, against
118.

Fix (attempt 7, kept): the warm start checks itself. A second run solves the first state from the
nodesets; where that still needs gmin or source stepping, the bench runs without them, as before.
At ff_cold the check costs 45 s on Sparse and the noise run took 4.6 minutes (noise bench at
ff_cold, design run).

The noise bench then dropped the warm start again (commit after 4fce074). Its time is its 32 .noise
analyses: the tt noise deck of the clean-clone run of 4fce074 took 2.1 minutes with its warm
nodesets and 2.0 without them (both alone on the machine, timed by hand), so the warm start's two
extra runs bought nothing there. Without it the noise bench gives the same figures, 36.909 nV/rtHz
at tt and 32.985 at ff_cold (noise bench, one design run a corner).

Why ff_cold still steps: the warm start leaves out every node within 50 mV of a rail, and at
ff_cold the DAC's decode nodes among them are what Newton cannot find from zero. The ff_cold check
deck of the phase bench (clean-clone run of 0492975, rerun by hand) still stepped with its 427
nodesets written at full precision instead of six digits, and with itl1 raised to 300 and to 1000.
With nodesets on the DAC decode nodes as well it converged directly; with nodesets on the rail
nodes of the network or of the amplifier instead, it still stepped. The decode nodes change with the
phase code, so nodesets on them would start every other code on the wrong rail. Hand-cut decks of
the ff_cold check showed that they do: with code 0's decode levels, codes 8, 16 and 24 stepped, and
so did codes 1 and 2, where only two Q bits differ. Nodesets at vdd/2, or on sign_b or off_k alone,
did not help either. ngspice re-reads a nodeset only on reset, and the kit's BSIM4 instances take no
initial conditions that alter could move.

Fix (attempt 8, kept): the warm start now sets a nodeset on every node except those that a bench
source holds and those that the code sets (the DACs' decode outputs and NOR inner nodes, the
network's inverted trim bits and highpass switch nodes). Where its check still steps (ff_cold), a
second check adds the DAC decode nodesets as expressions of the code's bits, and the run steps
through the codes with alterparam and reset, at about 3.4 CPU s a reset. Every operating point of
the phase runs then converged directly at the five corners (design runs on the
schematic network and DACs with the extracted amplifier, CPU user plus system):

======== ============================== ==============================
Corner   Phase bench before             after
======== ============================== ==============================
tt       0 points stepped, 172 s        0 points stepped, 142 s
ss_cold  0 points stepped, 200 s        0 points stepped, 150 s
ss_hot   9 points stepped, 184 s        0 points stepped, 111 s
ff_cold  97 points stepped, 331 s       0 points stepped, 99 s
ff_hot   6 points stepped, 181 s        0 points stepped, 86 s
======== ============================== ==============================

Only the solve from nothing of each warm start, and at ff_cold the first check, still step. The first
10 ss_cold mismatch samples stepped in none of their phase runs before or after, and took 504 and
444 CPU s. hd3 and noise were run at ff_cold and tt only. At ff_cold hd3 went from 64 stepped
points and 573 s to none and 373 s, and noise from 32 and 177 s to none and 113 s. At tt noise went
from 32 stepped points and 87 s to none and 127 s, and hd3 stepped at none before or after. Every printed figure stayed the same but for a last digit in two places
(trim_loss_deg at ff_hot 0.1391 to 0.1392, one sample's gain spread 0.6506 to 0.6505), within the
solver's tolerance.

Coarse time step did not rank the hd3 codes
-------------------------------------------

To save CPU, the hd3 bench was tried with every code at a coarse step (4.5 ns, just under the
largest that the hd3 measure accepts) and only the four worst of that ranking at the 2 ns step. The
coarse step put codes 0, 1, 16 and 17 first at tt and ff_cold, where the fine step has codes 14, 15,
30 and 31 worst, so the figure came out 0.05 dB (tt) and 0.09 dB (ff_cold) better than the worst of
all 32 codes at the fine step (design runs with the four extracted blocks, against the fine values of
the same sources). At ss_cold, ss_hot and ff_hot the fine step's worst code was among the coarse four.

Cause: the hd3 of the 32 codes lies within 0.5 to 0.7 dB at each corner, and the coarse step moves
each code by a few hundredths of a dB, which is enough to reorder the worst ones.

Fix: none. The bench keeps every code at the fine step.

One measured period for hd3
---------------------------

The hd3 bench was also tried with one measured period instead of two after the 1 us settling. At
ss_cold the worst code read -75.02 dBc against -74.86 with two periods, at ff_hot -74.55 against
-74.50, and a corner took about as much CPU as before (design runs with the four extracted blocks).

Cause: not found. The run time is not in proportion to the transient's length.

Fix: none. The bench keeps two periods.

Nodesets on source-held nodes aborted a KLU run
-----------------------------------------------

A nodeset on a node that only voltage sources touch (the bench's cmbuf and cmref) made KLU stop with
"KLU mode cannot create a new element", while the control block went on echoing, so that a deck
could look converged.

Cause: such a node has no diagonal element for the nodeset's conductance.

Fix: the warm start sets no nodeset on a terminal of any voltage source or VCVS of the bench, and a
bench treats any ngspice error as a failed run.

Warm start on the headroom bench
--------------------------------

A warm start on the headroom bench made its ff_cold run slower (27.5 to 47.1 CPU s) with the same
count of stepped operating points, so the headroom bench goes without it.

vcm bench fell back to a transient at ff_cold
---------------------------------------------

In the clean-clone run of 6100725, the first with the network's resistors as short units, the vcm
bench's operating point at ff_cold failed dynamic gmin, true gmin and source stepping with KLU, and
ngspice took the transient fallback; the sign-off noted it. The figures it gave (vcm_shift 0.53 mV)
were those of a proper operating point.

Cause: the larger network changed the path of KLU's stepping at ff_cold; the bench's nodesets are
those of the core only.

Fix: the vcm bench uses Sparse, as the noise, headroom and loop benches already do. Its operating
point at ff_cold then converges by dynamic gmin stepping, to the same figures (vcm_shift 0.5306 mV,
vcm_error 0.059 mV), and no corner of signoff/bilrot.toml or signoff/bilrot_crossed.toml falls back
(the vcm bench run one corner at a time).

Amplifier headroom at crossed corners
-------------------------------------

At fs, 1.62 V, 85 C the cmfb pair sat 112 mV inside triode, and the vcm buffer and the input pair
were short of saturation as well. vcm then followed the driver's common mode (vcm_shift 19.8 mV
against 5). At fs, 1.98 V, 85 C and ff, 1.62 V, 85 C the cmfb pair was 10 to 28 mV short (headroom
and vcm benches, design runs at the crossings, schematic, doc/crossings.rst).

Cause: the kit's fs corner lowers the PMOS lvt threshold by about 155 mV while it raises the NMOS
threshold. The lvt pairs' sources fall, while their drains sit at NMOS gate-source voltages that
rise.

Fix, in five steps, each checked with the headroom bench at all 30 crossings:

- Cmfb diodes and steered loads three times wider (12 um and 12.75 um at L 4), which lowers cmd by
  about 0.1 V. The cmfb pair cleared, and the input pair became the worst at 38 mV.
- Buffer mirror and output device changed to nfet_01v8_lvt. The buffer pair still lacked 50 mV.
- Second stage doubled to 60 um. The input pair cleared, but the fixed loads at sf, 1.98 V, 85 C with
  high resistors fell to 18 mV, because s1p moved down with the second stage's Vgs.
- Fixed loads 50 % wider (33 units, Vdsat 0.14 V) and the second stage at 42 um, so that s1p sits
  between both limits. The least margin was then 46 mV, on the buffer pair.
- A buffer pair twice as wide made it worse (25 mV), because its Vsg fell faster than its Vdsat.
  A narrower pair (8 um) with a mirror twice as wide gave 60 mV at the worst crossing and 117 mV at
  the worst locked corner (ss_cold).

The three crossings that failed stay in signoff/bilrot_crossed.toml.

vcm buffer loop short of margin
-------------------------------

The first vcm loop bench with double injection read 48.8 deg at ff_hot, code 8, against the row's
45 (vcm_loop bench, schematic).

Cause: at code 8 the parked I legs hang the 53 pF I nodes behind 1.75 kOhm on vcm, which adds a
pole and a zero near 2 MHz, where the buffer crosses over.

Fix: the buffer's Miller capacitor went from 1.6 to 2.5 pF, which gave 52.1 deg on the schematic.
The extracted amplifier reads 49.0 deg at ff_hot (vcm_loop bench, extracted), which meets the row
with little to spare.

vcm buffer loop with two rotators' legs
---------------------------------------

Moved unchanged into bilrot_vcm, the buffer read 41.7 deg at ff_hot and 44.9 to 54.3 deg at the
other corners with the parked legs of two rotators at code 8, and 55.2 to 71.8 deg with one
rotator's (vcm_alone bench, schematic, design runs), against a row of 55.

Cause: the parked I legs and the I DAC's dummy legs hang the I and Q nodes (53 to 72 pF each) on
vcm behind 1.75 kOhm a rotator. Seen from the buffer's output stage (gm27 about 0.6 mS by hand)
this is a pole near gm27/Cload and a zero near 1/(Rleg Cload), which together lag by up to about
35 deg between 0.5 and 2 MHz with two rotators (hand estimate). The buffer crossed over at 0.8 to 1.0 MHz, in the middle of that
lag.

Fix: the Miller capacitor went from 2.5 to 8.2 pF (four 32 um MIM units), which moves the crossover
to 0.4 to 0.7 MHz, and the zero resistor from 10.8 to 32.4 kOhm (twelve 1.41 um units), which puts a
left-half-plane zero at about 0.6 MHz and gives back most of the load's lag. A larger capacitor
alone was not enough: 5 pF gave 48.1 deg and 10 pF gave 53.7 deg at the worst corner with two
rotators (design runs, ideal Cc). The block alone now reads 69.0 deg with two rotators and 76.9 deg
with one at ff_hot, its worst corner (signoff/bilrot_vcm.toml, extracted). The output stage's
current stays at 40 uA, because more current would cost the second rotator's supply row.

The whole rotator's own vcm loop reads more than the block bench, 95 to 127 deg (vcm_loop bench,
schematic and extracted). There the driver's common mode is referenced to vcm and the network's
resistors tie the I nodes to it, while the block bench hangs the node capacitors to ground. A margin
above 90 deg means here that the loop gain falls like a single pole through its crossover (0.9 to
2.1 MHz over the corners), with more than 30 dB of gain margin (loop gain curve at ff_hot, code 8,
design run).

Common-mode margin read 360 deg high
-------------------------------------

With the vcm buffer in its own block, the cmfb bench read 422.7 deg at tt (extracted) and 429.2 deg
(schematic), against 69.3 deg for the same amplifier before (cmfb bench at tt, schematic). The
crossover was the same, 6.5 MHz, and so was the phase there, less 360 deg.

Cause: the common-mode loop, opened at cm_gate, holds an inner loop of its own. A fall of the output
common mode pulls the summing nodes down through Rf, the input pair's tail node follows, the tail
source gives more current into s1p and s1n, and the second stage pulls the outputs further down. The
opened loop therefore reads 43 dB at 180 deg at low frequency (ac at 10 Hz: cm_gate -7.2 mV against
cm_sense -1.007 V for a 1 V injection), and the loop lines unwrap the phase from the sweep's first
point. The changed vcm loop moved that point from just below -180 deg to just above +180 deg. The
toy loop of tests/test_loop.py with its sign turned read 248 deg in the same way, a wide margin for
a loop with none.

Fix: the loop lines take the crossover phase between -360 and 0 deg before they add 180 deg, and
test_inverted_loop_reads_no_margin holds them to it. The differential, vcm and block loops, whose
crossover phase already lay in that range, read as before. The common-mode loop reads 69.2 deg at
tt on the schematic, as before the vcm block. Its inner loop is stabilised by the CMFB, and the
start-up transients and every transient bench settle.

Layout DRC at the tap ring corners
----------------------------------

The first layout failed KLayout's licon.2 at every tap ring corner (``signoff run
signoff/bilrot_ota.toml --only drc``).

Cause: the contacts of the horizontal and vertical sides of each ring met at its corners.

Fix: the contact rows of each side start 0.6 um from the corner.

Layout DRC on dummy gates
-------------------------

Magic and KLayout flagged an mcon with no met1 above it on every dummy gate (met1.4 and m1.4).

Cause: the dummy gates were tied to their rail through an mcon that had no metal.

Fix: dummy gates are joined to their rail in li alone.

LVS after schematic changes
---------------------------

LVS failed several times while the amplifier was resized for headroom (M5 and M6, M7 and M8, M11 and
M12, M20 and M21, M22 and M23, M25 to M27, C6).

Cause: the layout script's device table lagged the schematic.

Fix: the table was brought back in line after each change, and LVS in
``signoff run signoff/bilrot_ota.toml`` holds the two together.

Network capacitor vias off the grid
-----------------------------------

The first drawing of the quadrature network failed KLayout's via3.2 and Magic's via3 spacing rule at
56 places each (``signoff run signoff/bilrot_quad.toml --only drc,lvs``).

Cause: unit lengths such as 40.107 um put the centres of the tabs and of the via columns off the
5 nm grid. Each cut was snapped on its own, so some pairs ended 0.195 um apart.

Fix: every capacitor unit length is a multiple of 0.02 um, in the schematic and as drawn.

Network resistor units under Magic's least body
-----------------------------------------------

Magic refused every 0.5 um res_high_po unit of the network (P+poly.1a, "xhrpoly width < 0.35", 38
places), while KLayout's deck passed them.

Cause: Magic reads a res_high_po body 0.08 um shorter at each end than the kit's length, so the
kit's least length of 0.5 um reads as 0.34 um.

Fix: the units are 0.51 um long. R rises by 0.57 % (1502.3 to 1510.9 Ohm at tt), and every capacitor
unit is 0.57 % shorter, so that w R C stays where it was. The phase bench at tt on the schematic
network read 0.6198 deg and trim code 6 after the change, against 0.6194 deg and code 6 before. At
ss_hot the rms error rose from 0.935 to 0.975 deg, and the trim loss from 0.169 to 0.243 deg,
because the fixed capacitors became sixteen 30 um units each: the kit's capacitor corners move every
plate edge by the same amount, which changes a small unit more than a large plate.

Floating lowpass switch nodes in the network bench
--------------------------------------------------

The first network bench at ff_cold needed gmin stepping at 8 of its 16 operating points (31 with
the schematic network).

Cause: a lowpass trim unit's switch node floats while its bit is off, and Newton cannot place it.

Fix: the bench sets a nodeset of 0 V on the lowpass switch nodes, where they sit at every trim code.
Every corner then converges directly.

Extracted network capacitors 4.5 % above the schematic
------------------------------------------------------

With the extracted network in the whole rotator, |Q|/|I| rose by 4.7 % and the trim code fell by one
at every corner (phase bench, design runs: position 5.21 at tt, 0.90 at ss_hot, 0.78 at ff_cold,
against 6.18, 1.62 and 1.50 on the schematic network).

Cause: Magic adds about 108 fF to each 30 um unit (about 4.5 %) for the met4 top-plate strap over the
met3 bottom plate, on top of the MIM device. The capm plate lies between the two and is on the
strap's net, so that coupling is shielded in the real structure, and the kit's MIM model is fitted
to cells that draw the same strap.

Fix: none. The design keeps the kit's values, and every row of the whole rotator is judged on Magic's
netlist as the sign-off extracts it. At ss_hot and ff_cold the trim position then lies less than one
code from the low end of the range (0.90 and 0.78), against the design's aim of a full code inside
either end. The procedure still picks a code there, and its refusal of a ratio beyond the range is
unchanged.

Model fit refused the extracted network
---------------------------------------

With the extracted network, the model bench at tt stopped: the Q node's own capacitance did not
follow fixed + step x code within 0.5 % (worst residual 9.6 %, model bench, design run).

Cause: that capacitance is a parasitic of 0.54 to 0.94 pF beside the 39 to 77 pF highpass capacitor,
and the drawn trim wiring bends it by about 0.09 pF over the codes. The fit judged the bend against
the parasitic alone.

Fix: the Q node's fit is judged against the node's whole capacitance (worst residual 0.11 %). The
other fits keep their own span.

Model fit probed a renumbered DAC device
----------------------------------------

With the extracted DACs, the model's DAC fit failed with "no such device" on the group 0 leg and its
switch, whose operating point gives the model its unit resistance and Ron.

Cause: the extracted netlist renumbers the devices of a drawn cell, so they cannot be reached by
their schematic names.

Fix: the DAC deck holds a copy of the unit leg and its switch, taken from the DAC's schematic and
biased as the leg is, and the probe reads the copy. The model then agreed with the transistors within
0.0062 deg at tt (model 0.6429 deg, transistors 0.6368 deg, both at trim code 5, model bench with the
four extracted blocks, design run).

Planted DAC fault that the model could not see
----------------------------------------------

The first generator fault steered group 2's in_n legs as its in_p legs. In the clean-clone run of
bffa254 it moved the transistors' rms phase error at tt to 8.20 deg (model bench) and failed the
DAC's own row at every corner, but the model stayed at 0.64 deg, so model_rms_error did not catch it.

Cause: the model's DAC fit drives in_p alone and reads the current into sum_p, so it sees only the
in_p legs of each group. A slip confined to the in_n legs leaves every fitted conductance as it was.

Fix: the planted slip is on the in_p side (group 2's in_p legs steered as its in_n legs), which the
fit sees. Its first run on a copy stopped the model bench: the fit read group 2 as -1.7e-7 unit legs
(the leakage of its off switches), which the model's parameter range refuses. The fit now takes a
group's conductance as zero where it reads below zero. Under the fault the model bench at tt then
read 8.21 deg for the model and 8.20 deg for the transistors (design run on a patched copy). The
fit's blindness to the in_n legs stays: the DAC's own row and the transistor rows of the whole
rotator catch a slip there, and the model does not.

Planted layout fault that shorted the capacitors
-------------------------------------------------

The first planted layout fault swapped the top-plate nets of the Miller capacitors, and the script
then drew a met4 tab across the capacitor column that shorted both top plates.

Cause: the n side had no track on the left for the tab to reach.

Fix: the script stops when a capacitor net has no track on the side that the capacitor faces, and the
planted fault is now a slip in the pattern of the third fixed-load row, which LVS catches.

Loop control lines that read the wrong plot
-------------------------------------------

The shared loop-gain lines failed with "no such variable" when they read the voltage-injection result
back from its plot.

Cause: ngspice reads the dot in ``$loop_vplot.loop_tv`` as part of the variable's name.

Fix: the reference is written ``{$loop_vplot}.loop_tv``.

Load mirror ratio lost across model bins
----------------------------------------

The first fixed-load bias of the amplifier put the output common mode 150 mV high, with the load
mirror 8 % off its ratio (operating point of the amplifier alone in its summing configuration at tt,
schematic, a design run not kept as a bench).

Cause: sky130 picks its model bin by total width, and the one-unit replica and the 22-unit loads
fell into different bins.

Fix: the replica is built of the loads' 4 um fingers (two at first, three since the loads grew to 33),
so that it falls in the same bin as the loads.

Amplifier noise from its loads
------------------------------

With plain NMOS loads the amplifier gave 3.97 nV/rtHz per input at 2 MHz against a budget of 2.5
(.noise of the amplifier alone at tt, schematic, a design run not kept as a bench).

Cause: at 110 uA the load devices contributed more noise than the input pair.

Fix: the fixed loads are degenerated by about 0.3 V (2.7 kOhm each). In a .noise run of the
amplifier alone (a design run, not kept as a bench) it gives 2.50 nV/rtHz at tt and 2.9 at 85 C,
which is above its share. The whole circuit still meets the
input noise row with 40.4 nV/rtHz at ff_hot (noise bench).

Cmfb diode without headroom at ss_cold
--------------------------------------

With a degenerated cmfb diode the diode node sat near 1.04 V, and the cmfb pair lost its drain
headroom at ss, 1.62 V, -40 C (operating point of the amplifier alone, schematic, a design run not kept
as a bench).

Fix: the cmfb diodes and the steered loads are long low-threshold devices, which hold the node near
0.84 V.

Quadrature error at the top trim code
-------------------------------------

With equal trim units in both banks, Q was 89.75 deg from I at trim code 15 (.ac of the network alone
at tt, schematic, a design run not kept as a bench).

Cause: the highpass switches put their own capacitance on the q side, which the lowpass bank did not
have.

Fix: the lowpass trim units are 2 % larger than the highpass units. In an .ac test of the network
alone, loaded by both DACs (a design run, not kept as a bench), Q stays within 0.08 deg of 90 deg over
every code and corner.

Trim loss at the hot and cold corners
-------------------------------------

The project's row holds the loss of the pick against the better of its two neighbouring codes at
0.15 deg at the five corners. It is missed at ff_cold after three recorded attempts, and stands in
signoff/pending with its best figure.

Cause: the trim is taken at 27 C and the code is held over temperature, as the specification sets.
The network's RC follows its resistors, and the capacitors (cap_mim_m3_1) have no temperature
coefficient in the kit's model. A die whose 27 C position lies near the middle between two codes
(position n + 0.5) has two nearly equal codes at 27 C. At the end of the temperature range toward
which its RC drifts, the neighbour then wins by about the error that a step of 0.3 to 0.7 of a
trim step makes, 0.2 to 0.5 deg. For a die on that boundary the loss stays under 0.15 deg only if
the drift is under about a tenth of a step (0.45 % of C) at both ends, about 70 ppm/K: near the
boundary the rms error changes by about 0.7 deg per step (ff_cold below). The specification fixes
res_high_po, cap_mim_m3_1, a 4-bit trim and a held code. In the kit's model the res_high_po body has
+0.51e-3/K and its head none, so a res_high_po resistor of units at least 0.5 um long keeps about
+0.2e-3/K. The diffusion, well and metal resistors of the kit have larger positive coefficients. The
kit's res_xhigh_po body has a negative one (-1.47e-3/K), but it is not the network resistor that the
specification names, and it is known on this machine to lose its temperature coefficient in ngspice
and to give false operating points (not run for this entry).

Attempt 1, the aim: the target ratio taken from the circuit (0.98, bilrot/trim.py). At 27 C and 1.8 V
on the ss_hot die the pick (code 2, 0.70 deg) beats codes 1 (1.01 deg) and 3 (1.62 deg) (a scratch
command bench on the schematic amplifier, not kept). At the corners the loss was 0.42 deg at
ss_cold, 0.53 at ss_hot, 0.56 at ff_cold, 0.24 at ff_hot and 0 at tt (phase bench, extracted
amplifier, clean-clone run of 10cdc04). The RC moved by -3.4 % at -40 C and +3 % at 85 C, 0.7 of a
step.

Attempt 2, a lower drift: the two lowpass resistors and the two halves of the shunt each written
as four short units of 1.48 x 0.5 um, so that the heads, which carry no temperature coefficient in the kit's model, are
about half of each resistor. R then moves -1.25 % at -40 C and +1.47 % at 85 C (an operating-point
deck of the resistors alone, not kept). The phase bench on a copy of the design (extracted
amplifier, design runs): ss_hot 0.075 deg (met, rms 0.88 deg, position 1.69), ff_cold 0.36 deg
(missed, rms 1.04 deg, position 1.44). The width of 1.48 um is not one of the kit's resistor
widths, so the design was not kept.

Attempt 3, the same at the kit's widths, kept: R is seven 2.85 x 0.5 um units and one
5.73 x 0.5 um unit in series, 1.502 kOhm at tt, moving -1.21 % at -40 C and +1.42 % at 85 C, about
0.3 of a step. By the kit's mismatch expressions, worked by hand (head 6.3 % over the root of the
width in um, body 2.06 % over the root of the area), the eight wide units give a sigma of about
0.8 % of R, against about 1.0 % for the one long unit before. Phase bench, one
corner at a time, extracted amplifier (design runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - Position
     - Pick, rms
     - Neighbours, rms
     - Loss
   * - tt
     - 6.18
     - 6, 0.62 deg
     - 5, 1.29 deg; 7, 0.96 deg
     - 0
   * - ss_cold
     - 12.95
     - 13, 0.64 deg
     - 12, 1.13 deg; 14, 0.76 deg
     - 0
   * - ss_hot
     - 1.62
     - 2, 0.93 deg
     - 1, 0.77 deg; 3, 1.94 deg
     - 0.17 deg
   * - ff_cold
     - 1.50
     - 1, 1.09 deg
     - 0, 2.27 deg; 2, 0.66 deg
     - 0.44 deg
   * - ff_hot
     - 12.76
     - 13, 0.78 deg
     - 12, 0.64 deg; 14, 1.35 deg
     - 0.14 deg

The ff_cold die sits at 1.50, on the boundary between codes 1 and 2, which is the case the
analysis above cannot cover. The rms error at the pick fell at every hot and cold corner (ss_cold
1.03 to 0.64 deg, ss_hot 1.16 to 0.93, ff_cold 1.18 to 1.09, ff_hot 0.85 to 0.78), so the lower drift
is kept for that. The row stayed in signoff/pending with its best figure, 0.44 deg at ff_cold, and
each attempt has its record under doc/attempts.

With the four blocks extracted (clean-clone run of da824d3) the row is met at every corner, at 0 deg:
the extracted network's capacitance moved every corner's 27 C position away from a code boundary
(5.21 at tt, 11.60 at ss_cold, 0.90 at ss_hot, 0.78 at ff_cold, 11.41 at ff_hot). The analysis above
still holds for a die near a boundary, such as the ss_cold mismatch samples between 11.37 and 11.87,
which the row does not cover. The row left signoff/pending.

Phase lag from the highpass pull-downs
--------------------------------------

With the pull-downs on the highpass trim nodes, the phase of H(0) in the trim measurement at tt moved
4.4 deg below the value that the procedure's phase check expected (trim deck of the phase bench at
tt).

Cause: the pulled-down units of the bits that are off at trim code 8 now load the input, which adds lag
to the measured H(0).

Fix: the rest-of-path phase in the procedure is now -29.9 deg, the tt value; the five corners read
-27.8 to -31.5 deg, well inside the check's 6 deg.


Model solved to NaN at every node
---------------------------------

The first deck with the compiled model stopped in its operating point. Gmin and source stepping and
the transient fallback all failed, with every node of the model at NaN (an .ac of 32 codes on the
model alone, design run).

Cause: the logic level of each digital pin was a tanh step whose width was a share of
V(vdd, vss). At the first Newton iteration every node is at zero, so the width was zero and the step
divided by it.

Fix: the width is a parameter in volts (20 mV). The model converges directly at every corner.

Model fit refused the Q nodes
-----------------------------

The first model bench stopped in its network fit. The capacitance of each Q node to vss, apart from
the highpass capacitor, was not one value over the trim codes but rose from 0.14 to 0.48 pF (model
bench at tt).

Cause: the highpass trim switches sit at the Q side, so every unit that is switched in adds its
switch's junction to the Q node, 22.6 fF per LSB.

Fix: the model has c_q_step, the Q node capacitance per trim LSB, fitted with the rest of the network.

Loop gain curve lost its file name
----------------------------------

The stability deck stopped at tt after it was made to keep its loop gain curves (stability bench at
tt, design run).

Cause: ngspice read ``$step.txt`` in the file name as the variable ``step.txt``.

Fix: the curves are written to files without an extension (loop_gain_0, loop_gain_8, loop_gain_4).

Icarus reported a time reversal under d_cosim
---------------------------------------------

The first logic bench stopped with "time reversal" from the Icarus shim (logic bench, design run).

Cause: the transient's step was longer than the 1 ns output delay of d_cosim. When a step passed a
clock edge, d_cosim cut it back after Icarus had already run to the edge.

Fix: the logic bench limits the step to 0.5 ns, which adds about 4 s to the run.

Icarus image of the wrong version
---------------------------------

With /usr/bin ahead of /usr/local/bin on PATH, the logic bench's shim failed to load with "VVP input
file 12.0 can not be run with run time version 13.0".

Cause: the machine has Icarus 12 in /usr/bin, while ngspice's ivlng library is built against
Icarus 13 in /usr/local/bin.

Fix: none needed with the default PATH. The bench names this cause when ngspice fails to load the
image.

Model phase read at its own input pins
--------------------------------------

Measured against the model's input pins, the model's worst phase error over the 32 codes at trim code
6 was 0.79 deg. Measured against the source it was 0.47 deg (logic bench, .ac of the model, design
runs).

Cause: the summing nodes are not a true ground (the amplifier's open-loop gain at 2 MHz is about 75,
a loop gain of about 5), so the input impedance of the network changes with the code, and with it the
drop across the source resistance.

Fix: the logic bench reads the phase against the source in both its .ac and its transient, as the
other benches do.

Empty reports of a clean route
------------------------------

The flow bench could not tell a clean route from one whose reports were never written: the router's
DRC report and its antenna log are empty files when nothing is found (flow bench, design runs).

Fix: the violation count is taken from the router's log (its last "Number of violations" and
antenna lines), and the DRC report must list exactly as many records. A missing log line fails
the bench.

Clock tree load without a net
-----------------------------

The flow bench's timing script refused the routed design because OpenSTA listed the clock tree's
dummy load (clkload0/X) as a driver without parasitics.

Cause: the dummy load's output has no net, and ``get_nets -of_objects`` returns the string NULL for
it instead of an empty list.

Fix: flow/sta.tcl refuses only unannotated drivers that have a net.

Trim check refused two rotators on one network
----------------------------------------------

The first phase run of two rotators stopped in the trim procedure: the phase of code 0 was -47.6 deg
where the measured ratio of 1.036 predicted -57.3 deg, 9.7 deg off against a tolerance of 6 deg
(phase bench of signoff/bilrot_dual.toml at tt, on the schematic).

Cause: the check predicted the I lowpass as 1/(2 + j ratio), in which the 2 is the network's own
conductance plus one DAC's. With a second DAC on each of I and Q it is 1/(3 + j ratio), so the
lowpass lags by about 8 deg less at the same ratio.

Fix: the trim procedure takes the number of rotators on the network (bilrot/trim.py) and the benches
of two rotators pass 2. The ratio and the trim position are unchanged. A unit test picks every
two-rotator die with the two-rotator lowpass and refuses it with the single one's.

Nodesets that cost more than they saved
---------------------------------------

On the schematic of two rotators, six operating points took 21.4 CPU s in 133 Newton iterations, of
which 20.6 s was spent loading the matrix. Without any nodesets the same six points took 16.2 s in
4,192 iterations of gmin stepping (design runs on the phase bench's deck at tt).

Cause: the warm start set a nodeset on every node that the code does not set, 762 of them. While
nodesets hold, ngspice walks the whole node list for each of them at every iteration, so their cost
grows with the square of the circuit, about 0.15 s an iteration here.

Fix: the inner nodes of kit resistors get no nodeset and settle by Newton in the first iterations.
On the extracted netlist of two rotators one operating point then took 2.1 s instead of 4.0 s, in the
same 16 iterations. Dropping more was tried and undone. Without the DACs' leg nodes Newton fell into
gmin stepping at tt (548 iterations), because an off switch leaves a leg node almost floating, and
without the network's nodes it did so at ff_cold (1,271 iterations against 18). The .noise runs, which
use the Sparse solver, also leave out the DACs' nodes, because Sparse finds a node's matrix elements by
walking lists and each nodeset costs more there (four points at ss_hot in 9.6 s against 23.5 s).

Main function with both rotators stepping at once
-------------------------------------------------

The first main-function transient of two rotators loaded both registers in every segment, b a
quarter turn behind a (b = a + 24). Output a read 2.54 deg rms against the row's 2.5 deg, while b
read 0.65 deg (the first cut of the main bench of signoff/bilrot_dual.toml at tt, extracted blocks).

Cause: two causes add here. Output a's phase moves with b's code by the cross-talk of the isolation
rows (about 2.5 deg peak to peak at tt), and with b tied to a's code that move lands on a's codes as
an error of its own, which depends on the pairing. The reading of each segment also overlapped the
next load, which the next failure describes and which reached a more than b.

Fix: the bench steps a through its eight codes with b held at code 0 and then b with a held, as the
phase rows do, and the cross-talk is judged by the isolation rows. With the overlap mended as well,
both outputs read 0.36 deg at tt.

Main-function reading overlapped the next load
----------------------------------------------

With both rotators stepping in turn, output a read 1.81 deg rms over its eight codes against 0.69
deg from .ac, while b read 0.51 deg (main bench of signoff/bilrot_dual.toml at tt, extracted blocks).
Read over single periods inside the same segments, a's phase agreed with .ac within 0.1 deg.

Cause: the logic windows sat before each segment, and the weights moved 25 ns (one register) or 85
ns (a's register, ahead of b's) before the previous segment's reading of two whole periods ended. The
single rotator's main benches carried the 25 ns overlap too.

Fix: each register's window now sits at the start of its segment, so the weights move 35 ns (a) and
95 ns (b) into the segment and the reading starts 500 ns into it.

Two rotators above their current row with the full reference
-------------------------------------------------------------

With the full 10 uA into iref, two rotators drew 1,135 uA at tt against the row's 1,100 uA, and one
rotator 602.4 uA (current benches of both configurations at tt, extracted blocks, on 471f3a9). The
sign-off runs had read 1,055 and 560 uA.

Cause: every bench fed iref with 10 uA and 1 MOhm across the pin, the weakest source that the
datasheet allows. About 0.6 uA of the reference flowed into the shunt, and every mirror of the core
ran about 6 % low, so the current rows read the core at 94 % of its bias.

Fix: the supply current decks feed the full 10 uA (benches/driver.spice holds the source without the
reference, benches/source.spice adds the weak reference for the other benches). The amplifier's
second-stage sources went from 10 to 8 units of 9 um (100 to 80 uA a side), which leaves class A
with 60 uA to spare for the 20 uA that the outputs need at 400 mVpp. Two rotators then draw 1,056 uA
and one 563 uA at tt with the full reference.

Isolation of two rotators above 3 deg after the second-stage cut
----------------------------------------------------------------

With the second stage at 80 uA, output a's phase moved 3.01 deg peak to peak at ss_hot while b
stepped through its codes, against the row's 3.0 deg (2.86 deg on 4095ea1 with 100 uA). Phase
bench of signoff/bilrot_dual.toml at ss_hot, extracted blocks.

Cause: each rotator's summing nodes carry its output divided by the amplifier's gain at 2 MHz, and
its selected legs feed that into the shared I and Q nodes. The lower second-stage gm took about 5 %
off that gain.

Fix: the Miller capacitors went from 28 to 25 um square (1.6 to 1.3 pF), which raises the gain at
2 MHz by about a quarter. The isolation reads 2.64 deg at ss_hot, the differential phase margin of
one rotator 73.2 deg at ss_cold (75.5 before) and its common-mode margin 54.0 deg at ss_cold (59.3
deg on 4095ea1). The rms error of each output at ss_hot fell from 0.81 to 0.74 deg with the other
held at code 0 and from 1.34 to 1.23 deg with it held at code 8.

Four-antenna noise above the specification's limit
---------------------------------------------------

With the four-antenna row restored to the specification's 50 nV/rtHz, each output read 61.6 nV/rtHz
at ss_hot and 52.6 at tt at its worst code, code 8 (noise bench of signoff/bilrot_dual.toml,
extracted blocks, on 471f3a9). Only ff_cold met the row.

Cause: two DACs on one network cut I and Q by 3 dB, while each output keeps its own legs, Rf and
amplifier. A device-by-device breakdown at ss_hot (``signoff sim design/noise.toml breakdown
--corner ss_hot --samples 0``, extracted blocks, output a at code 8 with b at code 0) puts 47.3
nV/rtHz input-referred in the legs and Rf, 35.9 in the amplifier, 12.0 in the network and source
and 10.9 in the other rotator's legs. The largest single term is the idle I DAC's dummy legs, 36.3
nV/rtHz and 35 % of the output noise power. They hang from vcm onto the summing nodes, so their
noise current reaches the output with no signal beside it. The one rotator's breakdown at ss_hot,
code 0, reads 33.2, 24.7 and 11.2 for the same groups, as the architecture's estimate had it
except for the network and source (about 11 where 9 was estimated).

Fix: none kept. Three recorded attempts bound the row (doc/attempts, "Four-antenna noise"): the
legs and Rf 1.5 times longer read 57.1 nV/rtHz at ss_hot on the schematic, the quietest amplifier
within the current row 57.6, and a network of half the resistance 60.5. The row stands out of reach,
listed in signoff/pending and printed as unmet.

CI above its CPU budget with the four-antenna rows
--------------------------------------------------

The first clean-clone run with the new rows (commit 0d8a419) passed but used 14,835 s of user and
322 s of system time, 252.6 CPU minutes against the budget of 200, in 38.4 minutes on 8 cores.

Cause: the four-antenna phase bench runs 126 code pairs a corner instead of 64, now that the other
rotator is held at code 8 as well as code 0 (34 minutes over five corners, by the run folders' times),
and the new loop and start-up benches of two rotators added about 30 minutes. The merged-finger
netlists had already halved the four-antenna benches (the phase bench at tt from 444 to 196 CPU s,
the noise bench at ss_hot from 656 to 302, each without the extraction, design runs with other work
on the machine) and cut the single rotator's phase bench at tt from 119 to 83 s. The loop benches of
two rotators took 8.7 minutes at ff_cold, because every operating point after each reset went through
dynamic gmin, true gmin and source stepping, with the Sparse solver.

Fix: the loop decks (stability, cmfb and vcm_loop of both configurations) use KLU. They still step at
the ff corners, but read the same margins to the printed digits at ff_cold and ff_hot in about a third
of the time (the two-rotator stability bench at ff_cold from 522 to 184 s). The four-antenna start-up
drops the 10 us ramp, which the single rotator's deck covers for the same cells. The four-antenna
rms error, spread and isolation rows, which are the project's own, run at ss_hot and ff_hot, where
the run of 0d8a419 read each of them worst (datasheet, "Four-antenna mode"). CI runs two
configurations at a time on part of the cores each, because the same bench costs about a fifth
more CPU time with every core busy (the single rotator's phase bench at tt took 97 s in the CI run and
79 s alone). The second clean-clone run (c82a85d), with the phase rows at two corners, read 208.8 CPU
minutes, so the four-antenna loop and start-up rows followed them to their recorded worst corners.
The third (7a64757) read 205.7 CPU minutes, still 5.7 over the budget, which stands in signoff/pending.
Between the runs the same benches moved by up to a fifth with the load on the machine (the
four-antenna noise bench summed 25.2 and 31.5 minutes), so a figure this close to the budget is not
settled by one run. The next clean-clone run (5b8d6ef), with the same circuit and benches, read 161.8
CPU minutes, with the four-antenna noise bench at 18.7 minutes.

Trim procedure refused every die with its defaults
--------------------------------------------------

``bilrot.trim.pick_code`` called as the datasheet gives it, with only the records, refused the
extracted dice of one and two rotators at tt (the records that their phase benches printed): for one
rotator, "predicts 150.9 deg, off by 150.7 deg". The benches trimmed every die without fault.

Cause: the procedure's default phase term was 180 deg, an inverting path, while the circuit's path
does not invert and lags by 29.9 deg from the 1 kOhm source. That figure lived only in the benches'
module, which passed it explicitly, and the known-answer tests built their dies with an inverting
path at 180 deg, which agreed with the wrong default.

Fix: the default is the circuit's -29.9 deg, held once in ``bilrot.trim`` and used by the benches
through the default. The known-answer dies take a non-inverting path with that lag, and a test feeds
the procedure, with its defaults, the records that the phase benches of one and two rotators printed
for the extracted die at tt (tests/cases/trim_records_tt.txt): codes 5 and 6, as the benches picked,
and a 3 dB error refused on either record of one rotator and on the code 8 record of two. The 3 dB
error on the code 0 record of two rotators passes and is a listed miss.
