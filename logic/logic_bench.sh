#!/bin/sh
# Sequencer logic benches
set -eu

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
common="rtl/sequencer.sv"
model="model/channel_model.sv model/channel_bus.sv logic/output_check.sv"
bench_sources="$common $model logic/channel_bench.sv"
bus_sources="$common $model logic/bus_bench.sv"
reset_sources="$common logic/reset_test.sv"

# Stop on a missing source
for file in $bench_sources $bus_sources $reset_sources logic/check_figures.sh; do
  test -f "$file" || { echo "error: missing source $file" >&2; exit 1; }
done

# Compile the benches from source
echo "compile channel_bench into $work"
iverilog -g2012 -Wall -s channel_bench -o "$work/channel_bench.vvp" $bench_sources
echo "compile bus_bench into $work"
iverilog -g2012 -Wall -s bus_bench -o "$work/bus_bench.vvp" $bus_sources
echo "compile reset_test into $work"
iverilog -g2012 -Wall -s reset_test -o "$work/reset_test.vvp" $reset_sources

# Run each bench to its log, then show the log
# The log is written first and printed after, because sh has no pipefail and
# the exit status of vvp must not be lost in a pipe.
for bench in channel_bench bus_bench reset_test; do
  echo "run $bench"
  status=0
  vvp -n "$work/$bench.vvp" >"$work/$bench.log" 2>&1 || status=$?
  cat "$work/$bench.log"
  test "$status" -eq 0 || { echo "error: $bench exited with $status" >&2; exit 1; }
done

# Require every figure once
sh logic/check_figures.sh "$work/channel_bench.log" channel_failures channel_checks:positive
sh logic/check_figures.sh "$work/bus_bench.log" bus_failures bus_checks:positive
sh logic/check_figures.sh "$work/reset_test.log" unknown_outputs reset_samples:positive

# Add both benches into the figures that the logic row judges
figure() {
  sed -n -E "s/^$2 = ([0-9]+)\$/\1/p" "$work/$1.log"
}
checks=$(($(figure channel_bench channel_checks) + $(figure bus_bench bus_checks)))
failures=$(($(figure channel_bench channel_failures) + $(figure bus_bench bus_failures)))
echo "checks = $checks"
echo "failures = $failures"
