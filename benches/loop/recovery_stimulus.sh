#!/usr/bin/env bash
# register writes of the recovery run: CTRL with band_override at band 7, COUNTS, TIMING, then
# the address held at FLAGS so that reg_rdata[0] shows fb_lost
# usage: recovery_stimulus.sh PERIOD VCTL [writes]; with "writes", the port's steps as
# "ns address data toggle" lines
set -euo pipefail
period=$1
vctl=$2
mode=${3:-spice}

counts=1                                   # reset count 2
ctrl=$(( 1 | (1 << 2) | (7 << 3) ))        # enable, band_override, band 7
timing=$(( (3 << 4) | 6 ))                 # lock count 4, settle count 24
# The quiet count runs from band 7 on, whatever the state, so COUNTS and TIMING follow CTRL and
# shorten the restart after it. The settle count outlasts the 16 quiet clk_div cycles, so band 7
# is left through the fb monitor and not through a decision with vctl above the window.
steps=("50 0 $ctrl 1" "95 5 $counts 1" "140 4 $timing 1" "185 6 0 0")
flags_ns=190
stop=320e-9

if [ "$mode" = writes ]; then
    printf '%s\n' "${steps[@]}"
    exit 0
fi
if [ "$mode" = flags ]; then
    echo "$flags_ns"
    exit 0
fi

# a 20 ps ceiling is enough to count edges and read levels
cat <<END
.param period=$period
.csparam step=20e-12
.csparam stop=$stop
.ic v(xdll.vctl)=$vctl v(xdll.pump_out)=$vctl v(xdll.xcanceller.n13)=$vctl v(xdll.xcanceller.n2)=$vctl
vck_p ck_p_source 0 pulse(0.65 0.85 0 80p 80p {period/2-80p} {period})
vck_n ck_n_source 0 pulse(0.85 0.65 0 80p 80p {period/2-80p} {period})
END

printf '%s\n' "${steps[@]}" | bash "$(dirname "$0")/register_port.sh"
