#!/usr/bin/env bash
# Calibration logic bench
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# lint the synthesisable sources
echo "run_logic: lint with $(verilator --version)"
verilator --lint-only -Wall --quiet --top-module ref_cal_cosim rtl/ref_cal.sv rtl/ref_cal_cosim.sv

# compile the testbench
echo "run_logic: compile with $(iverilog -V 2>&1 | head -n 1)"
iverilog -g2012 -Wall -s tb_ref_cal -o "$work/tb_ref_cal.vvp" rtl/ref_cal.sv rtl/tb_ref_cal.sv

# run it and keep the log
echo "run_logic: run tb_ref_cal"
vvp -n "$work/tb_ref_cal.vvp" | tee "$work/tb_ref_cal.log"

# A run that stops early leaves its figures out, so fail rather than let signoff read nothing.
for figure in failures unknown_outputs; do
    if [ "$(grep -c "^$figure = [0-9][0-9]*$" "$work/tb_ref_cal.log")" != 1 ]; then
        echo "run_logic: no single $figure line in the log" >&2
        exit 1
    fi
done
