#!/usr/bin/env bash
# line bench: receiver, line and tap buffers with the tap loads of strobe_dll, at the corner signoff names
set -euo pipefail
source benches/common.sh
period=1.25e-9

bench_build line-measure
measure="$root/build/bin/line_measure"

bench_folder "$run"
rm -f sweep_1?? lock_1??

# A mismatch sample measures only the spacing at the default input, from the middle of band 1.
if [ -n "${SIGNOFF_SEED:-}" ]; then
    printf '.csparam start_band=1\n.csparam start_vctl=0.85\n.csparam start_gain=1e-9\n' > start.spice
    printf '.csparam first_condition=0\n.csparam conditions=1\n' >> start.spice
    bench_ngspice line line_lock.sp lock.log
    "$measure" lock --period "$period" --vdd "$vdd" --conditions 1 --edge 20 --spacing-only .
    echo "ngspice_cpu_s = $cpu_total"
    exit 0
fi

bench_ngspice line line_sweep.sp sweep.log
"$measure" sweep --period "$period" --vdd "$vdd" --start plan.spice .

# default input, then the corners of the input range in a run of their own
{ cat plan.spice; printf '.csparam first_condition=0\n.csparam conditions=1\n'; } > start.spice
bench_ngspice line line_lock.sp lock.log
{ cat plan.spice; printf '.csparam first_condition=1\n.csparam conditions=5\n'; } > start.spice
if ! bench_ngspice line line_lock.sp corners.log; then
    "$measure" lock --period "$period" --vdd "$vdd" --conditions 1 --edge 20 . >&2 || true
    echo "line bench: the line did not lock at every corner of the input range, see corners.log" >&2
    exit 1
fi
"$measure" lock --period "$period" --vdd "$vdd" --conditions 5 --edge 20 .
echo "ngspice_cpu_s = $cpu_total"
