#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run_crossings.sh  shortest benches at the crossings of the ranges
# ------------------------------------------------------------------------
set -uo pipefail
cd "$(dirname "$0")/.."

# run_crossings.sh CONFIG DOC [BENCH ...], the benches beyond the common ones
config=${1:?usage: run_crossings.sh CONFIG DOC [BENCH ...]}
doc=${2:?usage: run_crossings.sh CONFIG DOC [BENCH ...]}
shift 2
out=build/crossings/$(basename "$config" .toml)

# crossings from corners.toml, held inputs from the row conversion
corners=$(python3 -c 'import sys, tomllib
print(" ".join(c["name"] for c in tomllib.load(open(sys.argv[1], "rb"))["corner"]))' crossings/corners.toml) || exit 1
held=$(python3 -c 'import sys; sys.path.insert(0, "crossings"); import tabulate
row = [s for s in tabulate.read_entries(sys.argv[1], "spec") if s["name"] == "conversion"][0]
print(",".join(str(v) for v in row["at"]["vd"]))' "$config") || exit 1
benches="preamp resolve sampler reset timing $*"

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

python3 crossings/tabulate.py "$config" "$out" "$doc" $corners -- $benches offset converter
