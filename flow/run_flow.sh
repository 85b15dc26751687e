#!/bin/sh
# Sequencer through the stock flow on sky130hd
set -eu

ROOT=$(pwd)
WORK=$ROOT/build/flow
CONFIG=$ROOT/flow/config.mk
RESULTS=$WORK/results/sky130hd/sequencer/base
LOGS=$WORK/logs/sky130hd/sequencer/base
REPORTS=$WORK/reports/sky130hd/sequencer/base

fail() {
  echo "error: $*" >&2
  exit 1
}

# Check the tools and the flow
for tool in make openroad yosys sta klayout python3 timeout; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no flow Makefile under $FLOW_HOME"
[ -f "$CONFIG" ] || fail "run from the project root, $CONFIG is missing"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# Start from an empty work folder, so nothing of an earlier run is reused
rm -rf "$WORK"
mkdir -p "$WORK"

# Run synthesis to the final layout
echo "flow: synthesis, floorplan, placement, clock tree, routing and finish in $WORK"
start=$(date +%s)
if ! timeout 1200 make --no-print-directory -C "$WORK" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$CONFIG" WORK_HOME="$WORK" NUM_CORES=2 >"$WORK/flow.log" 2>&1; then
  tail -n 30 "$WORK/flow.log" >&2
  fail "the flow failed or timed out, see $WORK/flow.log"
fi
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$RESULTS/$file" ] || fail "the flow wrote no $RESULTS/$file"
done
echo "flow: finished in $(( $(date +%s) - start )) s"
grep -h "^Design area" "$LOGS/6_report.log" | sed 's/^/flow: /' || true

# Time the routed design one corner at a time
# The flow's own SPEF has nominal wires, so each corner gets its own
# extraction: the maximum RC rules at the slow corner and the minimum at the fast.
for corner in slow fast; do
  upper=$(echo "$corner" | tr a-z A-Z)
  case $corner in
    slow) rc=max ;;
    fast) rc=min ;;
  esac
  rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre
  [ -f "$rules" ] || fail "no extraction rules $rules"
  spef=$WORK/6_final_$rc.spef
  echo "flow: extraction with the $rc rules for the $corner corner"
  FLOW_RESULTS=$RESULTS FLOW_RCX_RULES=$rules FLOW_SPEF=$spef \
    timeout 300 openroad -no_init -no_splash -exit "$ROOT/flow/extract.tcl" >"$WORK/extract_$rc.log" 2>&1 ||
    fail "extraction with the $rc rules failed, see $WORK/extract_$rc.log"
  [ -s "$spef" ] || fail "extraction with the $rc rules wrote no $spef"

  liberty=$(make -s --no-print-directory -C "$WORK" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" \
    WORK_HOME="$WORK" "print-${upper}_LIB_FILES" | sed -n "s/^${upper}_LIB_FILES: //p")
  [ -n "$liberty" ] || fail "the flow configuration names no ${upper}_LIB_FILES"
  echo "flow: timing at the $corner corner with $liberty"
  FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$RESULTS FLOW_SDC=$ROOT/flow/sequencer.sdc \
    FLOW_RC_CORNER=$rc FLOW_SPEF=$spef \
    timeout 300 sta -no_init -no_splash -exit "$ROOT/flow/timing.tcl" >"$WORK/timing_$corner.log" 2>&1 ||
    fail "timing at the $corner corner failed, see $WORK/timing_$corner.log"
done

# Check antennas on the routed design
echo "flow: antenna check"
FLOW_RESULTS=$RESULTS timeout 300 openroad -no_init -no_splash -exit "$ROOT/flow/antennas.tcl" \
  >"$WORK/antennas.log" 2>&1 || fail "the antenna check failed, see $WORK/antennas.log"

# Read the figures
python3 "$ROOT/flow/figures.py" \
  --slow "$WORK/timing_slow.log" --fast "$WORK/timing_fast.log" \
  --drc "$REPORTS/5_route_drc.rpt" --route-log "$LOGS/5_2_route.log" \
  --antennas "$WORK/antennas.log"
