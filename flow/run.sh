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

declare -A setup hold skew_setup skew_hold release pulses
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    report=$work/slack_$corner.log
    FLOW_ODB=$results/6_final.odb FLOW_LIB=$lib FLOW_SDC=$root/flow/constraint.sdc FLOW_CORNER=$corner \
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

    # Snapshot margin against the state[0] tree, and the arm release skew
    skew_setup[$corner]=$(sed -n 's/^snapshot skew slack max \(-\?[0-9.]\+\)$/\1/p' "$report")
    skew_hold[$corner]=$(sed -n 's/^snapshot skew slack min \(-\?[0-9.]\+\)$/\1/p' "$report")
    release[$corner]=$(sed -n 's/^arm release skew \(-\?[0-9.]\+\)$/\1/p' "$report")
    [[ ${skew_setup[$corner]} =~ ^-?[0-9]+\.[0-9]+$ && ${skew_hold[$corner]} =~ ^-?[0-9]+\.[0-9]+$ \
       && ${release[$corner]} =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no snapshot skew in $report"
    echo "$corner: snapshot skew slack ${skew_setup[$corner]} ns setup, ${skew_hold[$corner]} ns hold, arm release ${release[$corner]} ns apart"

    # state[0] runs close to the flip-flops' least pulse width at slow
    pulses[$corner]=$(grep -cE '\((low|high)\) .*\(VIOLATED\)$' "$report" || true)
    echo "$corner: ${pulses[$corner]} pulse width violations"
done

worst() {
    python3 -c 'import sys; print(f"{min(map(float, sys.argv[1:])):.4f}")' "$@"
}

echo "netlist: $results/1_2_yosys.v $results/6_final.v"
echo "route_violations = $violations"
echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[fast]}")"
echo "snapshot_skew_slack_ns = $(worst "${skew_setup[slow]}" "${skew_setup[fast]}" "${skew_hold[slow]}" "${skew_hold[fast]}")"
echo "arm_release_skew_ns = $(python3 -c 'import sys; print(f"{max(abs(float(v)) for v in sys.argv[1:]):.4f}")' "${release[slow]}" "${release[fast]}")"

echo "pulse_width_violations = $(( ${pulses[slow]} + ${pulses[fast]} ))"

# The two edge domains must see the arm release at adjacent transitions
python3 -c 'import sys; sys.exit(max(abs(float(v)) for v in sys.argv[1:]) > 0.1)' "${release[slow]}" "${release[fast]}" \
    || fail "the arm release reaches the two edge domains more than 0.1 ns apart"
(( ${pulses[slow]} + ${pulses[fast]} == 0 )) || fail "pulse width violations, see $work/slack_slow.log and slack_fast.log"

# ---- logic bench and reset test on the synthesized netlist ----------------------

python3 "$root/benches/logic.py" --netlist "$results/1_2_yosys.v" \
    || fail "the logic bench failed on the synthesized netlist"
