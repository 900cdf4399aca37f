#!/usr/bin/env bash
# flow/run.sh: the logic pll_ctrl (rtl/) through the stock OpenROAD flow (ORFS, $FLOW_HOME) on the
# ASAP7 cells, to a routed block, then its timing at the slow and at the fast corner.
#
#   flow/run.sh          synthesis (slow library), floorplan, placement, clock tree, global and
#                        detailed routing (ORFS's `route`), then the finish stage without its GDS
#                        (ORFS's `do-finish`: fill, final report, 6_final.odb, .def, .v, .spef),
#                        repairing at both corners (flow/config.mk); then flow/timing.tcl once a
#                        corner, one corner's Liberty loaded alone, on the extracted final block:
#                        REPORTS/7_timing_slow.rpt and 7_timing_fast.rpt. Every run starts afresh.
#   flow/run.sh --png    streams the last run's 6_final.def out to 6_final.gds (ORFS's `do-gds`,
#                        klayout) and renders it into doc/plots/layout.png (klayout in
#                        $PYTHON_EXE; by hand, never in CI, which reads nothing from the GDS).
#
# Outputs go under FLOW_WORK (default build/flow/, ignored by git; never under $FLOW_HOME):
# logs/, objects/, reports/ and results/ of ORFS's own layout, asap7/pll_ctrl/base/, flow.log
# with the flow's console output, and timing_slow.log and timing_fast.log with the two timing
# runs'. The script writes nothing on stdout; it exits non-zero when a step fails or a final file
# is missing.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=${FLOW_WORK:-$ROOT/build/flow}
SUB=asap7/pll_ctrl/base
RESULTS=$WORK/results/$SUB
REPORTS=$WORK/reports/$SUB
PNG=$ROOT/doc/plots/layout.png

die() { echo "flow/run.sh: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not hold the ORFS flow"
for t in openroad yosys make; do command -v $t >/dev/null || die "$t is not installed"; done

ORFS=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$ROOT/flow/config.mk"
      PROJECT="$ROOT" WORK_HOME="$WORK" FLOW_VARIANT=base)

LOG=$WORK/flow.log
run() {
    if ! "$@" >>"$LOG" 2>&1; then
        tail -n 30 "$LOG" >&2
        die "failed: ${*: -1} (the whole console output: $LOG)"
    fi
}

if [ "${1:-}" = "--png" ]; then
    [ -s "$RESULTS/6_final.def" ] || die "no $RESULTS/6_final.def: run flow/run.sh first"
    [ -n "${PYTHON_EXE:-}" ] || die "PYTHON_EXE (the Python with the klayout module) is not set"
    rm -f "$RESULTS/6_final.gds"
    run "${ORFS[@]}" do-gds
    [ -s "$RESULTS/6_final.gds" ] || die "the flow left no $RESULTS/6_final.gds"
    mkdir -p "$(dirname "$PNG")"
    # The routed block: the cells' M1 in grey, the signal metals M2 (blue), M3 (green), M4
    # (orange), and M5 (red) and M6 (violet), which carry the power grid's straps and a few
    # signals (GDS layers 20, 30, 40, 50, 60; M7 stays empty); all levels of the hierarchy,
    # 640 pixels square.
    "$PYTHON_EXE" - "$RESULTS/6_final.gds" "$PNG" <<'PY'
import sys
import klayout.lay as lay
gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.clear_layers()
for layer, colour in [(19, 0xb0b0b0), (20, 0x3060d0), (30, 0x30a040), (40, 0xe08020),
                      (50, 0xc02020), (60, 0x8040c0), (235, 0x000000)]:
    p = lay.LayerPropertiesNode()
    p.source = f"{layer}/0@1"
    p.fill_color = colour
    p.frame_color = colour
    p.dither_pattern = 0 if layer in (20, 30, 40, 50, 60) else 1
    view.insert_layer(view.end_layers(), p)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
PY
    size=$(stat -c %s "$PNG")
    [ "$size" -lt 200000 ] || die "layout.png is $size bytes (over 200 kB)"
    exit 0
fi
[ $# = 0 ] || die "usage: flow/run.sh [--png]"

rm -rf "$WORK/logs/$SUB" "$WORK/objects/$SUB" "$WORK/reports/$SUB" "$WORK/results/$SUB"
mkdir -p "$WORK"
: >"$LOG"
# Up to the routed block the steps' own timing and power summaries (report_metrics: reports/*.rpt
# and the .json records of synthesis to global routing) are left out: nothing reads them, and the
# repairs do not depend on them (every step's database is the same with and without them). The
# finish stage writes its summary (6_report.json: the core and
# cell areas and the cell count).
run "${ORFS[@]}" SKIP_REPORT_METRICS=1 route
run "${ORFS[@]}" do-finish
for f in 6_final.odb 6_final.def 6_final.spef 6_final.v; do
    [ -s "$RESULTS/$f" ] || die "the flow left no $RESULTS/$f"
done
# The two corners' timing side by side, one thread each (the bench's two cores), each with its
# own console log.
pids=()
for corner in slow fast; do
    rm -f "$REPORTS/7_timing_$corner.rpt"
    "${ORFS[@]}" run NUM_CORES=1 RUN_SCRIPT="$ROOT/flow/timing.tcl" \
        RUN_LOG_NAME_STEM="7_timing_$corner" TIMING_CORNER="$corner" \
        >"$WORK/timing_$corner.log" 2>&1 &
    pids+=($!)
done
i=0
for corner in slow fast; do
    wait "${pids[$i]}" || { tail -n 30 "$WORK/timing_$corner.log" >&2
                            die "failed: timing at $corner (its console output: $WORK/timing_$corner.log)"; }
    [ -s "$REPORTS/7_timing_$corner.rpt" ] || die "no timing report at $corner"
    i=$((i + 1))
done
