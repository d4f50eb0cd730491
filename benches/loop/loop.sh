#!/usr/bin/env bash
# closed-loop run of the whole strobe_dll with dll_ctrl in d_cosim, at the corner signoff names
set -euo pipefail
source benches/common.sh

if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "loop bench: no mismatch samples are defined for the closed loop" >&2
    exit 1
fi

bench_build cosim measure

period=1.25e-9
# band override that holds 1.25 ns near mid-window at each corner, from the delay-line deck
case "$corner" in
    tt) band=${LOOP_BAND:-1} ;;
    ss) band=${LOOP_BAND:-0} ;;
    ff) band=${LOOP_BAND:-2} ;;
    *) echo "loop bench: no band chosen for corner $corner" >&2; exit 1 ;;
esac

bench_folder "$run"
"$root/benches/loop/stimulus.sh" "$period" "$band" > stimulus.spice
echo "loop bench: band $band" >&2
bench_ngspice loop loop.sp ngspice.log
echo "ngspice_cpu_s = $cpu_total"

"$root/build/bin/loop_measure" loop.txt --period "$period" --vdd "$vdd"
