#!/usr/bin/env bash
# pfd, pump and canceller in the closed loop at 800 MHz, at the corner signoff names
set -euo pipefail
source benches/common.sh
source benches/model/fit.sh

if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "pump bench: no mismatch samples are defined" >&2
    exit 1
fi

bench_build pump-measure band-choice

period=1.25e-9
enable_time=150e-9
# 200 ns after the enable: read at 350 ns in place of 450 ns, the ripple ratio and the offset
# with the canceller on moved by 0.0003 and 0.10 ps at ss, 0.0006 and 0.004 ps at ff and not at
# tt (clean-clone sign-off run of 2c115ed, its waveforms cut at 350 ns)
stop=350e-9

bench_folder "$run"

# Band that holds 1.25 ns nearest mid-window, and vctl 70 mV above the line fit's lock point,
# since the start gate's first DN pulse lasts nearly a period. The fit times one edge at 100 MHz,
# and at tt its lock point lies about 20 mV above the vctl at which this loop settles.
fit_line_stage band "$period"
read -r band lock vctl _ < <(fit_band_choice band "$period" 0.07) ||
    { echo "pump bench: no band holds $period s inside the window at $corner" >&2; exit 1; }

cat > loop_stimulus.spice <<END
.param period=$period
.param band0=$(( band & 1 )) band1=$(( (band >> 1) & 1 )) band2=$(( (band >> 2) & 1 ))
.param vctl_start=$vctl
.param arm_time=3n enable_time=$enable_time
.csparam step=10e-12
.csparam stop=$stop
END

cat > gain_stimulus.spice <<END
.param period=$period
.csparam stop=12e-9
.csparam low_start=0.59
.csparam high_start=1.19
END

echo "pump bench: band $band, lock point $lock V, start $vctl V" >&2
# the gain deck and the closed loop write files of their own names, side by side
bench_spawn pump gain.sp gain.log .
bench_spawn pump loop.sp loop.log .
bench_join
echo "ngspice_cpu_s = $cpu_total"

names='gain_vctl_low|gain_vctl_high|bypass_step_low_mv|bypass_step_high_mv|charge_gain_low|charge_gain_high|charge_gain'
found=$(grep -cE "^($names) = " gain.log || true)
if [ "$found" -ne 7 ]; then
    echo "pump bench: the gain deck printed $found of 7 figures" >&2
    exit 1
fi
grep -E "^($names) = " gain.log

"$root/build/bin/pump_measure" loop.txt --period "$period" --vdd "$vdd" --enable-time "$enable_time"
