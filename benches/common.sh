# sourced by the transistor benches from the project's root, after set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
corner=${SIGNOFF_CORNER:?}
vdd=${SIGNOFF_VDD:?}
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
cpu_total=0

# corners run side by side, so one build at a time
bench_build() {
    mkdir -p "$root/build"
    flock "$root/build/.build.lock" make -s -C "$root" "$@" >&2
}

# run folder with the corner's header and cells
# signoff may already have written them there under the same names
bench_folder() {
    mkdir -p "$1"
    cd "$1"
    [ "$header" = "$(realpath -m header.spice)" ] || cp "$header" header.spice
    [ "$netlist" = "$(realpath -m cells.spice)" ] || cp "$netlist" cells.spice
    ln -sfn "$root/spice" spice
    ln -sfn "$root/benches" benches
    ln -sfn "$root/build" build
    ln -sfn "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" stdcells.spice
}

# deck from the bench's folder, run in the current folder; its CPU adds to cpu_total
bench_ngspice() {
    local bench=$1 deck=$2 log=$3 cpu wall
    cp "$root/benches/$bench/$deck" "$deck"
    "$root/benches/run_ngspice.sh" "$deck" "$log" || return 1
    read -r cpu wall < "$log.time"
    echo "$bench bench: $deck at $corner, ngspice $cpu s CPU, $wall s wall" >&2
    cpu_total=$(awk -v a="$cpu_total" -v b="$cpu" 'BEGIN { print a + b }')
}
