#!/usr/bin/env bash
# register writes of the loop run: TIMING, COUNTS, then CTRL with band_override
# usage: stimulus.sh PERIOD BAND [writes]; with "writes", the writes alone as "ns address data" lines
set -euo pipefail
period=$1
band=$2
mode=${3:-spice}

timing=$(( (1 << 4) | 2 ))          # lock count 2, settle count 8
counts=1                             # reset count 2
ctrl=$(( 1 | (1 << 2) | (band << 3) ))   # enable, band_override, band
# A toggle counts only when the synchroniser first samples it after the third
# clk_div edge that follows rst_n (41.6 ns at tt), so the first one is at 50 ns.
writes=("50 4 $timing" "95 5 $counts" "140 0 $ctrl")
stop=600e-9

if [ "$mode" = writes ]; then
    printf '%s\n' "${writes[@]}"
    exit 0
fi

cat <<END
.param period=$period
.csparam step=10e-12
.csparam stop=$stop
END

# each bit is a pwl with 100 ps edges, set 10 ns before its toggle and held until the next
level() { [ "$1" -eq 1 ] && echo '{vdd}' || echo 0; }
pwl_bit() {
    local name=$1 field=$2 bit=$3
    local points="0 0" value=0 when address data toggle
    for entry in "${writes[@]}"; do
        read -r when address data <<<"$entry"
        if [ "$field" = addr ]; then new=$(( (address >> bit) & 1 )); else new=$(( (data >> bit) & 1 )); fi
        if [ "$new" -ne "$value" ]; then
            points="$points $((when - 10))n $(level $value) $((when - 10)).1n $(level $new)"
            value=$new
        fi
    done
    echo "v$name $name 0 pwl($points)"
}
for bit in 0 1 2; do pwl_bit "a$bit" addr "$bit"; done
for bit in 0 1 2 3 4 5 6 7; do pwl_bit "w$bit" data "$bit"; done

toggle="0 0"
value=0
for entry in "${writes[@]}"; do
    read -r when address data <<<"$entry"
    new=$(( 1 - value ))
    toggle="$toggle ${when}n $(level $value) ${when}.1n $(level $new)"
    value=$new
done
echo "vreg_write reg_write 0 pwl($toggle)"
echo "vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd})"
