#!/usr/bin/env bash
# closed-loop run of the whole strobe_dll with dll_ctrl in d_cosim at the corner signoff names
set -euo pipefail
source benches/common.sh
source benches/model/fit.sh

if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "loop bench: no mismatch samples are defined for the closed loop" >&2
    exit 1
fi

bench_build cosim measure band-choice model-fit model-step

period=1.25e-9
bench_folder "$run"

# The relock is written at the band of the line fit that holds 1.25 ns nearest mid-window, and
# vctl starts where the fit puts that band's delay a tenth of a period late. The start gate's
# first DN pulse then takes vctl about 120 mV lower, which a larger offset would carry past the
# window's low level.
fit_line_stage fit "$period"
read -r band lock _ start < <(fit_band_choice fit "$period" 0 0.1) ||
    { echo "loop bench: no band holds $period s inside the window at $corner" >&2; exit 1; }
[ "$start" != none ] || { echo "loop bench: no late start in band $band at $corner" >&2; exit 1; }
"$root/benches/loop/stimulus.sh" "$period" "$band" "$start" > stimulus.spice
echo "loop bench: band $band, lock point $lock V, start $start V" >&2

# the transistor run beside the model's own fit at the corner
bench_spawn loop loop.sp ngspice.log .
fit_stage model
bench_join
echo "ngspice_cpu_s = $cpu_total"

# the model from the transistors' lock point at the run's band, given the same period step and
# canceller state
read -r step_time step_ratio < <("$root/benches/loop/stimulus.sh" "$period" "$band" "$start" step)
bypass=()
[ "${LOOP_CANCELLER:-on}" = on ] || bypass=(--bypass)
measure=("$root/build/bin/loop_measure" loop.txt --period "$period" --vdd "$vdd" --step-time "$step_time"
    --step-ratio "$step_ratio" "${bypass[@]}")
lock_vctl=$("${measure[@]}" | sed -n 's/^lock_vctl_v = //p')
[ -n "$lock_vctl" ] || { echo "loop bench: the transistor run gave no lock vctl" >&2; exit 1; }
model_step=$("$root/build/bin/model_step" model/fit.txt --band "$band" --period "$period" --fraction "$step_ratio" \
    --vctl "$lock_vctl" "${bypass[@]}")
echo "$model_step"
model_settle=$(sed -n 's/^model_step_settle_ns = //p' <<< "$model_step")
[ -n "$model_settle" ] || { echo "loop bench: the model printed no settling time" >&2; exit 1; }
"${measure[@]}" --model-settle-ns "$model_settle"
