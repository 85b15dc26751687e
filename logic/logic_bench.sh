#!/bin/sh
# Sequencer logic benches
set -eu

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
common="rtl/sequencer.sv"
bench_sources="$common model/channel_model.sv logic/output_check.sv logic/channel_bench.sv"
reset_sources="$common logic/reset_test.sv"

# Stop on a missing source
for file in $bench_sources $reset_sources logic/check_figures.sh; do
  test -f "$file" || { echo "error: missing source $file" >&2; exit 1; }
done

# Compile both benches from source
echo "compile channel_bench into $work"
iverilog -g2012 -Wall -s channel_bench -o "$work/channel_bench.vvp" $bench_sources
echo "compile reset_test into $work"
iverilog -g2012 -Wall -s reset_test -o "$work/reset_test.vvp" $reset_sources

# Run each bench to its log, then show the log
# The log is written first and printed after, because sh has no pipefail and
# the exit status of vvp must not be lost in a pipe.
echo "run channel_bench"
status=0
vvp -n "$work/channel_bench.vvp" >"$work/channel_bench.log" 2>&1 || status=$?
cat "$work/channel_bench.log"
test "$status" -eq 0 || { echo "error: channel_bench exited with $status" >&2; exit 1; }

echo "run reset_test"
vvp -n "$work/reset_test.vvp" >"$work/reset_test.log" 2>&1 || status=$?
cat "$work/reset_test.log"
test "$status" -eq 0 || { echo "error: reset_test exited with $status" >&2; exit 1; }

# Require every figure once
sh logic/check_figures.sh "$work/channel_bench.log" failures checks:positive
sh logic/check_figures.sh "$work/reset_test.log" unknown_outputs reset_samples:positive
