#!/usr/bin/env bash
# ------------------------------------------------------------------------
# run_flow.sh  conversion controller through the stock OpenROAD flow
# ------------------------------------------------------------------------

set -euo pipefail

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

number() {
    [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$1 not parsed (got '$2')"
}

: "${FLOW_HOME:?FLOW_HOME is unset}"
: "${PDK_ROOT:?PDK_ROOT is unset}"

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
orfs=$work/orfs
threads=2

# A fresh work folder, so that make never reuses a stale stage
rm -rf "$orfs"
mkdir -p "$orfs"

make_args=(-C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
           WORK_HOME="$orfs" NUM_CORES=$threads)

flow_variable() {
    local value
    value=$(make -s --no-print-directory "${make_args[@]}" "print-$1" | sed -n "s/^$1: //p")
    [[ -n $value ]] || fail "the flow has no $1"
    echo "$value"
}

# ------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------

sdc=$(flow_variable SDC_FILE)
slow_liberty=$(flow_variable SLOW_LIB_FILES)
fast_liberty=$(flow_variable FAST_LIB_FILES)
typical_liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
cell_models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
results=$(flow_variable RESULTS_DIR)
reports=$(flow_variable REPORTS_DIR)
logs=$(flow_variable LOG_DIR)

for file in "$sdc" "$slow_liberty" "$fast_liberty" "$typical_liberty" \
            "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v"; do
    [[ -r $file ]] || fail "missing $file"
done

for tool in iverilog vvp openroad; do
    command -v $tool > /dev/null || fail "no $tool on the path"
done

# ------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------

if ! /usr/bin/time -f "%e %U %S" -o "$work/flow.time" \
        make "${make_args[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi

awk '{ printf "run_flow: the flow took %.0f s of wall time and %.0f s of CPU time\n", $1, $2 + $3 }' \
    "$work/flow.time" >&2

# ------------------------------------------------------------------------
# Timing and power of the final layout
# ------------------------------------------------------------------------

# One session for each Liberty, as the slow and fast corners are judged
# alone. Parasitics are the flow's OpenRCX extraction (6_final.spef).
for corner in slow fast typical; do
    liberty=${corner}_liberty
    if ! LIBERTY_FILE=${!liberty} ODB_FILE=$results/6_final.odb SDC_FILE=$sdc \
            SPEF_FILE=$results/6_final.spef \
            openroad -exit -no_init -threads $threads "$root/flow/report_corners.tcl" \
            > "$work/corner_$corner.log" 2>&1; then
        tail -n 20 "$work/corner_$corner.log" >&2
        fail "timing at the $corner corner failed, see $work/corner_$corner.log"
    fi

    # A constraint that names nothing is only a warning, and would drop out
    if grep '^\[WARNING STA' "$work/corner_$corner.log" >&2; then
        fail "the timer warned at the $corner corner, see $work/corner_$corner.log"
    fi
done

corner_figure() {
    sed -n "s/^$2 = //p" "$work/corner_$1.log" | tail -n 1
}

setup_slow=$(corner_figure slow setup_slack_ns)
setup_fast=$(corner_figure fast setup_slack_ns)
hold_slow=$(corner_figure slow hold_slack_ns)
hold_fast=$(corner_figure fast hold_slack_ns)
gate_setup_slow=$(corner_figure slow gate_setup_slack_ns)
gate_setup_fast=$(corner_figure fast gate_setup_slack_ns)
gate_hold_slow=$(corner_figure slow gate_hold_slack_ns)
gate_hold_fast=$(corner_figure fast gate_hold_slack_ns)
open_nets=$(corner_figure typical open_nets)
power_w=$(awk '$1 == "Total" && NF >= 5 { value = $5 } END { print value }' "$work/corner_typical.log")

for name in setup_slow setup_fast hold_slow hold_fast gate_setup_slow gate_setup_fast \
            gate_hold_slow gate_hold_fast open_nets power_w; do
    number "$name" "${!name}"
done

# The gate's checks are among the worst slacks above, and are shown alone
echo "run_flow: clock gate enable slack, setup $gate_setup_slow ns slow and" \
     "$gate_setup_fast ns fast, hold $gate_hold_slow ns slow and $gate_hold_fast ns fast" >&2

# ------------------------------------------------------------------------
# Idle power
# ------------------------------------------------------------------------

# The final netlist is simulated on the kit's functional cell models, which
# need a unit delay in their flops to avoid a race between the clock gate's
# latch and the enable that its own gated clock launches.
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s idle_activity -o "$work/idle_activity.vvp" \
        "$root/flow/idle_activity.sv" "$results/6_final.v" \
        "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v" \
        > "$work/idle_activity.log" 2>&1 ||
   ! vvp -n "$work/idle_activity.vvp" +vcd="$work/idle_activity.vcd" \
        >> "$work/idle_activity.log" 2>&1; then
    tail -n 20 "$work/idle_activity.log" >&2
    fail "the idle simulation failed, see $work/idle_activity.log"
fi

if ! LIBERTY_FILE=$typical_liberty ODB_FILE=$results/6_final.odb SDC_FILE=$sdc \
        SPEF_FILE=$results/6_final.spef VCD_FILE=$work/idle_activity.vcd \
        openroad -exit -no_init -threads $threads "$root/flow/report_idle_power.tcl" \
        > "$work/idle_power.log" 2>&1; then
    tail -n 20 "$work/idle_power.log" >&2
    fail "the idle power report failed, see $work/idle_power.log"
fi
if grep '^\[WARNING STA' "$work/idle_power.log" >&2; then
    fail "the timer warned in the idle power report, see $work/idle_power.log"
fi

idle_power_uw=$(python3 "$root/flow/power_report.py" "$work/idle_power.log" |
                sed -n 's/^controller_idle_power_uw = //p') ||
    fail "no idle power in $work/idle_power.log"
number idle_power_uw "$idle_power_uw"

# ------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------

drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
route_log=$logs/5_2_route.log
for file in "$drc_report" "$antenna_report" "$route_log"; do
    [[ -f $file ]] || fail "missing $file"
done

drc_listed=$(grep -c "^violation type" "$drc_report" || true)
drc_logged=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\).*/\1/p' "$route_log" | tail -n 1)
antenna_nets=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$route_log" | tail -n 1)

for name in drc_listed drc_logged antenna_nets; do
    number "$name" "${!name}"
done

drc=$(( drc_listed > drc_logged ? drc_listed : drc_logged ))
violations=$(( drc + antenna_nets + open_nets ))

# ------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------

# The flow's own count of the final design: well taps included, fill not
read -r cells area < <(python3 - "$logs/6_report.json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["finish__design__instance__count__stdcell"],
      metrics["finish__design__instance__area__stdcell"])
EOF
) || fail "no cell count in $logs/6_report.json"

number cells "$cells"
number area "$area"

# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

awk -v violations="$violations" \
    -v setup_slow="$setup_slow" -v setup_fast="$setup_fast" \
    -v hold_slow="$hold_slow" -v hold_fast="$hold_fast" \
    -v power="$power_w" -v idle_power="$idle_power_uw" -v cells="$cells" -v area="$area" '
function min(a, b) { return a < b ? a : b }
BEGIN {
    printf "violations = %d\n",                 violations
    printf "setup_slack_ns = %.3f\n",           min(setup_slow, setup_fast)
    printf "hold_slack_ns = %.3f\n",            min(hold_slow, hold_fast)
    printf "controller_power_uw = %.3f\n",      power * 1e6
    printf "controller_idle_power_uw = %.4f\n", idle_power
    printf "cells = %d\n",                      cells
    printf "area_um2 = %.1f\n",                 area
}'
