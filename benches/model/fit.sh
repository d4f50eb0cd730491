# fit stage of the model at the corner signoff names, sourced after benches/common.sh

fit_period=1.25e-9
fit_kick_cycle=8
fit_direct_current=100e-6
fit_direct_width=100e-12

# The records of the fit decks are kept for a corner under a key of everything the decks read:
# the corner's header, the cells, the project's netlists, the fit decks, this file and the
# runners. The model, pump and loop benches of one corner then run each fit deck once: one bench
# at a time writes a record and the others wait for it and copy it. model_fit always reads the
# records afresh.
fit_cache=$root/build/fit_cache
fit_line_records=('line_1??' line.log window window.log)
fit_other_records=('zero_1??' 'vctl_1???' pump_dc line_reset div8 vctl.log pump.log guard.log div8.log)

fit_cache_key() {
    {
        cat header.spice
        grep -v '^[*]' cells.spice
        readlink -f stdcells.spice
        cat "$root"/spice/*.spice "$root"/benches/model/*.sp "$root/benches/model/fit.sh" \
            "$root/benches/common.sh" "$root/benches/run_ngspice.sh"
    } | sha256sum | cut -c1-32
}

# copies record KIND (line or full) of KEY into the current folder; fails when there is none
fit_cache_take() {
    local key=$1 kind=$2
    [ -f "$fit_cache/$key/$kind/complete" ] || return 1
    find "$fit_cache/$key/$kind" -maxdepth 1 -type f ! -name complete -exec cp -p {} . \;
    echo "model fit: $kind records at $corner taken from $fit_cache/$key" >&2
}

# stores the current folder's files that match the globs after KEY and KIND as that record
fit_cache_put() {
    local key=$1 kind=$2 pattern file
    shift 2
    local staging
    mkdir -p "$fit_cache/$key"
    staging=$(mktemp -d "$fit_cache/$key/.staging.XXXXXX")
    for pattern in "$@"; do
        for file in $pattern; do
            [ -f "$file" ] || { echo "model fit: no $pattern to keep at $corner" >&2; rm -rf "$staging"; return 1; }
            cp -p "$file" "$staging/"
        done
    done
    touch "$staging/complete"
    rm -rf "$fit_cache/$key/$kind"
    mv "$staging" "$fit_cache/$key/$kind"
}

# holds the key's lock on descriptor 9 until fit_cache_unlock
fit_cache_lock() {
    mkdir -p "$fit_cache"
    exec 9> "$fit_cache/$1.lock"
    flock 9
}

fit_cache_unlock() {
    flock -u 9
    exec 9>&-
}

# Runs every fit deck in FOLDER ("." is the run folder), or takes their records from the
# corner's cache, and writes FOLDER/fit.txt. Decks that the caller spawned before go on beside
# the fit, and the caller joins them. With "keep_line", the line fit and window records that
# fit_line_stage left in FOLDER are used.
fit_stage() {
    local folder=$1 keep=${2:-} back=$PWD cells key first=${#bench_jobs[@]}
    cells=$(awk '/^\[library\]/ { inside = 1; next } /^\[/ { inside = 0 }
        inside { text = text $0 } END { print text }' "$root/signoff/dll.toml" |
        sed -n 's/.*cells *= *\[\([^]]*\)\].*/\1/p' | tr -d ' "')
    if [ -z "$cells" ]; then
        echo "model fit: no [library] cells in signoff/dll.toml" >&2
        return 1
    fi

    bench_folder "$folder"
    rm -f zero_1?? vctl_1??? pump_dc line_reset div8 fit.txt
    if [ "$keep" != keep_line ]; then
        rm -f line_1?? window
    elif ! ls line_1?? window > /dev/null 2>&1; then
        echo "model fit: no line fit or window record in $folder to keep" >&2
        return 1
    fi

    key=$(fit_cache_key)
    fit_cache_lock "$key"
    if ! fit_cache_take "$key" full; then
        local line_here=1
        if [ "$keep" != keep_line ] && ! fit_cache_take "$key" line; then
            line_here=0
            fit_line_spawn
        fi

        cat > vctl_stimulus.spice <<END
.param period=$fit_period
.param kick_cycle=$fit_kick_cycle
.param direct_current=$fit_direct_current direct_width=$fit_direct_width
.csparam stop=$(awk -v p="$fit_period" -v k="$fit_kick_cycle" 'BEGIN { print (k + 1.5) * p }')
.csparam low_start=0.59
.csparam high_start=1.19
END
        # the decks write files of their own names, and the fit joins its own decks alone
        bench_spawn model vctl_fit.sp vctl.log .
        bench_spawn model pump_fit.sp pump.log .
        bench_spawn model guard_fit.sp guard.log .
        bench_spawn model div8_fit.sp div8.log .
        bench_join "$first" || { fit_cache_unlock; return 1; }
        if [ "$line_here" = 0 ]; then
            fit_line_collect || { fit_cache_unlock; return 1; }
            fit_cache_put "$key" line "${fit_line_records[@]}"
        fi
        fit_cache_put "$key" full "${fit_line_records[@]}" "${fit_other_records[@]}"
    fi
    fit_cache_unlock

    "$root/build/bin/model_fit" . --corner "$corner" --vdd "$vdd" --period "$fit_period" --cycle "$fit_kick_cycle" \
        --charge "$(awk -v i="$fit_direct_current" -v w="$fit_direct_width" 'BEGIN { print i * w }')" \
        --cells "$cells" --netlist "cells.spice,$root/spice/delay_line.spice,$root/spice/strobe_dll.spice" \
        --out fit.txt
    echo "model fit: fit.txt written at $corner" >&2
    cd "$back"
}

# the line fit a band a run and the window deck, spawned in the current folder
fit_line_spawn() {
    rm -rf line_b? line_1?? window
    bench_spawn_bands model line_fit.sp line.log line_b
    bench_spawn model window_fit.sp window.log .
}

# the line fit's records gathered in the current folder once its decks are joined
fit_line_collect() {
    mv line_b?/line_1?? . || return 1
    # every part prints the grid's size, and the fit reads it once
    cp line_b0/line.log line.log
}

# the line fit and window records alone, in FOLDER, for a bench that needs only a band
fit_line_stage() {
    local folder=$1 back=$PWD key first=${#bench_jobs[@]}
    bench_folder "$folder"
    rm -rf line_b? line_1?? window
    key=$(fit_cache_key)
    fit_cache_lock "$key"
    if ! fit_cache_take "$key" full && ! fit_cache_take "$key" line; then
        fit_line_spawn
        bench_join "$first" && fit_line_collect || { fit_cache_unlock; return 1; }
        fit_cache_put "$key" line "${fit_line_records[@]}"
    fi
    fit_cache_unlock
    cd "$back"
}

# "band lock start late" for PERIOD from FOLDER's line fit and window records, with the vctl
# start ABOVE volts over the lock point and the vctl at which the band's delay is LATE periods
# over one period (each "none" when 0 or left out)
fit_band_choice() {
    local folder=$1 period=$2 above=${3:-0} late=${4:-0} choice
    choice=$("$root/build/bin/band_choice" --period "$period" --vdd "$vdd" --above "$above" --late "$late" \
        "$folder") || return 1
    awk 'function field(name) { return name in value ? value[name] : "none" }
        { value[$1] = $3 }
        END { print field("band"), field("lock_vctl_v"), field("start_vctl_v"), field("offset_vctl_v") }' <<< "$choice"
}
