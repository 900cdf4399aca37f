#!/usr/bin/env bash
# Bench flow: the logic pll_ctrl through the stock OpenROAD flow on the ASAP7 cells (architecture,
# Benches and figures; definitions, flow.setup_slack_ns, flow.hold_slack_ns, flow.route_violations).
# It simulates nothing: it runs flow/run.sh (synthesis on the slow library, placement, clock tree
# and routing repaired at the slow and the fast corner, 5 % derate in flow/constraint.sdc) on two
# threads (NUM_CORES in flow/config.mk: the bench holds two of the machine's cores), in
# $SIGNOFF_DIR/flow (or build/flow by hand), and reads the flow's own reports:
#   reports/.../7_timing_slow.rpt, 7_timing_fast.rpt   flow/timing.tcl on the routed, extracted block,
#       one corner's Liberty each: `worst slack max X` (setup) and `worst slack min X` (hold), in ps
#   logs/.../5_2_route.json            the detailed router's count detailedroute__route__drc_errors
#   logs/.../6_report.json             the final block: core area, standard-cell area and count
# Figures: setup_slack_ns and hold_slack_ns (the worse of slow and fast, in ns), route_violations,
# and, with no row (for the datasheet), core_area_um2, cell_area_um2 and cells (standard cells,
# taps and fillers included, as the flow counts them). A report or a line that is missing or not
# read prints nothing for its figure, and the script exits non-zero.
set -euo pipefail

ROOT=$(pwd)
WORK=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
WORK=${WORK:-$ROOT/build/flow}
SUB=asap7/pll_ctrl/base
REPORTS=$WORK/reports/$SUB
LOGS=$WORK/logs/$SUB

die() { echo "flow bench: $*" >&2; exit 1; }

FLOW_WORK=$WORK bash "$ROOT/flow/run.sh" || die "flow/run.sh failed (its console output: $WORK/flow.log)"

rc=0
# slack KIND FILE: the one `worst slack KIND X` line of FILE, X in ps
slack() {
    local v
    v=$(awk -v k="$1" '$1 == "worst" && $2 == "slack" && $3 == k && NF == 4 { print $4 }' "$2")
    [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || return 1
    [[ $v =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || return 1
    echo "$v"
}

setup=() hold=()
for corner in slow fast; do
    r=$REPORTS/7_timing_$corner.rpt
    [ -s "$r" ] || { echo "flow bench: no timing report $r" >&2; rc=1; continue; }
    grep -qx "corner $corner" "$r" || { echo "flow bench: $r is not of corner $corner" >&2; rc=1; continue; }
    s=$(slack max "$r") && setup+=("$s") || { echo "flow bench: no setup slack in $r" >&2; rc=1; }
    h=$(slack min "$r") && hold+=("$h") || { echo "flow bench: no hold slack in $r" >&2; rc=1; }
    # an endpoint left unconstrained or a clock left off would make the slack a partial one
    if grep -q -E '^Warning|[Uu]nconstrained|[Uu]nclocked|no clock|combinational loop' "$r"; then
        echo "flow bench: check_setup reports a problem at $corner ($r)" >&2; rc=1
    fi
    grep -E '^worst slack' "$r" | sed "s/^/$corner: /" >&2
done
# the worse of the two corners, ps to ns
worst() { printf '%s\n' "$@" | awk 'NR == 1 || $1 < m { m = $1 } END { printf "%.4g\n", m / 1000 }'; }
[ ${#setup[@]} = 2 ] && echo "setup_slack_ns = $(worst "${setup[@]}")"
[ ${#hold[@]} = 2 ] && echo "hold_slack_ns = $(worst "${hold[@]}")"

# metric FILE KEY: an integer or real metric of one of the flow's JSON records
metric() {
    python3 - "$1" "$2" <<'PY'
import json, math, sys
path, key = sys.argv[1:3]
try:
    v = json.load(open(path))[key]
except (OSError, ValueError, KeyError) as e:
    sys.exit(f"flow bench: no {key} in {path} ({e})")
if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
    sys.exit(f"flow bench: {key} in {path} is not a number: {v!r}")
print(v)
PY
}
if v=$(metric "$LOGS/5_2_route.json" detailedroute__route__drc_errors); then
    [[ $v =~ ^[0-9]+$ ]] && echo "route_violations = $v" || { echo "flow bench: route count $v" >&2; rc=1; }
else rc=1; fi
if v=$(metric "$LOGS/6_report.json" finish__design__core__area); then echo "core_area_um2 = $v"; else rc=1; fi
if v=$(metric "$LOGS/6_report.json" finish__design__instance__area__stdcell); then echo "cell_area_um2 = $v"; else rc=1; fi
if v=$(metric "$LOGS/6_report.json" finish__design__instance__count__stdcell); then echo "cells = $v"; else rc=1; fi
exit $rc
