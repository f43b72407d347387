# Test inputs written for this project

Small wrdata files in the format the row benches write (ngspice `wrdata` with `wr_singlescale`
and `wr_vecnames`; a complex vector is a re, im column pair under one name):

- `rc_ac.txt`: three points of a 1 kohm / 1 nF low-pass (ngspice output, pole at 159.15 kHz).
- `garbled_ac.txt`: a field that is not a number; must fail.
- `header_only.txt`: a header and no rows; must fail.
- `short_row.txt`: a row shorter than its header; must fail.
- `unpaired_ac.txt`: an AC file whose columns are not re/im pairs; must fail.

What `signoff sim` printed and the run's log, for the tests of `scripts/crossings.py`
(`tests/test_crossings.py`), captured from runs on this project:

- `crossings_rx_array_tt.out`, `crossings_rx_array_tt.log`: rx_array at tt (30 figures shown
  of 39, its two row lines) and its run.log. The tests derive the garbled line, the missing
  figure and the disagreeing log from these.
- `crossings_decoder_sf_typ.out`, `crossings_decoder_sf_typ.log`: decoder at sf_typ, whose meas
  lines repeat names (shown as lo..hi) and carry `from= .. to= ..`.
- `crossings_broken.out`: a deck that calls a subcircuit that does not exist; must fail.
- `crossings_silent.out`: a deck that prints no figure; signoff exits 0, and it must fail.

The known-answer signals of `tests/test_measure.py` are built in the test itself from formulas.

Netlists in the form Magic's extraction takes, for `scripts/merge_fingers.py`
(`tests/test_merge_fingers.py`), written for the tests:

- `merge_fingers_in.spice`: three fingers of one transistor (one drawn source for drain), and
  one each of another gate, another L and another bulk, a resistor and a wiring capacitor.
- `merge_fingers_garbled.spice`: a parameter that is not a number; must fail.

The decoder's logic view and its stock flow, captured from runs on this project (paths shortened
to /project):

- `decoder_view_icarus.log`: what Icarus printed for the view's truth table
  (benches/decoder_view_tb.sv), for `tests/test_decoder_view.py`; the tests derive the unknown
  bit, the missing code and the garbled lines from it, and build the transistor levels in the test.
- `flow_route.log`: the detailed-route log (5_2_route.log) of flow/run_flow.sh, one
  `DRT-0199` line and the `ANT-0002` lines, for `tests/test_flow_figures.py`.
- `flow_slack_slow.log`, `flow_slack_fast.log`: what flow/slack.tcl printed on that run's
  6_final.odb with the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty. The
  tests derive the missing, repeated, swapped and garbled variants from these three.

For the model's command bench (`model/model_bench.py`, `tests/test_model_params.py`):

- `model_ccii_tt.log`, `model_rx_array_tt.log`, `model_zload_tt.log`, `model_outbuf_tt.log`:
  the ngspice output of the block benches at tt (`signoff sim signoff/redfern_vga.toml BENCH
  --corner tt`, conveyor core and Rx array extracted, cells of 9bc3bb4), from which the tests
  derive the model's parameters against answers worked out by hand.
- `model_garbled.log`: a figure that is not a number ("equals what?"); must fail.
- `model_deck_cell.spice`, `model_deck_top.spice`: a leaf cell (dropped from a deck, since the
  run's netlist has it) and a wiring cell (kept, with its path made absolute).
- `model_params_check.txt`: the parameter file of the model's self-checking bench
  (`model/tb_vga_model.sv`, `+expect=case`), unequal values written by hand (the conveyor's
  cubic k3x, k3xq among them, of opposite signs). It names no run, so
  `scripts/model_records.py` must refuse it (`tests/test_model_records.py`).

A netlist in the form of a run's `cells.spice` (signoff's copy of the leaf cells), for the noise
grouping of `benches/measure.py noise`:

- `noise_cells.spice`: a cut-down ccii (pair, mirror, an output source and cascode, an X sink
  pair, a bias device and resistor, one continued line) and rx_array (leg 7 as three units in
  series with an unlabelled middle node, one unit of leg 6, a sense gate); not a circuit.
