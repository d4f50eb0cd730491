#!/usr/bin/env bash
# both interpolators on the line at 800 and 400 MHz, at the corner signoff names
set -euo pipefail
source benches/common.sh
source benches/model/fit.sh

if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "interp bench: no mismatch samples are defined" >&2
    exit 1
fi

bench_build interp-measure band-choice
stimulus="$root/benches/interp/stimulus.sh"

# period, first write and strobe codes, steps of the sweep and steps a deck
plan() {
    case $1 in
        800) echo 1.25e-9 0 63 63 32 ;;
        400) echo 2.5e-9 0 63 63 32 ;;
    esac
}

# lock search of each rate from the band and lock point of the corner's line fit, with the
# first sweep deck's sources
bench_folder "$run"
fit_line_stage fit $(for rate in 800 400; do plan "$rate" | cut -d" " -f1; done)
rm -rf run_800 run_400
for rate in 800 400; do
    read -r period write strobe steps _ < <(plan "$rate")
    read -r fit_band fit_vctl _ < <(fit_band_choice fit "$period") ||
        { echo "interp bench: no band holds $period s inside the window at $corner" >&2; exit 1; }
    mkdir -p "run_$rate/search"
    { bash "$stimulus" --period "$period" --write "$write" --strobe "$strobe" --steps "$steps" \
        --schedule "run_$rate/search/schedule.txt"
      printf '.csparam start_band=%d\n.csparam start_vctl=%s\n' "$fit_band" "$fit_vctl"; } \
        > "run_$rate/search/stimulus.spice"
    bench_spawn interp search.sp ngspice.log "run_$rate/search"
done
bench_join

declare -A band vctl
for rate in 800 400; do
    for name in line_band line_vctl_v line_delay_error_ps; do
        value=$(sed -n "s/^$name = //p" "run_$rate/search/ngspice.log" | tail -1)
        [ -n "$value" ] || { echo "interp bench: ngspice printed no $name at $rate MHz" >&2; exit 1; }
        echo "${name/line_/line_${rate}_} = $value"
    done
    # the full-precision lock point, as the search wrote it
    read -r band[$rate] vctl[$rate] < <(awk 'NR == 1 { for (k = 1; k <= NF; k++) column[$k] = k; next }
        NR == 2 && ("band" in column) && ("vctl" in column) { print $column["band"] + 0, $column["vctl"] }' \
        "run_$rate/search/lock.txt")
    [ -n "${vctl[$rate]:-}" ] || { echo "interp bench: no lock point at $rate MHz" >&2; exit 1; }
done

# The sweep runs in pieces of a few steps, each deck presetting its first code with en low. The
# code lands up to about 1.4 periods after a step at 800 MHz and 1.2 at 400 MHz, so the
# measurement skips two and one and a half periods and reads two settled edges after them. At
# 800 MHz the write code steps alone where it enters a new tap pair and at last from 63 to 0, so
# the strobe shows what the write code's pair change does to it, and the last piece goes on to
# the phase outputs at two code settings, the band change and the line reset with en low.
folders=()
for rate in 800 400; do
    read -r period write strobe steps per_deck < <(plan "$rate")
    decks=$(((steps + per_deck - 1) / per_deck))
    for ((piece = 1; piece <= decks; piece++)); do
        first=$(((piece - 1) * per_deck))
        count=$((steps - first < per_deck ? steps - first : per_deck))
        options=(--spacing 3.5 --settle 1.5)
        launched=$first
        if [ "$rate" = 800 ]; then
            options=(--spacing 4 --settle 2 --split)
            launched=$((first + first / 8))
            [ "$piece" -lt "$decks" ] || options+=(--wrap --events --phases 0 0 16 16)
        fi
        folder="run_$rate/piece_$piece"
        mkdir -p "$folder"
        bash "$stimulus" --period "$period" --write $((write + first)) --strobe $((strobe - first)) \
            --steps "$count" --first-step $((launched + 1)) "${options[@]}" --lock "${band[$rate]}" "${vctl[$rate]}" \
            --piece "$piece" "$decks" --schedule "$folder/schedule.txt" > "$folder/stimulus.spice"
        bench_spawn interp piece.sp ngspice.log "$folder"
        folders+=("$folder")
    done
done
bench_join
pieces=()
for folder in "${folders[@]}"; do
    [ -s "$folder/run.txt" ] || { echo "interp bench: no waveform in $folder" >&2; exit 1; }
    pieces+=("$folder/run.txt" "$folder/schedule.txt")
done
echo "ngspice_cpu_s = $cpu_total"

"$root/build/bin/interp_measure" "$vdd" "${pieces[@]}"
