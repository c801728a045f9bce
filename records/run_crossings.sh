#!/usr/bin/env bash
# Corner crossings
set -uo pipefail
cd "$(dirname "$0")/.."

log=build/crossings
mkdir -p "$log"

# run each bench at the three crossings, benches side by side
for bench in trimdac hold comparator stability startup psrr ripple noise tempco calibrate; do
    (
        for corner in ff_lowvdd ss_lowpass ff_highpass; do
            echo "run_crossings: $bench at $corner"
            signoff sim records/crossings.toml "$bench" --corner "$corner" > "$log/$bench.$corner.log" 2>&1
            head -n 1 "$log/$bench.$corner.log"
        done
    ) > "$log/$bench.log" &
    while [ "$(jobs -r | wc -l)" -ge 5 ]; do sleep 5; done
done
wait
cat "$log"/*[a-z].log
