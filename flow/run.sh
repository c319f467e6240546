#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
work=build/flow
cores=${FLOW_CORES:-4}
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES="$cores")
reports=$work/reports/asap7/smd_ctrl/base

# FLOW
# The folder is emptied first because the ORFS targets do not depend on this configuration.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! "${orfs[@]}" route > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS stopped before the routed block, see $work/flow.log" >&2
    exit 1
fi

# TIMING
for corner in slow fast; do
    if ! SMD_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT=flow/timing.tcl \
            RUN_LOG_NAME_STEM=timing_$corner > "$work/timing_$corner.log" 2>&1; then
        tail -n 40 "$work/timing_$corner.log" >&2
        echo "flow: timing at $corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
done

# FIGURES
# the one number that log $1 prints after "$2 = "
single() {
    local value
    value=$(sed -nE "s/^$2 = (-?[0-9.]+(e-?[0-9]+)?)\$/\1/p" "$1")
    if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
        echo "flow: no single '$2' in $1" >&2
        exit 1
    fi
    echo "$value"
}

figure() {
    local value
    value=$(single "$work/timing_$2.log" "corner $2 $3") || exit 1
    echo "$1 = $value"
}

# ROUTE VIOLATIONS
# The router's last report, a fresh antenna check of the routed block and its unrouted nets
if ! "${orfs[@]}" run RUN_SCRIPT=flow/route_check.tcl RUN_LOG_NAME_STEM=route_check \
        > "$work/route_check.log" 2>&1; then
    tail -n 40 "$work/route_check.log" >&2
    echo "flow: the route check failed, see $work/route_check.log" >&2
    exit 1
fi
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || { echo "flow: $drc is missing" >&2; exit 1; }
markers=$(grep -c "^violation type:" "$drc" || true)
antennas=$(sed -nE 's/^route_check antenna_nets = ([0-9]+)$/\1/p' "$work/route_check.log")
unrouted=$(sed -nE 's/^route_check unrouted = ([01])$/\1/p' "$work/route_check.log")
if [ -z "$antennas" ] || [ -z "$unrouted" ]; then
    echo "flow: no antenna or routing count in $work/route_check.log" >&2
    exit 1
fi

# POWER
# The registers' RTL names do not survive synthesis, so the activity comes from a gate-level
# run of the routed netlist under two logic bench cases, each window cut from its own case.
results=$work/results/asap7/smd_ctrl/base
if ! python3 flow/activity.py --netlist "$results/smd_ctrl_routed.v" --dir "$work/activity" \
        > "$work/activity.log" 2>&1; then
    tail -n 20 "$work/activity.log" >&2
    echo "flow: the gate-level activity run failed, see $work/activity.log" >&2
    exit 1
fi
for window in track standby; do
    if ! SMD_WINDOW=$window SMD_VCD=$work/activity/$window.vcd "${orfs[@]}" run \
            RUN_SCRIPT=flow/power.tcl RUN_LOG_NAME_STEM=power_$window \
            > "$work/power_$window.log" 2>&1; then
        tail -n 40 "$work/power_$window.log" >&2
        echo "flow: report_power on the $window window failed, see $work/power_$window.log" >&2
        exit 1
    fi
done

cells=$(sed -nE 's/^route_check logic cells: ([0-9]+)$/\1/p' "$work/route_check.log")
area=$(sed -nE 's/^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.$/\1 \2/p' "$work/route_check.log")
if [ -z "$cells" ] || [ "$(printf '%s\n' "$area" | wc -w)" != 2 ]; then
    echo "flow: no cell count or design area in $work/route_check.log" >&2
    exit 1
fi

echo "route_violations = $((markers + antennas + unrouted))"
echo "logic_cells = $cells"
echo "cell_area_um2 = ${area% *}"
echo "utilization_pct = ${area#* }"
figure setup_slack_slow_ns slow setup_slack_ns
figure hold_slack_slow_ns slow hold_slack_ns
figure setup_slack_fast_ns fast setup_slack_ns
figure hold_slack_fast_ns fast hold_slack_ns
slow_derate=$(figure x slow derate_pct) || exit 1
fast_derate=$(figure x fast derate_pct) || exit 1
echo "derate_pct = $(printf '%s\n%s\n' "${slow_derate#x = }" "${fast_derate#x = }" | sort -g | head -n 1)"
for window in track standby; do
    for name in register_outputs annotated_register_outputs annotated_pins unannotated_pins total_mw; do
        value=$(single "$work/power_$window.log" "power $window $name") || exit 1
        printf -v "$name" '%s' "$value"
    done
    if [ "$annotated_register_outputs" = 0 ]; then
        echo "flow: no register output annotated in the $window window" >&2
        exit 1
    fi
    echo "# $window window: $annotated_pins pins annotated from the VCD, $unannotated_pins not;" \
        "$annotated_register_outputs of $register_outputs register outputs"
    echo "logic_power_${window}_mw = $total_mw"
    echo "logic_power_${window}_annotated_registers = $annotated_register_outputs"
done
times > "$work/times.txt"
cpu=$(tail -n 1 "$work/times.txt" | awk '{
    for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] }
    printf "%.0f", total }')
echo "flow wall time: $(( $(date +%s) - start )) s, CPU time of the flow's processes: $cpu s" >&2
