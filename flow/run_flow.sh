#!/usr/bin/env bash
# ref_cal through the stock OpenROAD flow
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
orfs=$work/orfs
results=$orfs/results/sky130hd/ref_cal/base
logs=$orfs/logs/sky130hd/ref_cal/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$orfs"

# run the flow a stage at a time
for stage in synth floorplan place cts route finish; do
    echo "run_flow: $stage"
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" "$stage" \
            > "$work/$stage.log" 2>&1; then
        echo "run_flow: $stage failed, see $work/$stage.log" >&2
        exit 1
    fi
done

# time the routed block at both corners with its extracted parasitics
echo "run_flow: timing of 6_final.odb with 6_final.spef"
cat > "$work/slack.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $root/flow/ref_cal.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [worst_slack -corner \$corner -max]
    lappend hold [worst_slack -corner \$corner -min]
    puts "run_flow: \$corner corner, worst setup slack [lindex \$setup end] ns, worst hold slack [lindex \$hold end] ns"
}
puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}\$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}\$hold]]"
TCL
openroad -no_init -no_splash -exit "$work/slack.tcl" > "$work/slack.log" 2>&1 || {
    echo "run_flow: timing session failed, see $work/slack.log" >&2
    exit 1
}
grep '^run_flow: ' "$work/slack.log"
for figure in setup_slack_ns hold_slack_ns; do
    if ! grep -E "^$figure = -?[0-9]+\.[0-9]+$" "$work/slack.log"; then
        echo "run_flow: no $figure in $work/slack.log" >&2
        exit 1
    fi
done

# violations left by the detailed router
python3 - "$logs/5_2_route.json" <<'PY'
import json
import sys

with open(sys.argv[1]) as handle:
    metrics = json.load(handle)
print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
PY
