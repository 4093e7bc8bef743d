#!/usr/bin/env bash
# Register logic through the kit's stock OpenROAD flow, then routed timing at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}/flow

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

for tool in make yosys openroad sta python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT does not hold sky130A"
[[ -f $root/rtl/dac_registers.sv ]] || fail "rtl/dac_registers.sv is missing"

# Flow
# Stale results would let a failed step pass, so every run starts from an empty folder.
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }
seconds=$((SECONDS - start))

results=$work/results/sky130hd/dac_registers/base
logs=$work/logs/sky130hd/dac_registers/base
reports=$work/reports/sky130hd/dac_registers/base
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" "$logs/5_2_route.log" "$logs/6_report.json"; do
    [[ -s $file ]] || fail "$file is missing"
done

# Timing, one corner a session, on the flow's own Liberty files
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow_hot slow_cold fast; do
    lib=$(sed -n "s|^export ${corner^^}_LIB_FILES = \$(KIT_LIB_DIR)/||p" "$root/flow/config.mk")
    [[ -n $lib && -f $lib_dir/$lib ]] || fail "no $corner Liberty file in flow/config.mk"
    TIMING_LIB=$lib_dir/$lib TIMING_NETLIST=$results/6_final.v TIMING_SPEF=$results/6_final.spef \
        TIMING_SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.rpt" 2>&1 \
        || { tail -20 "$work/timing_$corner.rpt" >&2; fail "timing at the $corner corner failed"; }
done

python3 "$root/flow/reports.py" --slow-hot "$work/timing_slow_hot.rpt" --slow-cold "$work/timing_slow_cold.rpt" \
    --fast "$work/timing_fast.rpt" \
    --route-log "$logs/5_2_route.log" --route-report "$reports/5_route_drc.rpt" \
    --metrics "$logs/6_report.json" --seconds "$seconds"
