#!/usr/bin/env bash
# ngspice in batch mode, failing on an error, an aborted transient or a failed measure
# usage: run_ngspice.sh DECK LOG; writes the CPU and wall seconds to LOG.time
set -uo pipefail
deck=$1
log=$2

if ! /usr/bin/time -o "$log.time" -f "%U %e" ngspice -b "$deck" > "$log" 2>&1; then
    tail -20 "$log" >&2
    echo "run_ngspice: ngspice exited non-zero on $deck" >&2
    exit 1
fi

# ngspice can print these and still exit 0
pattern='^error|fatal|timestep too small|simulation\(s\) aborted|simulation aborted|aborted at|failed!|out of interval|no such vector'
if grep -qiE "$pattern" "$log"; then
    grep -iE "$pattern" "$log" | head -10 >&2
    echo "run_ngspice: $deck did not run cleanly, see $log" >&2
    exit 1
fi
