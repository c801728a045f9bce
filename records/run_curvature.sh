#!/usr/bin/env bash
# Curvature branch, with and without R4
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/curvature
corners="${CORNERS:-tt ss_cold ff_hot}"

# run the tempco bench, then open R4A and R4B in a copy of its decks
for corner in $corners; do
    echo "run_curvature: tempco at $corner"
    mkdir -p "$out/$corner"
    signoff sim signoff/spancal_ref.toml tempco --corner "$corner" --out "$out/$corner/signoff" \
        > "$out/$corner/signoff.log" 2>&1 || { tail -n 20 "$out/$corner/signoff.log"; exit 1; }
    grep -E "^tempco |^row tc[ ,]" "$out/$corner/signoff.log"
    echo "run_curvature: without R4 at $corner"
    rm -rf "$out/$corner/open_r4"
    python3 tools/record_curvature.py "$out/$corner/signoff/spec/tempco/$corner" \
        "$out/$corner/signoff/spice" "$out/$corner/open_r4"
done

# list the box TC of every curve
for corner in $corners; do
    sed "s/^/$corner /" "$out/$corner/open_r4/summary.txt"
done | tee "$out/tc.txt"
