#!/usr/bin/env bash
# both interpolators on the line at 800 and 400 MHz, at the corner signoff names
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
corner=${SIGNOFF_CORNER:?}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "interp bench: no mismatch samples are defined" >&2
    exit 1
fi

# corners run side by side, so one build at a time
mkdir -p "$root/build"
flock "$root/build/.build.lock" make -s -C "$root" interp-measure >&2

header=$(realpath "$SIGNOFF_HEADER")
netlist=$(realpath "$SIGNOFF_NETLIST")
cpu_total=0
for rate in 800 400; do
    case $rate in
        800) period=1.25e-9 mode=fast ;;
        400) period=2.5e-9 mode=slow ;;
    esac
    folder="$run/run_$rate"
    mkdir -p "$folder"
    cd "$folder"
    cp "$header" header.spice
    cp "$netlist" cells.spice
    ln -sfn "$root/spice" spice
    ln -sfn "$root/benches" benches
    ln -sfn "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" stdcells.spice
    bash "$root/benches/interp/stimulus.sh" "$mode" "$period" schedule.txt > stimulus.spice
    cp "$root/benches/interp/interp.sp" interp.sp

    "$root/benches/run_ngspice.sh" interp.sp ngspice.log
    read -r cpu wall < ngspice.log.time
    echo "interp bench: corner $corner, $rate MHz, ngspice ${cpu} s CPU, ${wall} s wall" >&2
    cpu_total=$(awk -v a="$cpu_total" -v b="$cpu" 'BEGIN { print a + b }')
    for name in line_band line_vctl_v line_delay_error_ps; do
        value=$(sed -n "s/^$name = //p" ngspice.log | tail -1)
        [ -n "$value" ] || { echo "interp bench: ngspice printed no $name at $rate MHz" >&2; exit 1; }
        echo "${name/line_/line_${rate}_} = $value"
    done
    [ -s run.txt ] || { echo "interp bench: no waveform at $rate MHz" >&2; exit 1; }
done
cd "$run"
echo "ngspice_cpu_s = $cpu_total"

"$root/build/bin/interp_measure" "$vdd" run_800/run.txt run_800/schedule.txt run_400/run.txt run_400/schedule.txt
