Design review
=============

The plan was reviewed against the specification before any circuit was designed, by hand calculation
on concrete failing cases. The table keeps each fault that held, with the change made and the run or
test that covers it. Severity is serious where a binding row would fail and moderate where a margin
or a bench would hide a fault. Cases A1 to A3 come from a second reading of the plan and the
specification.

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
     - A pending row until the amplifier is drawn, then a configuration of kind analog
     - signoff/pending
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
     - A configuration of kind analog for bilrot_ota, with the 55 deg row on the extracted netlist,
       comes with the layout
     - signoff/pending until the layout exists
