#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Logic through the stock ORFS flow, with slack and DRC
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/dietapline_logic/base
logs=$work/logs/ihp-sg13g2/dietapline_logic/base
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ---- flow from scratch -------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"

/usr/bin/time -f "flow: %U s user, %S s system, %e s wall" -o "$work/flow_time.txt" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }
cat "$work/flow_time.txt"

for file in 6_final.odb 6_final.v 1_2_yosys.v; do
    [[ -s $results/$file ]] || fail "missing $results/$file"
done

# ---- routing violations --------------------------------------------------------

violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || fail "no violation count in $logs/5_2_route.json"

# ---- slack, one corner a session -------------------------------------------------

declare -A setup hold
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    report=$work/slack_$corner.log
    FLOW_ODB=$results/6_final.odb FLOW_LIB=$lib FLOW_SDC=$root/flow/constraint.sdc \
        FLOW_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
        FLOW_SPEF=$work/slack_$corner.spef \
        openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$report" 2>&1 \
        || fail "openroad failed at the $corner corner, see $report"

    # An error, or a net left without parasitics, voids the corner
    grep -qE '^\[ERROR|STA-16[0-9][0-9]' "$report" && fail "errors or unannotated nets at the $corner corner, see $report"

    setup[$corner]=$(sed -n 's/^worst slack max \(-\?[0-9.]\+\)$/\1/p' "$report")
    hold[$corner]=$(sed -n 's/^worst slack min \(-\?[0-9.]\+\)$/\1/p' "$report")
    [[ ${setup[$corner]} =~ ^-?[0-9]+\.[0-9]+$ && ${hold[$corner]} =~ ^-?[0-9]+\.[0-9]+$ ]] \
        || fail "no slack in $report"
    echo "$corner: setup ${setup[$corner]} ns, hold ${hold[$corner]} ns ($report)"
done

worst() {
    python3 -c 'import sys; print(f"{min(map(float, sys.argv[1:])):.4f}")' "$@"
}

echo "netlist: $results/1_2_yosys.v $results/6_final.v"
echo "route_violations = $violations"
echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[fast]}")"

# ---- logic bench and reset test on the synthesized netlist ----------------------

python3 "$root/benches/logic.py" --netlist "$results/1_2_yosys.v" \
    || fail "the logic bench failed on the synthesized netlist"
