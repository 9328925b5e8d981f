#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh -- wr_ctrl through the stock OpenROAD flow
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform_lib=$flow_home/platforms/ihp-sg13g2/lib
design=$root/flow/wr_ctrl
work=$root/build/flow
results=$work/results/ihp-sg13g2/wr_ctrl/base
logs=$work/logs/ihp-sg13g2/wr_ctrl/base
reports=$work/reports/ihp-sg13g2/wr_ctrl/base
stamp=$work/flow.done

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

# The stamp is written only once the flow has finished, with the checksum of
# the routed database, and dated back to the start of the run. An input
# edited during a run, a changed database, or a run that failed or was
# stopped half way is therefore never reused. Otherwise the flow starts clean,
# because the stock Makefile does not track its configuration.
reuse=0
if [[ -f $stamp ]] && (cd "$results" 2>/dev/null && sha1sum --check --status "$stamp" 2>/dev/null); then
    reuse=1
    for file in rtl/wr_ctrl.sv scripts/flow.sh "$design"/*; do
        if [[ $file -nt $stamp ]]; then
            reuse=0
        fi
    done
fi

start=$SECONDS
if [[ $reuse -eq 1 ]]; then
    echo "flow: reusing the routed result of $(date -r "$stamp" -u '+%F %T') UTC" >&2
else
    rm -rf "$work"
    mkdir -p "$work"
    begin=$(($(date +%s) - 1))
    echo "flow: running the stock flow, log in build/flow/flow.log" >&2
    if ! make -C "$flow_home" \
            DESIGN_CONFIG="$design/config.mk" \
            WORK_HOME="$work" \
            FLOW_VARIANT=base \
            NUM_CORES=2 \
            finish > "$work/flow.log" 2>&1; then
        tail -n 20 "$work/flow.log" >&2
        fail "the stock flow failed"
    fi
    (cd "$results" && sha1sum 6_final.odb) > "$stamp"
    touch -d "@$begin" "$stamp"
    echo "flow: stock flow took $((SECONDS - start)) s" >&2
fi

# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

# The detailed router's last count, checked against its violation report.
route_log=$logs/5_2_route.log
route_report=$reports/5_route_drc.rpt
[[ -f $route_log ]] || fail "no detailed-route log"
[[ -f $route_report ]] || fail "no detailed-route report"
last=$(grep 'DRT-0199' "$route_log" | tail -n 1 || true)
[[ $last =~ Number\ of\ violations\ =\ ([0-9]+)\.$ ]] || fail "no final violation count in $route_log"
violations=${BASH_REMATCH[1]}
listed=$(grep -c '^ *violation type' "$route_report" || true)
[[ $listed -eq $violations ]] || fail "route log counts $violations violations, report lists $listed"

# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------

# Each library is loaded alone in its own OpenSTA session, with the derate
# from the constraints.
declare -A liberty=(
    [slow]=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
mkdir -p "$work/sta"
setup=""
hold=""
for corner in slow fast; do
    report=$work/sta/$corner.rpt
    rm -f "$report"
    FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=${liberty[$corner]} \
    FLOW_SDC=$design/constraint.sdc FLOW_REPORT=$report \
        sta -no_init -no_splash -exit "$design/corner_sta.tcl" > "$work/sta/$corner.log" 2>&1 ||
        { cat "$work/sta/$corner.log" >&2; fail "OpenSTA failed at the $corner corner"; }

    corner_setup=$(sed -n 's/^worst slack max \(-\?[0-9.]\+\)$/\1/p' "$report")
    corner_hold=$(sed -n 's/^worst slack min \(-\?[0-9.]\+\)$/\1/p' "$report")
    [[ $corner_setup =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no setup slack in $report"
    [[ $corner_hold =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no hold slack in $report"
    echo "flow: $corner corner setup $corner_setup ns, hold $corner_hold ns" >&2

    setup=$(printf '%s\n' $setup "$corner_setup" | sort -g | head -n 1)
    hold=$(printf '%s\n' $hold "$corner_hold" | sort -g | head -n 1)
done

# ------------------------------------------------------------------------------
# Routed netlist in Icarus
# ------------------------------------------------------------------------------

# The flow synthesises rtl/wr_ctrl.sv itself, so its routed netlist runs the
# decoder's testbench and reset test with the kit's cell models. A run that
# fails prints no figure, so its row fails rather than reading zero.
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
routed=$results/6_final.v
models=("$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")
simulated=1
routed_failures=""
routed_reset=""
if [[ ! -f $routed ]]; then
    echo "flow: no routed netlist $routed" >&2
    simulated=0
else
    routed_failures=$(sh benches/rtl/testbench.sh "$work/sim" bench_routed \
        benches/rtl/wr_ctrl_tb.sv failures "$routed" "${models[@]}") || simulated=0
    routed_reset=$(sh benches/rtl/testbench.sh "$work/sim" reset_routed \
        benches/rtl/wr_ctrl_reset_tb.sv reset_unknowns "$routed" "${models[@]}") || simulated=0
fi

echo "flow: $((SECONDS - start)) s in all" >&2
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
[[ -n $routed_failures ]] && echo "routed_failures = $routed_failures"
[[ -n $routed_reset ]] && echo "routed_reset_unknowns = $routed_reset"
[[ $simulated -eq 1 ]] || fail "the routed netlist could not be simulated"
