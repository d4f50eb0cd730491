#!/usr/bin/env bash
# code, enable, band and vctl sources of one interp deck, and its schedule for interp_measure
# usage: stimulus.sh --period P --write CODE --strobe CODE --steps N [--first-step M] [--spacing CYCLES]
#        [--settle CYCLES] [--split] [--wrap] [--events [--phases WRITE STROBE WRITE STROBE]]
#        [--lock BAND VCTL] [--piece K N] --schedule FILE > stimulus.spice
# --split steps the write code alone where it enters a new tap pair, then the strobe code;
# --wrap ends with the write code alone from its last code to the next, 63 to 0 included
set -euo pipefail
period=
write_first=
strobe_first=
steps=
first_step=1
spacing=6
settle=3
split=0
wrap=0
events=0
phases=
band=0
vctl=0.85
piece=1
pieces=1
schedule=
while [ $# -gt 0 ]; do
    case $1 in
        --period) period=$2; shift 2 ;;
        --write) write_first=$2; shift 2 ;;
        --strobe) strobe_first=$2; shift 2 ;;
        --steps) steps=$2; shift 2 ;;
        --first-step) first_step=$2; shift 2 ;;
        --spacing) spacing=$2; shift 2 ;;
        --settle) settle=$2; shift 2 ;;
        --split) split=1; shift ;;
        --wrap) wrap=1; shift ;;
        --events) events=1; shift ;;
        --phases) phases="$2 $3 $4 $5"; shift 5 ;;
        --lock) band=$2; vctl=$3; shift 3 ;;
        --piece) piece=$2; pieces=$3; shift 3 ;;
        --schedule) schedule=$2; shift 2 ;;
        *) echo "stimulus: unknown option $1" >&2; exit 1 ;;
    esac
done
for value in "$period" "$write_first" "$strobe_first" "$steps" "$schedule"; do
    [ -n "$value" ] || { echo "stimulus: --period, --write, --strobe, --steps and --schedule are needed" >&2; exit 1; }
done
if [ $((write_first + steps)) -gt 63 ] || [ $((strobe_first - steps)) -lt 0 ]; then
    echo "stimulus: $steps steps run a code past 0 to 63" >&2
    exit 1
fi
if [ -n "$phases" ] && [ "$events" = 0 ]; then
    echo "stimulus: --phases runs inside the disabled interval of --events" >&2
    exit 1
fi

awk -v period="$period" -v write_first="$write_first" -v strobe_first="$strobe_first" -v steps="$steps" \
    -v first_step="$first_step" -v spacing="$spacing" -v settle="$settle" -v split_pairs="$split" -v wrap="$wrap" \
    -v events="$events" -v phases="$phases" -v band="$band" -v vctl_lock="$vctl" \
    -v piece="$piece" -v pieces="$pieces" -v schedule="$schedule" '
function bit(n, k) { return int(n / 2 ^ k) % 2 }
function gray(n,    k, g) { g = 0; for (k = 0; k < 6; k++) g += ((bit(n, k) + bit(n, k + 1)) % 2) * 2 ^ k; return g }
function level(v) { return v ? "{vdd}" : "0" }
function launch(cycle) { return origin + cycle * period + period / 16 }
function toggle(name, t, from, to) { points[name] = points[name] sprintf(" %.5e %s %.5e %s", t, from, t + edge, to) }
function move(t, write_to, strobe_to,    k) {
    for (k = 0; k < 6; k++) {
        if (bit(gray(write), k) != bit(gray(write_to), k))
            toggle("w" k, t, level(bit(gray(write), k)), level(bit(gray(write_to), k)))
        if (bit(gray(strobe), k) != bit(gray(strobe_to), k))
            toggle("r" k, t, level(bit(gray(strobe), k)), level(bit(gray(strobe_to), k)))
    }
    write = write_to
    strobe = strobe_to
}
BEGIN {
    edge = 100e-12
    delay = 100e-12
    origin = delay + 40e-12

    printf ".param period=%.6e clock_delay=%.6e\n", period, delay
    printf ".param vctl_set=%s band_set=%d vctl_top=1.15\n", vctl_lock, band
    printf ".param band_alt={band_set < 7 ? band_set+1 : band_set-1}\n"
    printf ".param bit0={band_set-2*floor(band_set/2)} bit1={floor(band_set/2)-2*floor(band_set/4)} bit2={floor(band_set/4)}\n"
    printf ".param alt0={band_alt-2*floor(band_alt/2)} alt1={floor(band_alt/2)-2*floor(band_alt/4)} alt2={floor(band_alt/4)}\n"

    # Start-up with en low, then a step every few input cycles at eight launch phases. The logic
    # steps a code once a clk_div cycle (eight input cycles); the measurement skips the settle
    # cycles after each step and needs two settled edges. The outputs take about six cycles after
    # en rises to settle, so the first code counts from eight cycles after the enable. Step n of
    # the whole sweep launches at phase (n - 1) mod 8, so a deck that starts the sweep further on
    # steps at the phases the whole sweep would.
    enable = launch(5)
    counted = launch(13)
    first_launch = 18
    write = write_first
    strobe = strobe_first
    for (k = 0; k < 6; k++) {
        points["w" k] = sprintf("0 %s", level(bit(gray(write), k)))
        points["r" k] = sprintf("0 %s", level(bit(gray(strobe), k)))
    }
    points["en"] = "0 0"
    toggle("en", enable, 0, "{vdd}")
    printf "piece %d %d\nperiod %.6e\norigin %.6e\nenable %.6e\nsettle %g\n", piece, pieces, period, origin,
        enable + edge / 2, settle > schedule
    printf "hold %.6e %d %d\n", counted + edge / 2, write, strobe > schedule

    count = 0
    w = write
    r = strobe
    for (m = 1; m <= steps; m++) {
        if (split_pairs && (w + 1) % 8 == 0) {
            count++; target_write[count] = w + 1; target_strobe[count] = r
        }
        count++; target_write[count] = w + 1; target_strobe[count] = r - 1
        w++
        r--
    }
    if (wrap) {
        count++; target_write[count] = (w + 1) % 64; target_strobe[count] = r
    }
    # Each step lands an eighth of a period later in the cycle than the one before, without
    # going back, so no hold is shorter than the spacing.
    for (m = 1; m <= count; m++) {
        t = launch(first_launch + (spacing + 1 / 8) * (m - 1)) + ((first_step - 1) % 8) * period / 8
        move(t, target_write[m], target_strobe[m])
        printf "hold %.6e %d %d\n", t + edge / 2, write, strobe > schedule
    }
    finish = launch(first_launch + (spacing + 1 / 8) * count) + ((first_step - 1) % 8) * period / 8

    # band change and line reset with en low, as the control logic sequences them
    vctl = "0 {vctl_set}"
    for (k = 0; k < 3; k++) points["b" k] = sprintf("0 {vdd*bit%d}", k)
    if (events) {
        stop_time = finish
        toggle("en", stop_time, "{vdd}", 0)

        # phase outputs under two code settings while the outputs are off, then the held codes back
        if (phases != "") {
            split(phases, code, " ")
            held_write = write
            held_strobe = strobe
            move(stop_time + 2 * period, code[1], code[2])
            printf "phases %.6e %.6e %d %d\n", stop_time + 4 * period, stop_time + 8 * period, write, strobe > schedule
            move(stop_time + 8 * period, code[3], code[4])
            printf "phases %.6e %.6e %d %d\n", stop_time + 10 * period, stop_time + 15 * period, write, strobe > schedule
            move(stop_time + 24 * period, held_write, held_strobe)
        }

        change = stop_time + 16 * period
        for (k = 0; k < 3; k++) toggle("b" k, change, "{vdd*bit" k "}", "{vdd*alt" k "}")
        reset = stop_time + 24 * period
        vctl = vctl sprintf(" %.5e {vctl_set} %.5e {vctl_top}", reset, reset + 1e-9)
        restore = stop_time + 32 * period
        for (k = 0; k < 3; k++) toggle("b" k, restore, "{vdd*alt" k "}", "{vdd*bit" k "}")
        vctl = vctl sprintf(" %.5e {vctl_top} %.5e {vctl_set}", restore, restore + 1e-9)
        restart = stop_time + 40 * period
        toggle("en", restart, 0, "{vdd}")
        printf "disabled %.6e %.6e\n", stop_time + edge / 2, restart + edge / 2 > schedule
        finish = stop_time + 56 * period
    }
    printf "stop %.6e\n", finish > schedule

    printf ".csparam period={period}\n.csparam supply={vdd}\n.csparam phases_written=%d\n", phases != ""
    # A hundred steps a cycle at most, because at 25 the edges of one code scattered by up to
    # 12 ps at 400 MHz, which the displacement read as movement.
    printf ".csparam stop=%.6e\n.csparam step_max=%.6e\n", finish, period / 100
    printf ".csparam search_stop=%.6e\n.csparam search_step=%.6e\n", 5.5 * period, period / 200

    printf "vvctl vctl 0 pwl(%s)\n", vctl
    for (k = 0; k < 3; k++) printf "vb%d b%d 0 pwl(%s)\n", k, k, points["b" k]
    printf "ven en 0 pwl(%s)\n", points["en"]
    # code lines from buf_2 output cells of the control logic on the IP supply, with a short route
    # The write must not lean on the route, so it is the least that a neighbouring cell gives.
    for (k = 0; k < 6; k++) {
        printf "vw%d wg%d_drive 0 pwl(%s)\nxw%d wg%d_drive 0 0 vdd vdd wg%d sky130_fd_sc_hd__buf_2\ncw%d wg%d 0 5f\n", k, k, points["w" k], k, k, k, k, k
        printf "vr%d rg%d_drive 0 pwl(%s)\nxr%d rg%d_drive 0 0 vdd vdd rg%d sky130_fd_sc_hd__buf_2\ncr%d rg%d 0 5f\n", k, k, points["r" k], k, k, k, k, k
    }
}'
