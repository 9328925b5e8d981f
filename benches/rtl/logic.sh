#!/bin/sh
# ------------------------------------------------------------------------------
# logic.sh -- wr_ctrl testbench and reset test in Icarus
# ------------------------------------------------------------------------------

set -eu

cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
gates=build/rtl/wr_ctrl.v
out=${SIGNOFF_DIR:-build/logic}

mkdir -p "$out"
if [ ! -f "$gates" ]; then
    echo "logic: $gates is missing, run make ctrl first" >&2
    exit 1
fi

# run NAME TESTBENCH FIGURE SOURCES...
# Compiles and runs one testbench and leaves the one value that it printed
# under FIGURE in $value. Its other lines go to stderr, so that only the two
# totals below read as figures. The kit's cell models draw "sorry" notes about
# specify paths from the compiler, so its output goes to a log.
run() {
    name=$1
    bench=$2
    figure=$3
    shift 3

    if ! iverilog -g2012 -o "$out/$name.vvp" "$bench" "$@" > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        echo "logic: iverilog failed on $name" >&2
        exit 1
    fi
    if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
        cat "$out/$name.log" >&2
        echo "logic: vvp failed on $name" >&2
        exit 1
    fi

    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$name.log" || true)
    if [ "$lines" -ne 1 ]; then
        cat "$out/$name.log" >&2
        echo "logic: $name printed $lines lines of $figure, expected one" >&2
        exit 1
    fi
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$out/$name.log")
    grep -v "^$figure = \|\$finish called" "$out/$name.log" | sed "s/^/$name: /" >&2
}

# Testbench on the RTL and on the gate netlist
run bench_rtl benches/rtl/wr_ctrl_tb.sv failures rtl/wr_ctrl.sv
bench_rtl=$value
run bench_gates benches/rtl/wr_ctrl_tb.sv failures "$gates" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
bench_gates=$value

# Reset test on the RTL and on the gate netlist
run reset_rtl benches/rtl/wr_ctrl_reset_tb.sv reset_unknowns rtl/wr_ctrl.sv
reset_rtl=$value
run reset_gates benches/rtl/wr_ctrl_reset_tb.sv reset_unknowns "$gates" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
reset_gates=$value

echo "failures = $((bench_rtl + bench_gates))"
echo "reset_unknowns = $((reset_rtl + reset_gates))"
