Design review
=============

The plan was reviewed against the specification before any circuit was designed, by hand calculation
on concrete failing cases. The table keeps each fault that held, with the change made and the run or
test that covers it. Severity is serious where a binding row would fail and moderate where a margin
or a bench would hide a fault. Cases A1 to A3 come from a second reading of the plan and the
specification. R11 to R16 come from a reading of the first circuit, with decks written apart from the
benches and the short benches run at crossings of the specification's ranges, and R17 to R21 from a
reading of the plan for the drawn amplifier. R22 to R29 come from a reading of the drawn amplifier's
landing and of the plan for the drawn network, DACs and bias, the second rotator and power-down.
R25 and R29 are mended by the vcm block, bilrot_vcm. R22 and R23 are covered by the rows of the
second rotator, signoff/bilrot_dual.toml. R30 to R42 come from a reading of the four-antenna landing and of the plan
for the hard macro and power-down. R23's row of 65 nV/rtHz eased the specification and is replaced by
R30. R43 comes from calling the trim procedure with its defaults on records of the extracted circuit.
C1 to C3 are the crossings at which a block failed (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the signal at vdd/2, the DAC switches at ss, 1.62 V, -40 C have about -60 mV of overdrive,
       Ron reaches half of Ru and the mismatch row fails
     - serious
     - Signal path at vcm of about vdd/3 with a PMOS lvt input pair. Rf is built of unit legs with
       always-on switches, so gain tracks Ron
     - phase bench at ss_cold, which prints ron_ru_pct, and the mismatch row
   * - R2
     - No corner turned the trim switches on with weak drive
     - serious
     - Corners pair each transistor extreme with both passive extremes, so ss_cold trims near code 15
     - phase bench at ss_cold, which prints trim_code
   * - R3
     - A CMFB that steers the whole load current crosses near 65 MHz at ff_cold, beside three other
       poles
     - serious
     - The CMFB steers about a sixth of the load, with a capacitor across each sense resistor
     - cmfb bench at every corner, startup bench
   * - R4
     - A code-8 record read 3 dB high passes the refusals and the die lands at 7 deg rms. Trim pins
       left at 0 and a raw -270 deg difference were not handled
     - serious
     - Records carry phase and trim codes, the phase difference is wrapped, and the phase of H(0) is
       checked against the ratio
     - trim known-answer tests (tests/test_trim.py), with misses listed in
       tests/cases/trim_listed_misses.txt
   * - R5
     - A 12 MHz crossover with a 20 MHz second pole and the network's lag gives 53 to 54.5 deg
     - serious
     - Second pole at least 40 MHz
     - stability bench at every corner with the whole feedback network and both DACs
   * - R6
     - vcm follows the input common mode through the off and dummy legs
     - moderate
     - Input common mode within 20 mV of vcm, and a buffered vcm (see A1)
     - main bench at +20 mV, main_full at -20 mV, vcm bench
   * - R7
     - The feedback factor and the amplifier error change with the code, and the ff dice need
       1.329 times the nominal C
     - moderate
     - The budget carries the term, and the trim range is 0.77 to 1.34
     - phase bench at ff_hot and ss_cold, stability bench at three codes
   * - R8
     - HD3 was budgeted with the loop gain at 2 MHz instead of 6 MHz
     - moderate
     - Open-loop HD3 target of -52 dBc at ss_hot
     - hd3 bench at every corner
   * - R9
     - The CPU budget left out the 32-code transients and a free-running clock
     - moderate
     - HD3 loops its codes in one run with 1 us of settling and 2 periods. The clock runs only around
       each load
     - CI duration and the CPU table in the README
   * - R10
     - The phase margin row would read the schematic amplifier
     - moderate
     - A configuration of kind analog for the drawn amplifier, and its layout key in every other
       configuration
     - signoff/bilrot_ota.toml, and every bench of signoff/bilrot.toml on the extracted amplifier
   * - A1
     - A 20 mV input common-mode error at code 8 drives 13 uA into a 40 kOhm divider and lifts vcm by
       0.5 V. Every row passed because the source followed vcm exactly
     - serious
     - vcm is driven by a buffer in bilrot_ota that sources and sinks the current
     - vcm bench (goals on vcm_shift_mv and vcm_error_mv), main bench at +20 mV, main_full at -20 mV
   * - A2
     - With both outputs at vdd the summing nodes pull the input pair off, and the start-up row
       measured settling to a final common mode of vdd
     - serious
     - Stiff buffered vcm. The startup bench fails unless the final common mode is within 60 mV of
       vdd/3, and runs a fast ramp, a slow ramp and a start with the outputs held at vdd
     - startup bench at every corner
   * - A3
     - No configuration checked the amplifier layout or its extracted phase margin
     - moderate
     - A configuration of kind analog for bilrot_ota, with the 55 deg row on the extracted netlist
     - signoff/bilrot_ota.toml (DRC, LVS, extraction and the stability bench at every corner)
   * - R11
     - The stability and cmfb benches left the signal source live and injected voltage only, so the
       differential margin read 74.3 deg at code 8 at ss_cold where the loop has about 81
     - serious
     - Every loop bench silences the signal source and takes voltage and current injection, combined
       by Middlebrook's full method, from one set of control lines (benches/loop_gain.ctl)
     - stability and cmfb benches at every corner and crossing, and tests/test_loop.py, which runs
       the same lines on a two-pole loop of known margin
   * - R12
     - The trim aimed at abs(H8)/abs(H0) = 1, where the least rms error lies near 0.98, and the ff
       die with low passives at 85 C picked code 15 (1.44 deg) where code 13 gives 0.61 deg
     - serious
     - The procedure aims at the ratio taken from the circuit, written once in bilrot/trim.py
     - phase bench (trim_loss_deg against its neighbours at the five corners, row trim_loss) and the
       trim known-answer tests
   * - R13
     - The trim range had no code to spare, and the procedure clamped up to one step beyond it
     - moderate
     - Wider, re-centred range with a step of at most 4.5 % of Cnom, and a position beyond the range
       is refused
     - phase bench, which prints trim_position at every corner and sample, and the trim tests
   * - R14
     - At fs, 1.62 V, 85 C the PMOS lvt pairs of the cmfb, the vcm buffer and the input stage went
       into triode (headroom -112 mV) and vcm_shift read 19.8 mV against 5
     - serious
     - Lower-Vgs cmfb diodes and steered loads, a low-threshold buffer mirror with a narrower buffer
       pair, a wider second stage and wider fixed loads (doc/failures.rst)
     - headroom bench (row headroom, at least 50 mV) at every corner, and the crossed configuration
       signoff/bilrot_crossed.toml
   * - R15
     - The common-mode loop could not be opened once the amplifier was extracted flat
     - moderate
     - The cell carries the break as the pins cm_sense and cm_gate, which bilrot_core joins
     - cmfb bench on the extracted amplifier at every corner
   * - R16
     - The highpass trim nodes floated while their bit was off, and an input swing of about 0.5 V
       would forward-bias a switch drain
     - moderate
     - A pull-down on each highpass node, driven by the inverted trim bit
     - phase bench at every corner (the pull-downs are in every run)
   * - R17
     - A long resistor drawn as N units but written as one device simulates N-1 heads high after
       extraction while LVS still matches
     - serious
     - Every long resistor is N equal units in series in the schematic too, one unit per width
     - LVS in signoff/bilrot_ota.toml, and the headroom bench, which prints fixed_load_ua and
       out_cm_error_mv
   * - R18
     - One resistor width for the whole array fails LVS
     - serious
     - One unit per width group (1.41 um and 0.69 um), each its own interleaved array with dummies
     - LVS in signoff/bilrot_ota.toml
   * - R19
     - A best-of-16 trim comparison would multiply the phase bench's time by 15
     - serious
     - The pick is compared with its two neighbours at the five corners only
     - the CPU table in the README
   * - R20
     - Extraction makes every bench slower, and the operating points that needed gmin stepping
       grow with it
     - moderate
     - Nodesets on the amplifier's inner nodes did not help. Nodesets on the core's summing, I, Q
       and bias nodes remove the transient fallback. A warm start (one solved operating point, then
       nodesets on every inner node between the rails) removes gmin stepping from every later
       operating point of the ac and hd3 runs (doc/failures.rst)
     - CI's duration and the CPU table in the README
   * - R21
     - The vcm buffer's own loop was never shown stable
     - moderate
     - The buffer's cell (bilrot_ota then, bilrot_vcm now) carries the buffer's break as the pins vcm
       and vcm_fb, and a vcm loop bench measures it at codes 0 and 8
     - vcm_loop bench (row vcm_loop_margin, at least 55 deg since R29) at every corner and crossing
   * - R22
     - The second rotator's isolation cannot reach 0.1 deg through a shared network: at tt the
       amplifier's gain at 2 MHz is about 66, so the other rotator's selected legs feed about 0.03 of
       the I and Q signal back into the shared nodes, about 1.8 deg peak to peak
     - serious
     - Isolation row of the second rotator at most 3.0 deg peak to peak, each output's rows taken
       with the other rotator held at one code
     - isolation rows of signoff/bilrot_dual.toml from its phase bench at every corner: 2.49 deg at
       tt and 2.86 deg at ss_hot (clean-clone run of 4095ea1). Each output's rows hold the other
       rotator at code 0
   * - R23
     - Two DACs on one network halve the signal power at I and Q, so the second rotator's noise
       reaches about 60 nV/rtHz at ss_hot
     - serious
     - The second rotator's noise row is the project's own, at most 65 nV/rtHz
     - noise rows of signoff/bilrot_dual.toml at every corner, each output at its worst code with
       the other connected: 61.6 nV/rtHz at ss_hot, 52.6 at tt (clean-clone run of 4095ea1)
   * - R24
     - The CPU table added the wall-clock times of runs that shared eight cores (223 minutes)
       while the whole run used 149 CPU minutes, and two cores would take about 115 of CI's 120
       minutes once three more blocks are extracted
     - serious
     - Each bench's CPU is measured as user and system time, the whole of .ci/run stays within 200
       CPU minutes, and every operating point is made to converge directly
     - the README's CPU table and the total from /usr/bin/time of the clean-clone run
   * - R25
     - All of the single rotator's 550.8 uA flows in the amplifier cell with its vcm section, so
       two cells draw 1,101.6 uA against 1,100
     - moderate
     - The vcm divider and buffer became their own block, bilrot_vcm, one for both rotators, with its
       own bias diode fed by a fourth 10 uA output of bilrot_bias. Two amplifier cells and one vcm
       block are then about 1,052 uA
     - the current benches of the single rotator (560 uA at tt) and of two rotators (row
       supply_current of signoff/bilrot_dual.toml, 1,055 uA at tt), and the vcm loop of two rotators
       at codes 0 and 8 (at least 85.1 deg, ff_hot), clean-clone run of 4095ea1
   * - R26
     - A circuit fault reaches the model only through the block fits, so the agreement row moves by
       about 0 while both sides move from 0.6 to 5.4 deg
     - moderate
     - Row model_rms_error on the model's own rms phase error at tt, at most 2.5 deg, which the
       leg-width fault names
     - model bench at tt and the fault tests/faults/dac_group3_leg_width.patch
   * - R27
     - The trim-loss row listed three sentences as its attempts, which the sign-off reads as missing
       record files
     - moderate
     - One record file for each attempt under doc/attempts, named by out_of_reach
     - sign-off of the whole rotator, which notes the row as unmet and recorded out of reach
   * - R28
     - The amplifier's drawing script kept its own table of device sizes, which lagged the schematic
       at several resizes
     - moderate
     - One drawing module (scripts/drawing.py), and every drawing script reads the devices, sizes and
       nets from its block's schematic. A slip in a generator then reaches both views, so a planted
       generator fault is caught by the drawn DAC's own row
     - LVS of every drawn block, and the DAC generator fault in signoff/bilrot_dac.toml
   * - R29
     - The vcm buffer's loop has 49.0 deg at ff_hot against a row of 45, and a second rotator
       doubles its load
     - moderate
     - The buffer in bilrot_vcm has a Miller capacitor of 8.2 pF and a zero resistor of 32.4 kOhm
       (doc/failures.rst, "vcm buffer loop with two rotators' legs"), and the vcm loop rows of the
       single rotator and of the crossed corners are raised to 55 deg
     - row vcm_loop_margin of signoff/bilrot_vcm.toml (the extracted block with one and with two
       rotators' parked legs, at least 55 deg at every corner, worst 69.0 deg at ff_hot), the vcm_loop
       bench of signoff/bilrot.toml (worst 94.9 deg at ff_hot) and signoff/bilrot_crossed.toml (worst
       91.6 deg at fs_1v62_85), all in the clean-clone run of 5c76b77, and the 30 crossings (design
       runs, at least 93.8 deg); the vcm loop of two rotators in signoff/bilrot_dual.toml (at least
       85.1 deg at ff_hot, clean-clone run of 4095ea1)
   * - R30
     - The four-antenna noise row was set at 65 nV/rtHz, easing the specification's 50, and the first
       two-rotator core read 61.6 nV/rtHz at ss_hot and 52.6 at tt
     - serious
     - The row is back at 50 nV/rtHz at every corner. A device-by-device breakdown (design/noise.toml)
       and three recorded attempts (longer legs and Rf, the quietest amplifier within the current
       row, a network of half the resistance) bound it, and none reaches 50
     - noise rows of signoff/bilrot_dual.toml, printed as unmet and listed in signoff/pending with
       out_of_reach naming the three records under doc/attempts
   * - R31
     - The bench's reference of 10 uA with 1 MOhm across iref starves the core by 6 %, so the current
       rows read low; two rotators drew 1,135 uA with the full 10 uA against 1,100
     - serious
     - The supply current decks feed the full 10 uA. The amplifier's second stage runs at 80 uA a
       side instead of 100, and two rotators draw 1,056 uA at tt
     - current benches of signoff/bilrot.toml and signoff/bilrot_dual.toml at tt
   * - R32
     - The four-antenna rows held the other rotator at code 0 only, which weights I alone; with it at
       code 8 each output's rms error rose from 0.91 to 1.30 deg at ss_hot
     - serious
     - Each output's rms error, gain spread and isolation are taken with the other rotator held at
       code 0 and at code 8, each row reading the worse
     - phase bench of signoff/bilrot_dual.toml at every corner
   * - R33
     - The common-mode loop holds a positive inner loop of gain above one, and only the release of the
       outputs from vdd was shown
     - moderate
     - The start-up benches of both configurations also release the outputs from vss at every corner,
       and the four-antenna configuration shows each amplifier's differential and common-mode margins
       and its start-up. A longer or cascoded tail was not taken: a longer tail leaves the inner
       loop's gain of about 140 far above one, and a cascode's extra 0.2 V does not fit the
       amplifier's headroom (datasheet, "Start-up")
     - startup rows of signoff/bilrot.toml and signoff/bilrot_dual.toml, and the phase_margin and
       cmfb_phase_margin rows of signoff/bilrot_dual.toml, at every corner
   * - R34
     - The trim's check of the code-0 phase assumed the bench's 1 kOhm source, so a tester with a low
       source impedance would see every good die refused
     - moderate
     - The source impedance is a stated input of the procedure, the bench's 1 kOhm differential by
       default, and the expected phase follows the source against the network's input impedance
     - known-answer tests at 100 Ohm differential in tests/test_trim.py
   * - R35
     - The generated DAC netlist repeated one note on every device of a group, so most notes were
       false
     - moderate
     - scripts/gen_dac.py writes one label per group and each fact once
     - the regenerated spice/bilrot_dac.spice, read after generation, and LVS of the drawn DAC
   * - R36
     - The drawn DAC's and vcm block's rows read a nominal die, so the DAC's own error (about 1e-4
       deg) and vcm's offset could not show matching
     - moderate
     - The DAC's own rms error beyond the weight table and vcm's error against vdd/3 are each judged
       under 40 mismatch samples at ss_cold on the extracted block
     - rows dac_own_error of signoff/bilrot_dac.toml and vcm_error_mismatch of signoff/bilrot_vcm.toml
   * - R37
     - The rotator cannot be placed as one cell: the Rf legs are drawn nowhere, the loop joins exist
       only in a netlist, the pins sit inside the cells
     - serious
     - Planned: the hard macro (architecture, "Hard macro"). Not built yet
     - signoff/pending
   * - R38
     - Scaling Ru and Rf together cannot bring two rotators to 50 nV/rtHz, because the legs' share
       stays where it is
     - serious
     - Confirmed by the breakdown and by attempt 1 of the noise records (57.1 nV/rtHz at ss_hot on the
       schematic)
     - design/noise.toml and doc/attempts
   * - R39
     - The CPU budget of 200 minutes was spent, and the rows of R30 to R36 add about 39 CPU minutes
     - serious
     - Merged-finger netlists of the extracted blocks (the four-antenna benches in half the time),
       KLU in the loop decks, the offset read from an operating point, the four-antenna start-up
       without the 10 us ramp, and two configurations side by side. These did not reach the budget
       alone, so the four-antenna rms error, spread, isolation, loop and start-up rows, the project's
       own, run at the corners that two runs at all five read worst
     - the README's CPU record of the clean-clone run
   * - R40
     - A bias line left without its pull-down in power-down floats only to a diode's leakage, which
       no current row can see
     - moderate
     - Planned with power-down: the planted fault leaves the vcm divider running or iref unsteered
     - signoff/pending (power_down)
   * - R41
     - A wake row judged against the final phasor cannot see an output latched at a rail
     - moderate
     - Planned with power-down: the wake is judged against the phasor before pd rose
     - signoff/pending (power_down)
   * - R42
     - A LEF whose obstructions cover each metal's extent hides every pin from a router
     - moderate
     - Planned with the hard macro: obstructions from the other nets' shapes, a test on the written
       LEF and a route by OpenROAD
     - signoff/pending
   * - R43
     - The trim procedure's default phase term modelled an inverting path, so ``pick_code`` with its
       defaults refused every die; the benches passed the circuit's -29.9 deg
     - serious
     - The default is the circuit's -29.9 deg, held in ``bilrot.trim`` and used by the benches
     - tests/test_trim.py, records of the extracted circuit at tt
   * - C1
     - fs, 1.62 V, 85 C: headroom -110 to -112 mV (cmfb pair), vcm_shift 15.6 to 19.8 mV
     - serious
     - as R14
     - signoff/bilrot_crossed.toml, corner fs_1v62_85
   * - C2
     - fs, 1.98 V, 85 C: headroom -10 to -13 mV (cmfb pair)
     - serious
     - as R14
     - signoff/bilrot_crossed.toml, corner fs_1v98_85
   * - C3
     - ff, 1.62 V, 85 C: headroom -11 to -28 mV (cmfb pair)
     - serious
     - as R14
     - signoff/bilrot_crossed.toml, corner ff_1v62_85
