#!/usr/bin/env bash
# closed-loop run of the whole strobe_dll with dll_ctrl in d_cosim, at the corner signoff names
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
corner=${SIGNOFF_CORNER:?}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"

if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "loop bench: no mismatch samples are defined for the closed loop" >&2
    exit 1
fi

# corners run side by side, so one build at a time
mkdir -p "$root/build"
flock "$root/build/.build.lock" make -s -C "$root" cosim measure >&2

period=1.25e-9
# band override that holds 1.25 ns near mid-window at each corner, from the delay-line deck
case "$corner" in
    tt) band=${LOOP_BAND:-1} ;;
    ss) band=${LOOP_BAND:-0} ;;
    ff) band=${LOOP_BAND:-2} ;;
    *) echo "loop bench: no band chosen for corner $corner" >&2; exit 1 ;;
esac

cd "$run"
# signoff may already have written them here under the same names
for pair in "$SIGNOFF_HEADER header.spice" "$SIGNOFF_NETLIST cells.spice"; do
    read -r source target <<<"$pair"
    [ "$(realpath "$source")" = "$(realpath -m "$target")" ] || cp "$source" "$target"
done
ln -sfn "$root/spice" spice
ln -sfn "$root/benches" benches
ln -sfn "$root/build" build
ln -sfn "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" stdcells.spice

"$root/benches/loop/stimulus.sh" "$period" "$band" > stimulus.spice

cp "$root/benches/loop/loop.sp" loop.sp
"$root/benches/run_ngspice.sh" loop.sp ngspice.log
read -r cpu wall < ngspice.log.time
echo "loop bench: corner $corner band $band, ngspice ${cpu} s CPU, ${wall} s wall" >&2
echo "ngspice_cpu_s = $cpu"

"$root/build/bin/loop_measure" loop.txt --period "$period" --vdd "$vdd"
