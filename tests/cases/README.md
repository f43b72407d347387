# Test inputs written for this project

Small wrdata files in the format the row benches write (ngspice `wrdata` with `wr_singlescale`
and `wr_vecnames`; a complex vector is a re, im column pair under one name):

- `rc_ac.txt`: three points of a 1 kohm / 1 nF low-pass (ngspice output, pole at 159.15 kHz).
- `garbled_ac.txt`: a field that is not a number; must fail.
- `header_only.txt`: a header and no rows; must fail.
- `short_row.txt`: a row shorter than its header; must fail.
- `unpaired_ac.txt`: an AC file whose columns are not re/im pairs; must fail.

The known-answer signals of `tests/test_measure.py` are built in the test itself from formulas.
