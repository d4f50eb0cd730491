#!/usr/bin/env bash
# logic bench: the Icarus reset test of dll_ctrl
set -euo pipefail
run=${SIGNOFF_DIR:?}
mkdir -p "$run"

# reset test
log="$run/reset_test.log"
iverilog -g2012 -o "$run/reset_test.vvp" tests/logic/reset_test.sv rtl/dll_ctrl.sv
if ! vvp -n "$run/reset_test.vvp" > "$log" 2>&1; then
    cat "$log" >&2
    echo "logic bench: the reset test did not finish" >&2
    exit 1
fi
figure() { sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$log"; }
unknown=$(figure unknown_outputs)
reset_failures=$(figure reset_failures)
if [ -z "$unknown" ] || [ -z "$reset_failures" ]; then
    cat "$log" >&2
    echo "logic bench: no figures in the reset test's output" >&2
    exit 1
fi
grep -E '^(FAIL|UNKNOWN) ' "$log" >&2 || true

echo "unknown_outputs = $unknown"
echo "reset_failures = $reset_failures"
