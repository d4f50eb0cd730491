# sourced by the transistor benches from the project's root, after set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?}
corner=${SIGNOFF_CORNER:?}
vdd=${SIGNOFF_VDD:?}
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
cpu_total=0
nodesets_made=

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
    if [ "$(pwd -P)" = "$(realpath -m "$run")" ]; then
        [ -n "$nodesets_made" ] || bench_nodesets
    else
        cp "$(realpath -m "$run")/nodeset.spice" nodeset.spice
    fi
}

# The line's operating point at the corner, written once a bench run as nodesets for every deck
# on line_dut.spice. Without them each transient of those decks found its operating point by
# gmin stepping, about 1,500 Newton iterations against 7 to 100 from the nodesets, because the
# receiver's common-mode loop and the stage latches keep plain Newton from converging.
bench_nodesets() {
    rm -f op.txt nodeset.spice
    bench_ngspice line line_op.sp op.log || return 1
    awk 'NF == 3 && $2 == "=" && $1 !~ /#/ { printf ".nodeset v(%s)=%s\n", $1, $3 }' op.txt > nodeset.spice
    if [ "$(wc -l < nodeset.spice)" -lt 100 ]; then
        echo "bench: the line's operating point gave $(wc -l < nodeset.spice) node voltages at $corner" >&2
        return 1
    fi
    nodesets_made=1
}

# deck from the bench's folder, run in the current folder once a core is free; its CPU adds to cpu_total
bench_ngspice() {
    local bench=$1 deck=$2 log=$3 cpu wall
    bench_wait_core
    cp "$root/benches/$bench/$deck" "$deck"
    "$root/benches/run_ngspice.sh" "$deck" "$log" || return 1
    read -r cpu wall < "$log.time"
    echo "$bench bench: $deck at $corner, ngspice $cpu s CPU, $wall s wall" >&2
    cpu_total=$(awk -v a="$cpu_total" -v b="$cpu" 'BEGIN { print a + b }')
}

# Decks of a bench that do not depend on one another run side by side, and every deck waits
# until fewer ngspice runs than cores are going on the machine, because signoff runs several
# benches at once and a deck took about a quarter more CPU with twice as many runs as cores,
# and until the machine has memory free for it (memory_free_mb).
# BENCH_JOBS, when set, also caps the bench's own decks at once on a machine shared with others.
# Every transistor bench runs ngspice through run_ngspice.sh, whose processes are counted
# by their command line (their name is bash's).
bench_jobs=()

# grep exits 1 when none runs and 2 when a process ends while it reads, so the count alone
# is the answer
ngspice_running() {
    grep -las 'benches/run_ngspice[.]sh' /proc/[0-9]*/cmdline | wc -l || true
}

# signoff sets OMP_NUM_THREADS=1, which nproc would take for the core count
bench_cores() {
    env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc
}

# Memory that a new deck may take, in MB: the kernel's MemAvailable, or less where the bench's
# memory cgroup (v2 or v1) has a limit, with its inactive file pages counted as free.
memory_free_mb() {
    local free path="" dir="" limit="" used=0 inactive=0 bound
    free=$(awk '/^MemAvailable:/ { print int($2 / 1024) }' /proc/meminfo)
    path=$(sed -n 's/^0::\(.*\)$/\1/p' /proc/self/cgroup 2>/dev/null || true)
    if [ -n "$path" ] && [ -r "/sys/fs/cgroup$path/memory.max" ]; then
        dir=/sys/fs/cgroup$path
        limit=$(cat "$dir/memory.max") used=$(cat "$dir/memory.current")
        inactive=$(awk '$1 == "inactive_file" { print $2 }' "$dir/memory.stat")
    else
        path=$(sed -n 's/^[0-9]*:memory:\(.*\)$/\1/p' /proc/self/cgroup 2>/dev/null || true)
        if [ -n "$path" ] && [ -r "/sys/fs/cgroup/memory$path/memory.limit_in_bytes" ]; then
            dir=/sys/fs/cgroup/memory$path
            limit=$(cat "$dir/memory.limit_in_bytes") used=$(cat "$dir/memory.usage_in_bytes")
            inactive=$(awk '$1 == "total_inactive_file" { print $2 }' "$dir/memory.stat")
        fi
    fi
    # an unlimited cgroup shows "max" (v2) or a number near 2^63 (v1)
    if [[ "$limit" =~ ^[0-9]+$ ]] && [ ${#limit} -lt 16 ]; then
        bound=$(( (limit - used + ${inactive:-0}) / 1048576 ))
        [ "$bound" -ge "$free" ] || free=$bound
    fi
    echo "$free"
}

# The loop deck holds about 1.5 GB and the other decks 0.5 to 0.9 GB, so a deck starts only with
# this much memory free, unless no deck is running, so that nothing waits for ever.
bench_memory_mb=2048

bench_wait_core() {
    local cores running
    cores=$(bench_cores)
    while :; do
        running=$(ngspice_running)
        if [ "$running" -lt "$cores" ]; then
            [ "$running" -gt 0 ] || break
            [ "$(memory_free_mb)" -lt "$bench_memory_mb" ] || break
        fi
        sleep 2
    done
}

# A spawned deck writes its exit status to LOG.rc when it ends. The status file, not the pid,
# says whether a deck is still running and how it ended: once a deck has ended, the kernel may
# give its pid to another process, and bash drops the saved status of a background pid that its
# own later fork reuses, after which "wait PID" reports that fork instead.
own_running() {
    local entry path n=0
    for entry in "${bench_jobs[@]}"; do
        IFS='|' read -r _ path _ <<< "$entry"
        [ -e "$path.rc" ] || n=$((n + 1))
    done
    echo "$n"
}

# deck from the bench's folder, run in the background in FOLDER: "." or a new folder made like
# the run folder
bench_spawn() {
    local bench=$1 deck=$2 log=$3 folder=$4
    while [ "$(own_running)" -ge "${BENCH_JOBS:-$(bench_cores)}" ]; do
        sleep 2
    done
    bench_wait_core
    # "." is the run folder, set up already, where other decks may be reading
    [ "$folder" = . ] || (bench_folder "$folder")
    cp "$root/benches/$bench/$deck" "$folder/$deck"
    rm -f "$folder/$log.rc"
    (cd "$folder" || exit 1
     status=0
     "$root/benches/run_ngspice.sh" "$deck" "$log" || status=$?
     echo "$status" > "$log.rc") &
    bench_jobs+=("$!|$(realpath -m "$folder/$log")|$bench|$deck")
    # long enough for the run to show in the count before the next one asks
    sleep 0.2
}

# waits for every spawned deck, or for those from index FIRST of bench_jobs on, which leaves the
# earlier ones running; adds their CPU to cpu_total; fails if any failed or left no status
bench_join() {
    local first=${1:-0} entry pid path bench deck cpu wall status failed=0
    for entry in "${bench_jobs[@]:$first}"; do
        IFS='|' read -r pid path bench deck <<< "$entry"
        # the deck has ended once wait returns, whatever status wait gives for a reused pid
        wait "$pid" 2>/dev/null || true
        status=$(cat "$path.rc" 2>/dev/null || echo none)
        if [ "$status" != 0 ]; then
            echo "$bench bench: $deck failed at $corner (exit status $status), see $path" >&2
            failed=1
            continue
        fi
        read -r cpu wall < "$path.time"
        echo "$bench bench: $deck at $corner, ngspice $cpu s CPU, $wall s wall" >&2
        cpu_total=$(awk -v a="$cpu_total" -v b="$cpu" 'BEGIN { print a + b }')
    done
    bench_jobs=("${bench_jobs[@]:0:$first}")
    return "$failed"
}

# bands.spice of one band's run in FOLDER, with EXTRA lines added; the fastest delay of band b is
# about 1.5 ns x (1 + 0.3 b) or less at every corner, which sizes the first transient of the run
bench_band_folder() {
    local folder=$1 band=$2 extra=${3:-}
    mkdir -p "$folder"
    { printf '.csparam first_band=%d\n.csparam last_band=%d\n.csparam dfast_start=%s\n' "$band" $((band + 1)) \
        "$(awk -v b="$band" 'BEGIN { print 1.5e-9 * (1 + 0.3 * b) }')"
      [ -z "$extra" ] || printf '%s\n' "$extra"; } > "$folder/bands.spice"
}

# one run of DECK a band, each in FOLDER_PREFIX<band>, with EXTRA lines added to its bands.spice
bench_spawn_bands() {
    local bench=$1 deck=$2 log=$3 prefix=$4 extra=${5:-} band
    for band in 0 1 2 3 4 5 6 7; do
        bench_band_folder "$prefix$band" "$band" "$extra"
        bench_spawn "$bench" "$deck" "$log" "$prefix$band"
    done
}
