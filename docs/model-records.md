# The model's records

Long records of the real-number model (model/vga_model.sv), too long for CI: `make model-records
MODEL_PARAMS=RUN/model_params.txt` (scripts/model_records.py) with the parameters of one run of
the model's command bench. Every figure here and in the two generated pages is **from the model**,
not from transistors; each page names the run its parameters come from.

- [docs/model-records-tt.md](model-records-tt.md): parameters from `signoff sim
  signoff/redfern_vga.toml model --corner tt --out build/model_runs/tt-63907ee` in a clean clone
  of commit 63907ee; record made at commit 63907ee.
- [docs/model-records-ss_cold.md](model-records-ss_cold.md): `... model --corner ss_cold --out
  build/model_runs/ss_cold-63907ee`, the same clone; record made at commit 63907ee.

Each page has HD3 at 0.5 Vppd out at every code, the 1 dB compression point at every code (from
a sweep of the input, 2 mV to 1.68 V peak differential, 1.5 dB apart), HD3 at code 7 against
output level, and a spectrum of 20 cycles at code 7, 0.5 Vppd, 1 MHz up to the tenth harmonic.

## What the model says (model, commit 63907ee parameters)

| figure | tt | ss_cold |
|---|---|---|
| HD3 at 0.5 Vppd, code 7 (dBc) | -70.56 | -59.65 |
| HD3 at 0.5 Vppd, worst code (dBc) | -70.56 (code 7) | -51.74 (code 0) |
| HD3 at 0.5 Vppd, code 0 (dBc) | -81.66 | -51.74 |
| 1 dB compression, code 0: input (V peak diff) / output (Vppd) | 0.992 / 1.77 | 0.369 / 0.67 |
| 1 dB compression, code 7: input (V peak diff) / output (Vppd) | 0.276 / 5.40 | 0.137 / 2.71 |
| HD5 at 0.5 Vppd, code 7 (dBc) | -303 | -303 |
| numerical floor, largest bin between harmonics (dBc) | -265 | -265 |

## Failures and limits

- Against the specification: none in the model. HD3 at 0.5 Vppd is under -50 dBc at every code
  at tt and ss_cold; under the stretch -60 dBc at tt, and at ss_cold missed at codes 0, 5, 6 and
  7 (-51.7, -59.9, -59.7, -59.7 dBc), as the transistor channel misses it there (its HD3 per code
  within 0.63 dB of the model's: row model_hd3, CI run on 63907ee, docs/model.md).
- The cubic per code is fitted at 0.5 Vppd, 1 MHz (benches/ccii_hd3.sp at each code): the force
  gates' share at the low codes is no cubic (it grows faster with level), so away from 0.5 Vppd
  the model is a fit. At code 7, ss_cold, it reads -53.8 and -47.5 dBc at 0.7 and 1.0 Vppd, the
  transistor channel -49.8 and -39.5 (hd3_sweep, signoff sim on commit 0cd175e, the cells before
  the power-down switches, docs/datasheet.md): optimistic above 0.5 Vppd. It has no term above the
  cubic (HD5 sits at the numerical floor) and no output-side clip.
- So its 1 dB compression point means little at the high codes: there it comes from the cubic
  alone, at outputs (3 to 6 Vppd at tt) that the channel cannot reach (the output side, Z and the
  buffer, has no block-bench figure and is not modelled). At the low codes it comes from the
  leg-end clip (vclip, rx_array's headroom) and the fitted cubic.
- The conveyor's cubic is fitted at 1 MHz; its quadrature part grows with frequency in the
  model, which is the X loop's law only well below the loop's crossover.
- Power-down: the records run with pd low (model/tb_model_tone.sv ties it); the model's wake is
  its own time constant (docs/model.md, "Power-down").
