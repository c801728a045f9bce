#!/usr/bin/env bash
# Corner crossings
set -uo pipefail
cd "$(dirname "$0")/.."

log=build/crossings
mkdir -p "$log"
benches="${BENCHES:-calibrate tempco startup noise stability psrr ripple trimdac hold comparator}"
corners="${CORNERS:-ff_lowvdd ss_lowpass ff_highpass sf_lowvdd_cold sf_lowvdd_hot fs_lowvdd_cold fs_lowvdd_hot}"

# run every bench at every crossing, each pair in its own folder, a few at a time
for bench in $benches; do
    for corner in $corners; do
        echo "$bench $corner"
    done
done | xargs -P "${JOBS:-4}" -n 2 sh -c '
    signoff sim records/crossings.toml "$0" --corner "$1" --out "build/crossings/$0.$1" \
        > "build/crossings/$0.$1.log" 2>&1
    echo "run_crossings: $0 at $1: $(head -n 1 "build/crossings/$0.$1.log")"'

# list every row and every run that gave no value
grep -h -E "^row |exited|failed|Error" "$log"/*.log
