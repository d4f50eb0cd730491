#!/usr/bin/env bash
# sources of dll_ctrl's register port and reset from "ns address data toggle" lines on stdin;
# a line with toggle 0 sets address and data without a write
set -euo pipefail

steps=()
while read -r when address data toggle; do
    [ -n "${toggle:-}" ] || { echo "register_port: a step needs ns, address, data and toggle" >&2; exit 1; }
    steps+=("$when $address $data $toggle")
done

# each bit is a pwl with 100 ps edges, set 10 ns before its toggle and held until the next
level() { [ "$1" -eq 1 ] && echo '{vdd}' || echo 0; }
pwl_bit() {
    local name=$1 field=$2 bit=$3
    local points="0 0" value=0 when address data toggle new
    for entry in "${steps[@]}"; do
        read -r when address data toggle <<<"$entry"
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

points="0 0"
value=0
for entry in "${steps[@]}"; do
    read -r when address data toggle <<<"$entry"
    [ "$toggle" -eq 1 ] || continue
    new=$(( 1 - value ))
    points="$points ${when}n $(level $value) ${when}.1n $(level $new)"
    value=$new
done
echo "vreg_write reg_write 0 pwl($points)"
echo "vrst_n rst_n 0 pwl(0 0 20n 0 20.1n {vdd})"
