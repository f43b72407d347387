#!/bin/bash
# redfern-vga: the logic benches in Icarus, around the decoder's logic view (rtl/decoder.sv)
# and the channel's model (model/vga_model.sv):
#   logic/logic_tb.sv  the self-checking bench           -> failures (and gain_cK_db, checks)
#   logic/reset_tb.sv  the reset test from unknown pins  -> unknown_outputs (and outputs_checked)
#
#   bash logic/run_logic.sh
# Works in $SIGNOFF_DIR when signoff runs it, else in build/logic. VGA_MODEL may name another
# model source (default model/vga_model.sv). Exits non-zero if iverilog or vvp is missing, a
# source is missing, a bench does not compile or does not run to its end, or a figure line is
# missing: a check that can't run never prints 0.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"
fail() { echo "run_logic.sh: $*" >&2; exit 1; }

OUT=${SIGNOFF_DIR:-$ROOT/build/logic}
MODEL=${VGA_MODEL:-$ROOT/model/vga_model.sv}
mkdir -p "$OUT"

for t in iverilog vvp python3; do
  command -v "$t" >/dev/null || fail "$t not found"
done
for f in rtl/decoder.sv "$MODEL" logic/logic_tb.sv logic/reset_tb.sv logic/harness.svh; do
  [ -f "$f" ] || fail "no $f"
done

# bench NAME: compile and run logic/NAME.sv into $OUT/NAME.log
bench() {
  rm -f "$OUT/$1.vvp" "$OUT/$1.log"
  iverilog -g2012 -Wall -I logic -o "$OUT/$1.vvp" rtl/decoder.sv "$MODEL" "logic/$1.sv" \
    >"$OUT/$1.compile.log" 2>&1 || { cat "$OUT/$1.compile.log" >&2; fail "$1 does not compile"; }
  vvp -n "$OUT/$1.vvp" >"$OUT/$1.log" 2>&1 || { tail -20 "$OUT/$1.log" >&2; fail "$1 failed in vvp"; }
  grep -E '^(FAIL|UNKNOWN)' "$OUT/$1.log" | head -40 >&2 || true
}

bench logic_tb
bench reset_tb
python3 logic/logic_figures.py "$OUT/logic_tb.log" "logic_tb done" checks=1472 failures
python3 logic/logic_figures.py "$OUT/reset_tb.log" "reset_tb done" outputs_checked=162 unknown_outputs
