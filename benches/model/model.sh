#!/usr/bin/env bash
# model bench: every leaf measured at the corner signoff names, the fit, then the model on it
set -euo pipefail
source benches/common.sh
source benches/model/fit.sh

if [ -n "${SIGNOFF_SEED:-}" ]; then
    echo "model bench: no mismatch samples are defined" >&2
    exit 1
fi

bench_build model-fit

bench_folder "$run"
fit_stage .
echo "ngspice_cpu_s = $cpu_total"

bench_build model
if [ ! -x "$root/build/bin/model_run" ]; then
    echo "model bench: build/bin/model_run is missing" >&2
    exit 1
fi
"$root/build/bin/model_run" fit.txt
