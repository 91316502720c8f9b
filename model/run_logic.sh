#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run_logic.sh  logic bench of the model and reset test, Icarus
# ------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    mkdir -p build
    work=$(mktemp -d "$root/build/logic.XXXXXX")
fi
mkdir -p "$work"
cd "$work"

# A bench that stops before its summary fails, whatever vvp returns.
summary() {
    local log=$1 name=$2 lines
    lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        echo "run_logic: $log has no single '$name' line" >&2
        exit 1
    fi
    printf '%s\n' "${lines#"$name = "}"
}

run_bench() {
    local name=$1
    shift
    if ! iverilog -g2012 -grelative-include -Wall -Wno-timescale -o "$name.vvp" "$@" > "$name.compile.log" 2>&1; then
        cat "$name.compile.log" >&2
        echo "run_logic: $name does not compile" >&2
        exit 1
    fi
    if ! vvp -n "$name.vvp" > "$name.log" 2>&1; then
        tail -n 20 "$name.log" >&2
        echo "run_logic: $name stopped, log in $work/$name.log" >&2
        exit 1
    fi
    grep '^FAIL' "$name.log" | head -n 20 >&2 || true
}

controller=("$root/rtl/jabsar_sar.sv" "$root/rtl/jabsar_clock_gate.sv")

run_bench jabsar_model_tb "$root/model/jabsar_model_tb.sv" "$root/model/jabsar_model.sv" "${controller[@]}"
run_bench jabsar_reset_tb "$root/model/jabsar_reset_tb.sv" "${controller[@]}"

model_failures=$(summary jabsar_model_tb.log failures)
reset_failures=$(summary jabsar_reset_tb.log failures)
unknown_outputs=$(summary jabsar_reset_tb.log unknown_outputs)

echo "failures = $((model_failures + reset_failures))"
echo "unknown_outputs = $unknown_outputs"
