#!/bin/sh
# ------------------------------------------------------------------------------
# testbench.sh -- one wr_ctrl testbench in Icarus
# ------------------------------------------------------------------------------

set -eu

# Arguments: FOLDER NAME TESTBENCH FIGURE SOURCES...
# Only the value printed under FIGURE goes to stdout. The kit's cell models
# draw "sorry" notes about specify paths from the compiler, so its output goes
# to a log.

out=$1
name=$2
bench=$3
figure=$4
shift 4

mkdir -p "$out"
if ! iverilog -g2012 -o "$out/$name.vvp" "$bench" "$@" > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log" >&2
    echo "testbench: iverilog failed on $name" >&2
    exit 1
fi
if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
    cat "$out/$name.log" >&2
    echo "testbench: vvp failed on $name" >&2
    exit 1
fi

lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$name.log" || true)
if [ "$lines" -ne 1 ]; then
    cat "$out/$name.log" >&2
    echo "testbench: $name printed $lines lines of $figure, expected one" >&2
    exit 1
fi
grep -v "^$figure = \|\$finish called" "$out/$name.log" | sed "s/^/$name: /" >&2
sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$out/$name.log"
