#!/usr/bin/env bash
# line bench: receiver, line and tap buffers with the tap loads of strobe_dll, at the corner signoff names
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
corner=${SIGNOFF_CORNER:?}
vdd=${SIGNOFF_VDD:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
period=1.25e-9

# corners run side by side, so one build at a time
mkdir -p "$root/build"
flock "$root/build/.build.lock" make -s -C "$root" line-measure >&2
measure="$root/build/bin/line_measure"

cd "$run"
# signoff may already have written them here under the same names
for pair in "$SIGNOFF_HEADER header.spice" "$SIGNOFF_NETLIST cells.spice"; do
    read -r source target <<<"$pair"
    [ "$(realpath "$source")" = "$(realpath -m "$target")" ] || cp "$source" "$target"
done
ln -sfn "$root/spice" spice
ln -sfn "$root/benches" benches
rm -f sweep_1?? lock_1??

cpu_total=0
run_deck() {
    cp "$root/benches/line/$1" "$1"
    "$root/benches/run_ngspice.sh" "$1" "$2" || return 1
    read -r cpu wall < "$2.time"
    echo "line bench: $1 at $corner, ngspice ${cpu} s CPU, ${wall} s wall" >&2
    cpu_total=$(awk -v a="$cpu_total" -v b="$cpu" 'BEGIN { print a + b }')
}

# A mismatch sample measures only the spacing at the default input, from the middle of band 1.
if [ -n "${SIGNOFF_SEED:-}" ]; then
    printf '.csparam start_band=1\n.csparam start_vctl=0.85\n.csparam start_gain=1e-9\n' > start.spice
    printf '.csparam first_condition=0\n.csparam conditions=1\n' >> start.spice
    run_deck line_lock.sp lock.log
    "$measure" lock --period "$period" --vdd "$vdd" --conditions 1 --edge 20 --spacing-only .
    echo "ngspice_cpu_s = $cpu_total"
    exit 0
fi

run_deck line_sweep.sp sweep.log
"$measure" sweep --period "$period" --vdd "$vdd" --start plan.spice .

# default input, then the corners of the input range in a run of their own
{ cat plan.spice; printf '.csparam first_condition=0\n.csparam conditions=1\n'; } > start.spice
run_deck line_lock.sp lock.log
{ cat plan.spice; printf '.csparam first_condition=1\n.csparam conditions=5\n'; } > start.spice
if ! run_deck line_lock.sp corners.log; then
    "$measure" lock --period "$period" --vdd "$vdd" --conditions 1 --edge 20 . >&2 || true
    echo "line bench: the line did not lock at every corner of the input range, see corners.log" >&2
    exit 1
fi
"$measure" lock --period "$period" --vdd "$vdd" --conditions 5 --edge 20 .
echo "ngspice_cpu_s = $cpu_total"
