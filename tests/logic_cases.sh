#!/bin/sh
# Logic bench cases
set -u

work=build/logic_cases
mkdir -p "$work"
passed=0
failed=0

record() {
  if [ "$1" -eq 0 ]; then
    passed=$((passed + 1))
    echo "PASS $2"
  else
    failed=$((failed + 1))
    echo "FAIL $2"
  fi
}

# Replay each output case through the validity check
if iverilog -g2012 -Wall -s output_check_tb -o "$work/output_check_tb.vvp" \
  logic/output_check.sv tests/output_check_tb.sv; then
  for case_file in tests/cases/logic_output_*.txt; do
    vvp -n "$work/output_check_tb.vvp" +case="$case_file" >"$work/case.log" 2>&1
    record $? "$case_file"
  done
else
  record 1 "compile output_check_tb"
fi

# Read each log case, which states in its first line whether it must pass
# A bus bench case is read for the bus bench's figures, any other for the channel bench's.
for case_file in tests/cases/logic_log_*.txt; do
  expected=$(sed -n '1s/^# expect //p' "$case_file")
  case "$case_file" in
    *logic_log_bus_*) names="bus_failures bus_checks:positive" ;;
    *) names="channel_failures channel_checks:positive" ;;
  esac
  sh logic/check_figures.sh "$case_file" $names >"$work/case.log" 2>&1
  status=$?
  case "$expected" in
    pass) test "$status" -eq 0; record $? "$case_file (expected to pass)" ;;
    fail) test "$status" -eq 1; record $? "$case_file (expected to fail)" ;;
    *) record 1 "$case_file states no expectation" ;;
  esac
done
sh logic/check_figures.sh "$work/absent.log" failures >"$work/case.log" 2>&1
test $? -eq 1
record $? "absent log (expected to fail)"

# Run the reset test on stand-ins with a known count of unknown samples
run_reset() {
  iverilog -g2012 -Wall -s reset_test -o "$work/reset_test.vvp" "$1" logic/reset_test.sv &&
    vvp -n "$work/reset_test.vvp" >"$work/reset_test.log" 2>&1 || return 1
  samples=$(sed -n 's/^reset_samples = \([0-9][0-9]*\)$/\1/p' "$work/reset_test.log")
  unknowns=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset_test.log")
  test -n "$samples" && test -n "$unknowns" && test "$samples" -gt 0
}
if run_reset tests/cases/logic_sequencer_floating.sv; then
  test "$unknowns" -eq "$samples"
  record $? "floating ready counted in every sample ($unknowns of $samples)"
else
  record 1 "reset test on the floating stand-in"
fi
if run_reset tests/cases/logic_sequencer_known.sv; then
  test "$unknowns" -eq 0
  record $? "known outputs give no unknown sample ($unknowns of $samples)"
else
  record 1 "reset test on the known stand-in"
fi

echo "$passed passed, $failed failed"
test "$failed" -eq 0 && test "$passed" -gt 0
