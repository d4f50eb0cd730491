#!/usr/bin/env bash
# model bench: every leaf measured at the corner signoff names, the fit, then the model on it
set -euo pipefail
source benches/common.sh

if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "model bench: no mismatch samples are defined" >&2
    exit 1
fi

bench_build model-fit

period=1.25e-9
kick_cycle=8
direct_current=100e-6
direct_width=100e-12
cells=$(awk '/^\[library\]/ { inside = 1; next } /^\[/ { inside = 0 }
    inside { text = text $0 } END { print text }' signoff/dll.toml |
    sed -n 's/.*cells *= *\[\([^]]*\)\].*/\1/p' | tr -d ' "')
if [ -z "$cells" ]; then
    echo "model bench: no [library] cells in signoff/dll.toml" >&2
    exit 1
fi

bench_folder "$run"
rm -f line_1?? zero_1?? vctl_1??? pump_dc line_reset window div8 fit.txt

cat > vctl_stimulus.spice <<END
.param period=$period
.param kick_cycle=$kick_cycle
.param direct_current=$direct_current direct_width=$direct_width
.csparam stop=$(awk -v p="$period" -v k="$kick_cycle" 'BEGIN { print (k + 1.5) * p }')
.csparam low_start=0.59
.csparam high_start=1.19
END

# The line fit runs a band at a time, and the other decks write files of their own names in the
# run folder, so all of them run side by side.
rm -rf line_b?
bench_spawn_bands model line_fit.sp line.log line_b
bench_spawn model vctl_fit.sp vctl.log .
bench_spawn model pump_fit.sp pump.log .
bench_spawn model guard_fit.sp guard.log .
bench_spawn model window_fit.sp window.log .
bench_spawn model div8_fit.sp div8.log .
bench_join
mv line_b?/line_1?? .
# every part prints the grid's size; the fit reads it once
cp line_b0/line.log line.log
echo "ngspice_cpu_s = $cpu_total"

"$root/build/bin/model_fit" . --corner "$corner" --vdd "$vdd" --period "$period" --cycle "$kick_cycle" \
    --charge "$(awk -v i="$direct_current" -v w="$direct_width" 'BEGIN { print i * w }')" \
    --cells "$cells" --netlist "cells.spice,$root/spice/delay_line.spice,$root/spice/strobe_dll.spice" \
    --out fit.txt
echo "model bench: fit.txt written at $corner" >&2

bench_build model
if [ ! -x "$root/build/bin/model_run" ]; then
    echo "model bench: build/bin/model_run is missing" >&2
    exit 1
fi
"$root/build/bin/model_run" fit.txt
