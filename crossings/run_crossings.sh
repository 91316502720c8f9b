#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run_crossings.sh  shortest benches at the crossings of the ranges
# ------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

config=crossings/crossings.toml
out=build/crossings
held=-1.151953,-0.823828,-0.493359,-0.165234,0.165234,0.493359,0.823828,1.151953
corners="ss_hot_low ff_hot_low ff_cold_high sf_cold_low fs_cold_low ss_cold_rc_low ff_hot_rc_high"
benches="preamp resolve sampler reset timing"

rm -rf "$out"
for corner in $corners; do
    mkdir -p "$out/$corner"

    # one ngspice run a bench, the offset's five samples on two and the
    # converter's eight inputs on four
    signoff sim "$config" offset --corner "$corner" --samples 5 -j 2 \
        --out "$out/$corner/offset" > "$out/$corner/offset.log" 2>&1 &
    for bench in $benches; do
        signoff sim "$config" "$bench" --corner "$corner" --samples 0 \
            --out "$out/$corner/$bench" > "$out/$corner/$bench.log" 2>&1 &
    done
    signoff sim "$config" converter --corner "$corner" --samples 0 --at "vd=$held" -j 4 \
        --out "$out/$corner/converter" > "$out/$corner/converter.log" 2>&1
    wait
done

python3 crossings/tabulate.py "$config" "$out" doc/crossings.rst $corners -- $benches offset converter
