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

# spice_failed LOG: true when an ngspice log reports a failed or cut-short analysis (ngspice can
# exit 0 after an aborted run).
spice_failed() {
    grep -q -i -E 'timestep too small|simulation interrupted|aborted|^error|fatal|no such vector|can.t find' "$1"
}

# try_spice DECK: runs ngspice in batch mode on DECK (in the current folder), its output in DECK's
# name with .log; returns non-zero on a non-zero exit or a failure in the log, keeping that log as
# DECK.fail.log (for a bench that runs a stalled deck again at a finer step).
try_spice() {
    local deck=$1
    local log=${deck%.sp}.log
    if ngspice -b "$deck" >"$log" 2>&1 && ! spice_failed "$log"; then
        return 0
    fi
    cp "$log" "${deck%.sp}.fail.log"
    return 1
}

# run_spice DECK: as try_spice, but a failure ends the bench.
run_spice() {
    try_spice "$1" || die "ngspice failed on $1 (see ${1%.sp}.log)"
}

# print_figures LOG COUNT [PREFIX]: the deck's lines "PREFIX NAME = NUMBER" (PREFIX "figure" unless
# given) become the bench's figures; fails unless there are exactly COUNT of them, each a number.
print_figures() {
    local log=$1 count=$2 prefix=${3:-figure} n all
    n=$(grep -c -E "^$prefix [a-z0-9_]+ = -?[0-9]" "$log" || true)
    all=$(grep -c "^$prefix " "$log" || true)
    [ "$n" = "$count" ] && [ "$all" = "$count" ] || die "the bench printed $n of $count figures ($all lines) (see $log)"
    sed -n "s/^$prefix //p" "$log"
}

# cell_devices CELL NAME PORTS DEVICES WHY: the lines of DEVICES (device names, M for a transistor)
# copied from the subcircuit CELL of signoff's netlist, as a subcircuit NAME with PORTS; ends the
# bench unless every one is found (WHY says what the copy is for).
cell_devices() {
    local cell=$1 name=$2 ports=$3 devices=$4 why=$5 body d
    body=$(awk -v want=" $devices " -v cell="$cell" '
        tolower($1) == ".subckt" && tolower($2) == cell { inside = 1; next }
        inside && tolower($1) == ".ends" { inside = 0 }
        inside { n = $1; sub(/^[Nn][Mm]/, "M", n); if (index(tolower(want), " " tolower(n) " ")) print }' "$SIGNOFF_NETLIST")
    for d in $devices; do
        printf '%s\n' "$body" | awk -v d="$d" '{ n = $1; sub(/^[Nn][Mm]/, "M", n) } tolower(n) == tolower(d) { f = 1 } END { exit !f }' ||
            die "the $cell cell of $SIGNOFF_NETLIST has no device $d ($why)"
    done
    echo ".subckt $name $ports"
    printf '%s\n' "$body"
    echo ".ends $name"
}

# vco_input: the vco's vctrl input and bias diode as a subcircuit vco_in (vctrl ibias vdd vss), its
# lines copied from the vco cell of signoff's netlist; ends the bench unless every one is found.
# The load of vctrl in the cp and lpf benches (design review R-10): the ring itself would force ps
# steps on the whole deck.
VCO_IN_DEVICES="Mdb Mv Rdeg Mpa Mpb Mnb Cvs Cva Cvb Cw_vctrl"
vco_input() {
    cell_devices vco vco_in "vctrl ibias vdd vss" "$VCO_IN_DEVICES" "the vctrl input this bench loads vctrl with"
}

# phbuf_stage: the phase buffer's output stage (spice/phbuf.sp M5..M8, o1 -> o2 -> out) as the
# clock driver src -> nd -> clk, read from that file at run time so that the bench stays in step
# (the dff, presc and div benches' clock, as a phase buffer drives the prescaler)
phbuf_stage() {
    local s
    s=$(sed -n -E '/^M[5-8] /{ s/^M([5-8]) o2 o1 /NMd\1 nd src /; s/^M([5-8]) out o2 /NMd\1 clk nd /; s/ *\$ .*$//; p }' "$ROOT/spice/phbuf.sp")
    [ "$(echo "$s" | grep -c -E '^NMd[56] nd src (vdd vdd pmos|vss vss nmos)_lvt |^NMd[78] clk nd (vdd vdd pmos|vss vss nmos)_lvt ')" = 4 ] \
        || die "spice/phbuf.sp: no output stage M5..M8 (o1 -> o2 -> out) where the bench reads it"
    echo "$s"
}

bits() { # bits VALUE WIDTH: the binary digits, most significant first, as 0/1 words
    local v=$1 w=$2 i out=""
    for ((i = w - 1; i >= 0; i--)); do out="$out $(((v >> i) & 1))"; done
    echo $out
}
# bit_params PREFIX VALUE WIDTH: the .param words PREFIX(WIDTH-1)=b .. PREFIX0=b that set a bus
# (the decks' sources are {PREFIXk*vdd})
bit_params() {
    local b i out=""
    b=($(bits "$2" "$3"))
    for ((i = 0; i < $3; i++)); do out="$out $1$(($3 - 1 - i))=${b[$i]}"; done
    echo "${out# }"
}

# ---------------------------------------------------------------- plain decks
# A bench's decks are plain ngspice files in benches/decks/ that a designer can run by hand: each
# begins with ".include header.inc" (models, corner and cells) and ".include values.inc" (the run's
# own values: band, code, vctrl, seed, times), both read from the folder ngspice runs in, and writes
# its data files there. The script writes the two files and runs the deck:
#   cd RUN; write header.inc and values.inc; ngspice -b $ROOT/benches/decks/NAME.sp
# By hand, header.inc is three lines: .include of the kit's models with .temp and the corner's
# .params (signoff's header), .include of the cells, .include of spice/junction.inc.

# header_inc [PARENT ...]: writes header.inc in the current folder: signoff's header and netlist,
# then the parent blocks (spice/NAME.sp, levels above the leaf cells) as deck_head reads them.
header_inc() {
    local p
    {
        echo "* header of the plain decks (written by the bench: signoff's corner header and cells)"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        for p in "$@"; do
            [ -f "$ROOT/spice/$p.sp" ] || die "no parent block spice/$p.sp"
            sed -E 's/^([Mm])/N\1/' "$ROOT/spice/$p.sp" >"parent_$p.sp"
            echo ".include $(pwd)/parent_$p.sp"
        done
    } >header.inc
}

# try_deck NAME [LOG]: runs the plain deck benches/decks/NAME.sp in the current folder (which holds
# header.inc and values.inc); its output in LOG (NAME.log unless given); non-zero on a non-zero
# exit or a failure in the log, keeping that log as LOG's name with .fail.log.
try_deck() {
    local name=$1 log=${2:-$1.log}
    [ -f "$ROOT/benches/decks/$name.sp" ] || die "no plain deck benches/decks/$name.sp"
    [ -f header.inc ] && [ -f values.inc ] || die "deck $name: no header.inc or values.inc in $(pwd)"
    if ngspice -b "$ROOT/benches/decks/$name.sp" >"$log" 2>&1 && ! spice_failed "$log"; then
        return 0
    fi
    cp "$log" "${log%.log}.fail.log"
    return 1
}

# run_deck NAME [LOG]: as try_deck, but a failure ends the bench.
run_deck() {
    try_deck "$@" || die "ngspice failed on benches/decks/$1.sp in $(pwd) (see ${2:-$1.log})"
}

# pfd_cp_zero_params LOG: from the log of benches/decks/pfd-cp-zero.sp (the pfd driving the pump at
# zero phase error), the loop model's keys `pfd.reset = S` (the mean of the up and dn widths) and
# `cp.q0 = C` (the net switching charge a reset delivers into vctrl, signed), with a comment line
# giving both widths and the three cycles' charges; fails unless each line is there once, both
# widths are positive and the three cycles agree (the greatest less the least within 20 % of the
# mean's size, or 5 aC): a pump that has not settled into its cycle gives no q0.
pfd_cp_zero_params() {
    awk '
        $1 == "RESET" && NF == 3 { ru = $2; rd = $3; nr++ }
        $1 == "Q0" && NF == 2 { q0 = $2; nq++ }
        $1 == "QCYCLES" && NF == 4 { a = $2; b = $3; c = $4; nc++ }
        END {
            if (nr != 1 || nq != 1 || nc != 1 || !(ru > 0) || !(rd > 0) || q0 == "") exit 1
            hi = a; if (b > hi) hi = b; if (c > hi) hi = c
            lo = a; if (b < lo) lo = b; if (c < lo) lo = c
            m = (a + b + c) / 3; if (m < 0) m = -m
            if (hi - lo > 0.2 * m && hi - lo > 5e-18) exit 2
            printf "# pfd into the pump at zero error: up %.4g ps, dn %.4g ps; charge a cycle %.4g %.4g %.4g C\n", ru * 1e12, rd * 1e12, a, b, c
            printf "pfd.reset = %.6g\ncp.q0 = %.6g\n", (ru + rd) / 2, q0
        }' "$1"
}
