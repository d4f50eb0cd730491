#!/usr/bin/env bash
# each named bench once at each named crossing of signoff/crossings/crossings.toml, one run at a time
# usage: crossings.sh OUT "CORNERS" "BENCHES"
set -euo pipefail
out=$1 corners=$2 benches=$3
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- . ':!doc' || commit="$commit with local changes"

for corner in $corners; do
    for bench in $benches; do
        folder="$out/$bench.$corner"
        rm -rf "$folder"
        mkdir -p "$folder"
        echo "crossings: $bench at $corner" >&2
        # a bench that stops is a row of the table, so its status is kept and the loop goes on
        status=0
        signoff sim signoff/crossings/crossings.toml "$bench" --corner "$corner" --samples 0 --out "$folder/sim" \
            > "$folder/sim.log" 2>&1 || status=$?
        printf 'bench = %s\ncorner = %s\ncommit = %s\nstatus = %d\n' "$bench" "$corner" "$commit" "$status" \
            > "$folder/run.txt"
    done
done
