# fit stage of the model at the corner signoff names, sourced after benches/common.sh

fit_period=1.25e-9
fit_kick_cycle=8
# the kick's packet is read after its first phi4 and after this many
fit_transfers=6
fit_direct_current=100e-6
fit_direct_width=100e-12

# Runs every fit deck in FOLDER ("." is the run folder) and writes FOLDER/fit.txt.
fit_stage() {
    local folder=$1 back=$PWD cells first=${#bench_jobs[@]}
    cells=$(awk '/^\[library\]/ { inside = 1; next } /^\[/ { inside = 0 }
        inside { text = text $0 } END { print text }' "$root/signoff/dll.toml" |
        sed -n 's/.*cells *= *\[\([^]]*\)\].*/\1/p' | tr -d ' "')
    if [ -z "$cells" ]; then
        echo "model fit: no [library] cells in signoff/dll.toml" >&2
        return 1
    fi

    bench_folder "$folder"
    rm -f zero_1?? vctl_[12]??? lag_1?? lag_held_1?? pump_dc line_reset div8 fit.txt
    rm -rf survival_b? survival_1??
    fit_line_spawn
    bench_spawn_bands model survival_fit.sp survival.log survival_b

    cat > vctl_stimulus.spice <<END
.param period=$fit_period
.param kick_cycle=$fit_kick_cycle
.param direct_current=$fit_direct_current direct_width=$fit_direct_width
.csparam stop=$(awk -v p="$fit_period" -v k="$fit_kick_cycle" -v n="$fit_transfers" 'BEGIN { print (k + n + 0.5) * p }')
.csparam stop_first=$(awk -v p="$fit_period" -v k="$fit_kick_cycle" 'BEGIN { print (k + 1.5) * p }')
.csparam low_start=0.59
.csparam high_start=1.19
END
    # the decks write files of their own names, and the fit joins its own decks alone
    bench_spawn model vctl_fit.sp vctl.log .
    bench_spawn model lag_fit.sp lag.log .
    bench_spawn model pump_fit.sp pump.log .
    bench_spawn model guard_fit.sp guard.log .
    bench_spawn model div8_fit.sp div8.log .
    bench_join "$first" && fit_line_collect && fit_survival_collect || return 1

    "$root/build/bin/model_fit" . --corner "$corner" --vdd "$vdd" --period "$fit_period" --cycle "$fit_kick_cycle" \
        --transfers "$fit_transfers" \
        --charge "$(awk -v i="$fit_direct_current" -v w="$fit_direct_width" 'BEGIN { print i * w }')" \
        --cells "$cells" --netlist "cells.spice,$root/spice/delay_line.spice,$root/spice/strobe_dll.spice" \
        --out fit.txt
    echo "model fit: fit.txt written at $corner" >&2
    cd "$back"
}

# the line fit a band a run and the window deck, spawned in the current folder
fit_line_spawn() {
    rm -rf line_b? line_1?? window
    bench_spawn_bands model line_fit.sp line.log line_b ".csparam short_grid=0"
    bench_spawn model window_fit.sp window.log .
}

# the line fit's records gathered in the current folder once its decks are joined
fit_line_collect() {
    mv line_b?/line_1?? . || return 1
    # every part prints the grid's size, and the fit reads it once
    cp "$(ls -d line_b? | head -1)/line.log" line.log
}

# the survival decks' records gathered in the current folder
fit_survival_collect() {
    mv survival_b?/survival_1?? . || return 1
    cp survival_b0/survival.log survival.log
}

# For a bench that needs only a band and its lock point: in FOLDER, the window deck and a scan of
# every band at one vctl, then the line fit on the short grid of the bands that bracket each
# PERIOD there. FOLDER/bands.txt lists the bands fitted.
fit_line_stage() {
    local folder=$1 back=$PWD first=${#bench_jobs[@]} period scan band bands=()
    shift
    bench_folder "$folder"
    rm -rf scan line_b? line_1?? window bands.txt
    mkdir -p scan
    printf '.csparam first_band=0\n.csparam last_band=8\n.csparam dfast_start=1.5e-9\n.csparam short_grid=2\n' \
        > scan/bands.spice
    bench_spawn model line_fit.sp line.log scan
    bench_spawn model window_fit.sp window.log .
    bench_join "$first" || return 1

    for period in "$@"; do
        scan=$("$root/build/bin/band_choice" --scan --period "$period" --vdd "$vdd" scan) || return 1
        bands+=($(sed -n 's/^scan_bands = //p' <<< "$scan"))
    done
    [ ${#bands[@]} -gt 0 ] || { echo "model fit: the scan brackets no period at $corner" >&2; return 1; }
    bands=($(printf '%s\n' "${bands[@]}" | sort -un))
    for band in "${bands[@]}"; do
        bench_band_folder "line_b$band" "$band" ".csparam short_grid=1"
        bench_spawn model line_fit.sp line.log "line_b$band"
    done
    bench_join "$first" && fit_line_collect || return 1
    (IFS=,; echo "${bands[*]}") > bands.txt
    cd "$back"
}

# "band lock start late" for PERIOD from FOLDER's line fit and window records, with the vctl
# start ABOVE volts over the lock point and the vctl at which the band's delay is LATE periods
# over one period (each "none" when 0 or left out)
fit_band_choice() {
    local folder=$1 period=$2 above=${3:-0} late=${4:-0} choice
    choice=$("$root/build/bin/band_choice" --period "$period" --vdd "$vdd" --above "$above" --late "$late" \
        --bands "$(cat "$folder/bands.txt")" "$folder") || return 1
    awk 'function field(name) { return name in value ? value[name] : "none" }
        { value[$1] = $3 }
        END { print field("band"), field("lock_vctl_v"), field("start_vctl_v"), field("offset_vctl_v") }' <<< "$choice"
}
