#!/bin/sh
# ------------------------------------------------------------------------------
# logic.sh -- wr_ctrl testbench and reset test in Icarus
# ------------------------------------------------------------------------------

set -eu

cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
gates=build/rtl/wr_ctrl.v
out=${SIGNOFF_DIR:-build/logic}
run="sh benches/rtl/testbench.sh $out"

if [ ! -f "$gates" ]; then
    echo "logic: $gates is missing, run make ctrl first" >&2
    exit 1
fi

# Testbench on the RTL and on the gate netlist
bench_rtl=$($run bench_rtl benches/rtl/wr_ctrl_tb.sv failures rtl/wr_ctrl.sv)
bench_gates=$($run bench_gates benches/rtl/wr_ctrl_tb.sv failures \
    "$gates" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")

# Reset test on the RTL and on the gate netlist
reset_rtl=$($run reset_rtl benches/rtl/wr_ctrl_reset_tb.sv reset_unknowns rtl/wr_ctrl.sv)
reset_gates=$($run reset_gates benches/rtl/wr_ctrl_reset_tb.sv reset_unknowns \
    "$gates" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")

echo "failures = $((bench_rtl + bench_gates))"
echo "reset_unknowns = $((reset_rtl + reset_gates))"
