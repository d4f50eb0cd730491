# fit stage of the model at the corner signoff names, sourced after benches/common.sh

fit_period=1.25e-9
fit_kick_cycle=8
fit_direct_current=100e-6
fit_direct_width=100e-12

# Runs every fit deck in FOLDER ("." is the run folder) and writes FOLDER/fit.txt. The join
# also waits for decks the caller spawned before, so a longer deck can run beside the fit.
# With "keep_line", the line fit and window records that fit_line_stage left in FOLDER are used.
fit_stage() {
    local folder=$1 keep=${2:-} back=$PWD cells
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

    cat > vctl_stimulus.spice <<END
.param period=$fit_period
.param kick_cycle=$fit_kick_cycle
.param direct_current=$fit_direct_current direct_width=$fit_direct_width
.csparam stop=$(awk -v p="$fit_period" -v k="$fit_kick_cycle" 'BEGIN { print (k + 1.5) * p }')
.csparam low_start=0.59
.csparam high_start=1.19
END

    # the line fit runs a band at a time, and the other decks write files of their own names
    if [ "$keep" != keep_line ]; then
        rm -rf line_b?
        bench_spawn_bands model line_fit.sp line.log line_b
        bench_spawn model window_fit.sp window.log .
    fi
    bench_spawn model vctl_fit.sp vctl.log .
    bench_spawn model pump_fit.sp pump.log .
    bench_spawn model guard_fit.sp guard.log .
    bench_spawn model div8_fit.sp div8.log .
    bench_join
    if [ "$keep" != keep_line ]; then
        mv line_b?/line_1?? .
        # every part prints the grid's size, and the fit reads it once
        cp line_b0/line.log line.log
    fi

    "$root/build/bin/model_fit" . --corner "$corner" --vdd "$vdd" --period "$fit_period" --cycle "$fit_kick_cycle" \
        --charge "$(awk -v i="$fit_direct_current" -v w="$fit_direct_width" 'BEGIN { print i * w }')" \
        --cells "$cells" --netlist "cells.spice,$root/spice/delay_line.spice,$root/spice/strobe_dll.spice" \
        --out fit.txt
    echo "model fit: fit.txt written at $corner" >&2
    cd "$back"
}

# the line fit a band a run and the window deck alone, in FOLDER, for a bench that needs only a band
fit_line_stage() {
    local folder=$1 back=$PWD
    bench_folder "$folder"
    rm -rf line_b? line_1?? window
    bench_spawn_bands model line_fit.sp line.log line_b
    bench_spawn model window_fit.sp window.log .
    bench_join
    mv line_b?/line_1?? .
    cp line_b0/line.log line.log
    cd "$back"
}

# "band lock start" for PERIOD from FOLDER's line fit and window records, with the vctl start
# ABOVE volts over the lock point (none when ABOVE is 0 or left out)
fit_band_choice() {
    local folder=$1 period=$2 above=${3:-0} choice
    choice=$("$root/build/bin/band_choice" --period "$period" --vdd "$vdd" --above "$above" "$folder") || return 1
    awk '{ value[$1] = $3 } END { print value["band"], value["lock_vctl_v"], value["start_vctl_v"] }' <<< "$choice"
}
