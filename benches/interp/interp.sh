#!/usr/bin/env bash
# both interpolators on the line at 800 and 400 MHz, at the corner signoff names
set -euo pipefail
source benches/common.sh

if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "interp bench: no mismatch samples are defined" >&2
    exit 1
fi

bench_build interp-measure

# the two rates side by side, each in a folder of its own
cd "$run"
for rate in 800 400; do
    case $rate in
        800) period=1.25e-9 mode=fast ;;
        400) period=2.5e-9 mode=slow ;;
    esac
    mkdir -p "run_$rate"
    bash "$root/benches/interp/stimulus.sh" "$mode" "$period" "run_$rate/schedule.txt" > "run_$rate/stimulus.spice"
    bench_spawn interp interp.sp ngspice.log "run_$rate"
done
bench_join
for rate in 800 400; do
    for name in line_band line_vctl_v line_delay_error_ps; do
        value=$(sed -n "s/^$name = //p" "run_$rate/ngspice.log" | tail -1)
        [ -n "$value" ] || { echo "interp bench: ngspice printed no $name at $rate MHz" >&2; exit 1; }
        echo "${name/line_/line_${rate}_} = $value"
    done
    [ -s "run_$rate/run.txt" ] || { echo "interp bench: no waveform at $rate MHz" >&2; exit 1; }
done
echo "ngspice_cpu_s = $cpu_total"

"$root/build/bin/interp_measure" "$vdd" run_800/run.txt run_800/schedule.txt run_400/run.txt run_400/schedule.txt
