#!/usr/bin/env bash
# pfd, pump and canceller in the closed loop at 800 MHz, at the corner signoff names
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
corner=${SIGNOFF_CORNER:?}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "pump bench: no mismatch samples are defined" >&2
    exit 1
fi

mkdir -p "$root/build"
flock "$root/build/.build.lock" make -s -C "$root" pump-measure >&2

period=1.25e-9
enable_time=150e-9
stop=450e-9
# band that holds 1.25 ns, and vctl 25 to 40 mV above its lock point, since the
# start gate's first DN pulse lasts nearly a period
case "$corner" in
    tt) band=1 vctl=0.94 ;;
    ss) band=0 vctl=0.99 ;;
    ff) band=2 vctl=0.91 ;;
    *) echo "pump bench: no band chosen for corner $corner" >&2; exit 1 ;;
esac

cd "$run"
for pair in "$SIGNOFF_HEADER header.spice" "$SIGNOFF_NETLIST cells.spice"; do
    read -r source target <<<"$pair"
    [ "$(realpath "$source")" = "$(realpath -m "$target")" ] || cp "$source" "$target"
done
ln -sfn "$root/spice" spice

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

cp "$root/benches/pump/gain.sp" gain.sp
"$root/benches/run_ngspice.sh" gain.sp gain.log
cp "$root/benches/pump/loop.sp" loop.sp
"$root/benches/run_ngspice.sh" loop.sp loop.log

read -r gain_cpu gain_wall < gain.log.time
read -r loop_cpu loop_wall < loop.log.time
echo "pump bench: corner $corner band $band, ngspice ${gain_cpu} + ${loop_cpu} s CPU" >&2
echo "ngspice_cpu_s = $(awk -v a="$gain_cpu" -v b="$loop_cpu" 'BEGIN { print a + b }')"

names='gain_vctl_low|gain_vctl_high|bypass_step_low_mv|bypass_step_high_mv|charge_gain_low|charge_gain_high|charge_gain'
found=$(grep -cE "^($names) = " gain.log || true)
if [ "$found" -ne 7 ]; then
    echo "pump bench: the gain deck printed $found of 7 figures" >&2
    exit 1
fi
grep -E "^($names) = " gain.log

"$root/build/bin/pump_measure" loop.txt --period "$period" --vdd "$vdd" --enable-time "$enable_time"
