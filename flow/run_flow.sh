#!/usr/bin/env bash
# rf_sequencer through the stock ORFS flow on sky130hd
# route: the flow from a clean start; lines: clock-to-line delays at each corner of the macro;
# figures: checks and figures of the routed design, printed as "name = number"
set -euo pipefail
step=${1:-figures}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
for tool in make openroad yosys iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "run_flow: $tool not found" >&2; exit 1; }
done

work=$root/build/flow
results=$work/results/sky130hd/rf_sequencer/base
reports=$work/reports/sky130hd/rf_sequencer/base
logs=$work/logs/sky130hd/rf_sequencer/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# The flow is a make of its own, so the caller's make settings are kept out of it.
orfs() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

timing() {
    SEQ_CORNER=$1 SEQ_LIB=$2 SEQ_RESULTS=$results SEQ_SDC=$root/flow/constraint.sdc \
        SEQ_VCD=$work/power.vcd SEQ_VCD_SCOPE=power_tb/dut \
        openroad -no_init -no_splash -exit "$root/flow/figures.tcl" >"$3" 2>&1 \
        || fail "timing at $1 failed, see $3"
}

case $step in
route)
    orfs clean_all >"$work/clean.log" 2>&1 || fail "clean_all failed, see $work/clean.log"
    if ! orfs finish >"$work/flow.log" 2>&1; then
        tail -20 "$work/flow.log" >&2
        fail "the flow failed, see $work/flow.log"
    fi
    exit 0
    ;;
lines)
    [[ -f $results/6_final.odb ]] || fail "no routed design, run the route step first"
    rm -rf "$work/lines"
    mkdir -p "$work/lines"
    found=0
    while read -r corner liberty; do
        [[ -z $corner || $corner == \#* ]] && continue
        [[ -f $libs/$liberty.lib ]] || fail "no Liberty $liberty for $corner"
        timing line "$libs/$liberty.lib" "$work/lines/$corner.log"
        found=$((found + 1))
    done <"$root/flow/line_corners.txt"
    ((found > 0)) || fail "no corners in flow/line_corners.txt"
    exit 0
    ;;
figures)
    [[ -f $results/6_final.odb ]] || fail "no routed design, run the route step first"
    ;;
*)
    fail "unknown step $step"
    ;;
esac

# routing and antenna violations
drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
[[ -f $drc_report ]] || fail "no detailed-routing report $drc_report"
routed=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\).*/\1/p' "$route_log" | tail -1)
[[ -n $routed ]] || fail "no violation count in $route_log"
drc=$(grep -c '^violation type' "$drc_report" || true)
[[ $drc == "$routed" ]] || fail "$drc_report lists $drc violations, the router counted $routed"
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$route_log" | tail -1)
[[ -n $antenna ]] || fail "no check_antennas result in $route_log"

# low-power activity in Icarus on the routed netlist
# The kit's models run without timing, and UNIT_DELAY gives each register a small output
# delay, so a register behind a deeper clock branch never samples a neighbour's new value.
iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#0.1' -o "$work/power_tb.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" \
    "$root/flow/power_tb.v" >"$work/power_tb.log" 2>&1 || fail "iverilog failed, see $work/power_tb.log"
(cd "$work" && vvp -n power_tb.vvp +vcd="$work/power.vcd") >>"$work/power_tb.log" 2>&1 \
    || fail "the power testbench failed, see $work/power_tb.log"
grep -q '^power_tb: 16 accesses' "$work/power_tb.log" || fail "the power testbench did not finish"

# one corner a session, with the flow's own Liberty files
declare -A lib
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    lib[$corner]=$(orfs "print-$name" | sed -n "s/^$name: //p")
done
lib[typical]=$libs/sky130_fd_sc_hd__tt_025C_1v80.lib
lib[hot]=$libs/sky130_fd_sc_hd__ff_100C_1v95.lib
for corner in slow fast typical hot; do
    [[ -f ${lib[$corner]} ]] || fail "no $corner Liberty"
    timing $corner "${lib[$corner]}" "$work/figures_$corner.log"
done

value() {
    local found
    found=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$work"/figures_*.log)
    [[ $found =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no figure $1"
    echo "$found"
}
lesser() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'
}

setup_slow=$(value setup_slack_slow_ns)
setup_fast=$(value setup_slack_fast_ns)
hold_slow=$(value hold_slack_slow_ns)
hold_fast=$(value hold_slack_fast_ns)
declare -A figure
for name in leakage_nw leakage_cold_nw power_uw cells area_um2; do
    figure[$name]=$(value $name)
done

echo "setup_slack_ns = $(lesser "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(lesser "$hold_slow" "$hold_fast")"
echo "violations = $((drc + antenna))"
for name in leakage_nw leakage_cold_nw power_uw cells area_um2; do
    echo "$name = ${figure[$name]}"
done
