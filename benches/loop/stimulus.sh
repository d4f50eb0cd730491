#!/usr/bin/env bash
# register writes of the loop run: TIMING, then CTRL with relock and band_override
# usage: stimulus.sh PERIOD BAND VCTL [writes|step]; with "writes", the writes alone as "ns address data"
# lines, with "step", the period step's time and relative size
# LOOP_STEP_RATIO (0.015 when unset) sizes the period step and LOOP_CANCELLER=bypassed writes
# cancel_bypass, for the recorded step cases.
set -euo pipefail
period=$1
band=$2
vctl=$3
mode=${4:-spice}

timing=$(( (3 << 4) | 1 ))                            # lock count 4, settle count 4
ctrl=$(( 1 | (1 << 2) | (band << 3) | (1 << 6) ))      # enable, band_override, band, relock
case ${LOOP_CANCELLER:-on} in
    on) ;;
    bypassed) ctrl=$(( ctrl | (1 << 1) )) ;;
    *) echo "stimulus: LOOP_CANCELLER must be on or bypassed" >&2; exit 1 ;;
esac
# A toggle counts only when the synchroniser first samples it after the third
# clk_div edge that follows rst_n (41.6 ns at tt), so the first one is at 50 ns.
writes=("50 4 $timing" "95 0 $ctrl")
# LOCKING starts near 115 ns and TRACK 70 to 110 ns later. The 128-cycle lock window opens
# about 80 ns after TRACK, once the canceller's enable step has settled, and ends at the
# period step, after which 128 cycles leave the slowest corner's loop time to settle.
step_time=470e-9
step_ratio=${LOOP_STEP_RATIO:-0.015}
stop=630e-9

if [ "$mode" = writes ]; then
    printf '%s\n' "${writes[@]}"
    exit 0
fi
if [ "$mode" = step ]; then
    echo "$step_time $step_ratio"
    exit 0
fi

# The bypassed canceller joins the pump node and its capacitors to vctl on the first tap
# edges, and the operating point leaves them near the supply, which moved vctl by 60 to
# 230 mV before arm rose. They start at vctl with it.
cat <<END
.param period=$period
.csparam step=10e-12
.csparam stop=$stop
.ic v(xdll.vctl)=$vctl v(xdll.pump_out)=$vctl v(xdll.xcanceller.n13)=$vctl v(xdll.xcanceller.n2)=$vctl
END

# DRAM clock at 0.75 V common mode, 200 mV on each side, 80 ps edges, the period stepped at
# the first cycle that starts at or after step_time
awk -v period="$period" -v step_time="$step_time" -v ratio="$step_ratio" -v stop="$stop" '
function point(name, t, v) { line[name] = line[name] sprintf(" %.9e %s", t, v); if (++count[name] % 4 == 0) line[name] = line[name] "\n+" }
BEGIN {
    edge = 80e-12
    first = int(step_time / period - 1e-6) + 1
    if ((first - 1) * period >= step_time * (1 - 1e-9)) first -= 1
    point("p", 0, 0.65); point("n", 0, 0.85)
    for (cycle = 0; ; cycle++) {
        if (cycle < first) { start = cycle * period; length_now = period }
        else { length_now = period * (1 + ratio); start = first * period + (cycle - first) * length_now }
        if (start >= stop) break
        point("p", start + edge, 0.85); point("n", start + edge, 0.65)
        point("p", start + length_now / 2, 0.85); point("n", start + length_now / 2, 0.65)
        point("p", start + length_now / 2 + edge, 0.65); point("n", start + length_now / 2 + edge, 0.85)
        point("p", start + length_now, 0.65); point("n", start + length_now, 0.85)
    }
    printf "vck_p ck_p_source 0 pwl(%s)\nvck_n ck_n_source 0 pwl(%s)\n", line["p"], line["n"]
}'

printf '%s 1\n' "${writes[@]}" | bash "$(dirname "$0")/register_port.sh"
