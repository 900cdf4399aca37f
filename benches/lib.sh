# Shared shell functions of the benches (sourced, not run).
#
# Every bench is a command bench of signoff/pll.toml: it starts in the project's root with
# $SIGNOFF_HEADER (models, .temp, vdd and the corner's rs, cs, cw) and $SIGNOFF_NETLIST (the
# leaf cells), works in $SIGNOFF_DIR and prints its figures as "name = number" on stdout.
# Nothing else may look like a figure on either stream: ngspice's own output goes to log files.
# A bench that cannot measure a figure prints nothing for it and exits non-zero.

set -euo pipefail

ROOT=${ROOT:-$(pwd)}
MEAS="$ROOT/build/bin/pllmeas"

die() {
    echo "bench error: $*" >&2
    exit 1
}

need_env() {
    local v
    for v in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER; do
        [ -n "${!v:-}" ] || die "$v is not set: run this bench through signoff"
    done
    [ -f "$SIGNOFF_HEADER" ] || die "no header file $SIGNOFF_HEADER"
    [ -f "$SIGNOFF_NETLIST" ] || die "no netlist file $SIGNOFF_NETLIST"
    [ -x "$MEAS" ] || die "measurement tool $MEAS is not built (run make)"
}

# deck_head TITLE [PARENT ...]: the first lines of a deck: title, corner header, leaf cells and the
# project's parent blocks (spice/NAME.sp, levels above the leaf cells) that the deck instantiates.
# signoff netlists only the leaf cells; a parent is read from spice/ at run time into the run folder
# with its device lines named as signoff names the leaf cells' (M... becomes NM..., the OSDI device
# letter of ngspice), so that the deck simulates the parent as it stands in the tree.
deck_head() {
    local title=$1
    shift
    echo "* $title"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    local p
    for p in "$@"; do
        [ -f "$ROOT/spice/$p.sp" ] || die "no parent block spice/$p.sp"
        sed -E 's/^([Mm])/N\1/' "$ROOT/spice/$p.sp" >"$SIGNOFF_DIR/parent_$p.sp"
        echo ".include $SIGNOFF_DIR/parent_$p.sp"
    done
}

# run_spice DECK: runs ngspice in batch mode on DECK (in the current folder), its output in
# DECK's name with .log. Fails on a non-zero exit and on the messages with which ngspice reports a
# failed or cut-short analysis (it can exit 0 after an aborted run).
run_spice() {
    local deck=$1
    local log=${deck%.sp}.log
    if ! ngspice -b "$deck" >"$log" 2>&1; then
        die "ngspice failed on $deck (see $log)"
    fi
    if grep -q -i -E 'timestep too small|simulation interrupted|aborted|^error|fatal|no such vector|run simulation\(s\) aborted|can.t find' "$log"; then
        die "ngspice reported a failure on $deck (see $log)"
    fi
}
