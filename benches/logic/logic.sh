#!/usr/bin/env bash
# logic bench: the Icarus reset test of dll_ctrl, then the self-checking cases around the model
set -euo pipefail
run=${SIGNOFF_DIR:?}
mkdir -p "$run" build

# figure NAME FILE: the number printed as "NAME = number", or nothing
figure() { sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2"; }

# reset test
log="$run/reset_test.log"
iverilog -g2012 -I tests/logic -o "$run/reset_test.vvp" tests/logic/reset_test.sv rtl/dll_ctrl.sv
if ! vvp -n "$run/reset_test.vvp" > "$log" 2>&1; then
    cat "$log" >&2
    echo "logic bench: the reset test did not finish" >&2
    exit 1
fi
unknown=$(figure unknown_outputs "$log")
reset_failures=$(figure reset_failures "$log")
if [ -z "$unknown" ] || [ -z "$reset_failures" ]; then
    cat "$log" >&2
    echo "logic bench: no figures in the reset test's output" >&2
    exit 1
fi
grep -E '^(FAIL|UNKNOWN) ' "$log" >&2 || true

# cases around the model
flock build/.build.lock make -s logic-bench >&2
cases="$run/logic_bench.txt"
if ! build/bin/logic_bench tests/cases > "$cases" 2> "$run/logic_bench.log"; then
    cat "$run/logic_bench.log" >&2
    echo "logic bench: the model cases did not run" >&2
    exit 1
fi
cat "$run/logic_bench.log" >&2
case_failures=$(figure failures "$cases")
if [ -z "$case_failures" ]; then
    echo "logic bench: no failures figure from the model cases" >&2
    exit 1
fi

echo "unknown_outputs = $unknown"
echo "reset_failures = $reset_failures"
echo "case_failures = $case_failures"
echo "failures = $((case_failures + reset_failures))"
