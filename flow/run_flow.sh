#!/bin/bash
# redfern-vga: the decoder's logic view (rtl/decoder.sv) through the kit's stock OpenROAD flow
# (OpenROAD-flow-scripts at $FLOW_HOME, sky130hd; flow/config.mk, flow/constraint.sdc), then its
# figures: routing and antenna violations from the route log, worst slack (setup and hold, the
# worse) at the slow and the fast corner from an OpenROAD session on 6_final.odb with that
# corner's Liberty and the platform's RC (flow/slack.tcl, read by flow/flow_figures.py).
#
#   bash flow/run_flow.sh [OUT]
# OUT (absolute or from the project's root): default $SIGNOFF_DIR/flow when signoff runs it,
# else build/flow. It is emptied first. Prints slack_slow_ns, slack_fast_ns and violations
# (with their parts); exits non-zero if a tool is missing, the flow fails, or a file, log line
# or report is missing.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"
fail() { echo "run_flow.sh: $*" >&2; exit 1; }

if [ $# -ge 1 ]; then OUT=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then OUT=$SIGNOFF_DIR/flow
else OUT=build/flow
fi
case "$OUT" in /*) ;; *) OUT=$ROOT/$OUT ;; esac
[ "$(basename "$OUT")" = flow ] || fail "the output folder must be named flow (got $OUT)"

for t in make openroad yosys python3; do
  command -v "$t" >/dev/null || fail "$t not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME is not the flow's folder"

rm -rf "$OUT"
mkdir -p "$OUT"
ORFS=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$OUT")

# the flow's own names for its folders and the corners' files
vars=$("${ORFS[@]}" -s print-RESULTS_DIR print-LOG_DIR print-PLATFORM_DIR print-RCX_RULES \
       print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>/dev/null) || fail "the flow does not read flow/config.mk"
var() { sed -n "s/^$1: //p" <<<"$vars"; }
RESULTS=$(var RESULTS_DIR); LOGS=$(var LOG_DIR); PLATFORM_DIR=$(var PLATFORM_DIR)
RULES=$(var RCX_RULES); SLOW_LIB=$(var SLOW_LIB_FILES); FAST_LIB=$(var FAST_LIB_FILES)
for v in RESULTS LOGS PLATFORM_DIR RULES SLOW_LIB FAST_LIB; do
  [ -n "${!v}" ] || fail "the flow gave no $v"
done
[ -f "$SLOW_LIB" ] && [ -f "$FAST_LIB" ] || fail "a corner's Liberty is missing"

# the flow, two cores
echo "run_flow.sh: ${ORFS[*]} NUM_CORES=2 (log $OUT/flow.log)"
"${ORFS[@]}" NUM_CORES=2 >"$OUT/flow.log" 2>&1 || { tail -30 "$OUT/flow.log" >&2; fail "the flow failed"; }
[ -s "$RESULTS/6_final.odb" ] || fail "no $RESULTS/6_final.odb"
[ -s "$LOGS/5_2_route.log" ] || fail "no $LOGS/5_2_route.log"

# slack at each corner, in a session of its own
for corner in slow fast; do
  if [ $corner = slow ]; then lib=$SLOW_LIB; else lib=$FAST_LIB; fi
  SLACK_ODB=$RESULTS/6_final.odb SLACK_LIB=$lib SLACK_SDC=$ROOT/flow/constraint.sdc \
  SLACK_RC=$PLATFORM_DIR/setRC.tcl SLACK_RULES=$RULES SLACK_SPEF=$OUT/final_$corner.spef \
    openroad -no_init -exit "$ROOT/flow/slack.tcl" >"$OUT/slack_$corner.log" 2>&1 \
    || { tail -20 "$OUT/slack_$corner.log" >&2; fail "the $corner slack session failed"; }
done

python3 "$ROOT/flow/flow_figures.py" --route-log "$LOGS/5_2_route.log" \
  --slow "$OUT/slack_slow.log" --slow-lib "$(basename "$SLOW_LIB")" \
  --fast "$OUT/slack_fast.log" --fast-lib "$(basename "$FAST_LIB")"
