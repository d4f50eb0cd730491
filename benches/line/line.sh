#!/usr/bin/env bash
# line bench: receiver, line and tap buffers with the tap loads of strobe_dll, at the corner signoff names
set -euo pipefail
source benches/common.sh
period=1.25e-9

bench_build line-measure
measure="$root/build/bin/line_measure"

bench_folder "$run"
rm -f sweep_1?? lock_1??

# Every search stops within 2e-4 of a period (0.25 ps, in line_lock.sp). A delay off by a fraction
# e of the period lands whole on the step from fb to the next tap1, moving that step's error by
# 800 e %: at 8e-4 the corners of the input range at ss read up to 0.54 % apart (clean-clone
# sign-off run of 490f338), so no search stops earlier.

# A mismatch sample measures only the spacing at the default input, from the middle of band 1,
# with a first step at the delay gain of band 1 near 0.86 V (1.09 to 1.10 ns/V at tt, line bench).
if [ -n "${SIGNOFF_SEED:-}" ]; then
    printf '.csparam start_band=1\n.csparam start_vctl=0.85\n.csparam start_gain=1.1e-9\n' > start.spice
    printf '.csparam first_condition=0\n.csparam conditions=1\n' >> start.spice
    bench_ngspice line line_lock.sp lock.log
    "$measure" lock --period "$period" --vdd "$vdd" --conditions 1 --edge 20 --spacing-only .
    echo "ngspice_cpu_s = $cpu_total"
    exit 0
fi

# the window's levels at the corner, from the model bench's deck
# Every sweep point depends on them and the deck takes about a second, so it runs alone.
rm -f window levels.txt points.spice
bench_spawn model window_fit.sp window.log .
bench_join
"$measure" window --vdd "$vdd" --levels levels.txt --points points.spice .

# one run a band, side by side, at the table's points and the levels
rm -rf sweep_b? lock_c?
for band in 0 1 2 3 4 5 6 7; do
    mkdir -p "sweep_b$band"
    cp points.spice "sweep_b$band/"
done
bench_spawn_bands line line_sweep.sp sweep.log sweep_b
bench_join
mv sweep_b?/sweep_1?? .
"$measure" sweep --period "$period" --vdd "$vdd" --levels levels.txt --start plan.spice .

# the default input (condition 0) and the four corners of the input range, one run each, side by side
for condition in 0 1 2 3 4; do
    mkdir -p "lock_c$condition"
    { cat plan.spice; printf '.csparam first_condition=%d\n.csparam conditions=%d\n' "$condition" $((condition + 1)); } \
        > "lock_c$condition/start.spice"
    bench_spawn line line_lock.sp lock.log "lock_c$condition"
done
if ! bench_join; then
    mv lock_c?/lock_1?? . 2>/dev/null || true
    "$measure" lock --period "$period" --vdd "$vdd" --conditions 1 --edge 20 . >&2 || true
    echo "line bench: the line did not lock at every condition of the input range, see lock_c*/lock.log" >&2
    exit 1
fi
mv lock_c?/lock_1?? .
"$measure" lock --period "$period" --vdd "$vdd" --conditions 5 --edge 20 .
echo "ngspice_cpu_s = $cpu_total"
