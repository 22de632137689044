Design failures
===============

Each entry is a failure met while designing, with its cause and the fix or the reason it stands.

Weight table spread above its budget
------------------------------------

The weight table search gives 0.588 deg rms and 0.458 dB peak to peak for the table alone
(``python3 scripts/gen_weights.py``), against a table budget of 0.6 deg and 0.45 dB.

Cause: codes 0 and 8 must be (15, 0) and (0, 15), because the trim measures exactly these two codes
at full scale. With those fixed, every table within 0.45 dB has at least 0.98 deg rms. An exhaustive
search of symmetric tables without that constraint finds only one table inside both budgets, at an
amplitude of 11 (0.588 deg, 0.428 dB).

Fix: none. The amplitude-11 table leaves a quarter of each DAC unused and lowers the signal by
2.7 dB against the same noise, which the input noise row cannot afford. The full-scale table is kept,
its 0.008 dB excess is carried in the gain spread budget, and the budget test stays in
tests/test_weights.py as a listed miss.
