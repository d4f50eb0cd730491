#!/usr/bin/env bash
# closed loop at the corner signoff names: a band override to 7 at 800 MHz through the register
# port, then the logic's recovery once the line has swallowed the clock
set -euo pipefail
source benches/common.sh

if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "recovery bench: no mismatch samples are defined" >&2
    exit 1
fi

bench_build cosim recovery-measure

period=1.25e-9
bench_folder "$run"
rm -f loop.txt trace.txt
"$root/benches/loop/recovery_stimulus.sh" "$period" 0.9 > stimulus.spice
bench_ngspice loop loop.sp ngspice.log
echo "ngspice_cpu_s = $cpu_total"
"$root/build/bin/recovery_measure" trace.txt --loop loop.txt --vdd "$vdd" \
    --flags-ns "$("$root/benches/loop/recovery_stimulus.sh" "$period" 0.9 flags)"
