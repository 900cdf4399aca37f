#!/usr/bin/env bash
# Bench dff: the nine-transistor TSPC flip-flop alone, its output levels with d held and its
# clk-to-q (definitions: dff.qb_droop_pct; architecture, Blocks: tspc_dff; design review R-18).
#
# Drive, as in the divider: a pulse source with edges of 20 % of the period feeds two CMOS inverters
# that are the phase buffer's output stage (spice/phbuf.sp M5-M8, read from that file at run time);
# their output clk clocks the flop under test and its load. d comes from a static
# inverter (nfin 2/1 at l 40n, as the divider's next-state gates) on a PWL source. Load: qb drives
# the d input of a second tspc_dff on the same clk (a counter flop), and every net has {cw}.
# Each transient runs 29 clk periods from no operating point (uic: every node at 0 V, the supply on
# at t = 0; a DC solution of the dynamic nodes means nothing), d high for the first 4.1 periods, low
# until 16.1, then high; d moves at a falling clk edge, half a period before the edge that takes it.
# Clk's rising edges cross 50 % near 0.6 + k periods.
#   d held at 0: qb should sit at VDD from 5.1 to 16.55 periods (11 rising edges, both phases);
#   d held at 1: qb should sit at 0 from 17.1 to 28.9 periods (12 rising edges, both phases).
# qb_droop_pct: the greatest departure of qb from the rail it should sit at, either way (below VDD
# or above it with d at 0; above 0 V or below it with d at 1), as % of VDD, over both windows and
# both frequencies (3.0 and 6.0 GHz).
# clk_to_q_ps: from clk's rising 50 % crossing to qb's 50 % crossing at the edges that take d = 0
# (qb rises) and d = 1 (qb falls); the greater of the two at both frequencies.
# One ngspice at a time (signoff runs the two temperatures side by side); time step 0.5 ps, trap.
# Each transient is the plain deck benches/decks/dff-run.sp in a folder of its own (dff_30, dff_60)
# with header.inc (signoff's corner header and cells, and the clock driver phbuf_out) and
# values.inc (the frequency).
# Figures (schematic, at the corner that signoff gives): qb_droop_pct, clk_to_q_ps.
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
cd "$W"

# The clock driver as a subcircuit (this bench's own function; the presc bench has the same):
# phbuf_stage of benches/lib.sh, its middle node nd with {cw}, as the plain decks instantiate it.
DRV=$(phbuf_stage)
driver_subckt() {
    echo ".subckt phbuf_out src clk vdd vss"
    echo "$DRV"
    echo "Cnd nd vss {cw}"
    echo ".ends phbuf_out"
}

# run_f TENTHS: one transient at TENTHS/10 GHz in folder dff_T; writes dff_T.res as
# "droop_pct lh_ps hl_ps"
run_f() {
    local t=$1
    local fg="${t:0:-1}.${t: -1}"
    local dir="dff_${t}"
    mkdir -p "$dir"
    cd "$dir"
    rm -f dff.res
    header_inc
    driver_subckt >>header.inc
    echo ".param f=${fg}e9" >values.inc
    run_deck dff-run
    [ -f dff.res ] || die "no result from benches/decks/dff-run.sp in $dir (see $dir/dff-run.log)"
    cp dff.res "$W/dff_${t}.res"
    cd "$W"
}

: >dff.log
DR=-1
CQ=-1
for t in 30 60; do
    (run_f "$t") >"dff_${t}.out" 2>&1 || { grep -v '[=]' "dff_${t}.out" >&2; die "the transient at $t tenths of GHz failed"; }
    read -r drp lh hl <"dff_${t}.res" || die "no result line for $t tenths of GHz"
    # a clk-to-q outside (0, half a period) is a flop that did not take d at that edge
    awk -v a="$lh" -v b="$hl" -v f="$t" 'BEGIN { h = 5000 / f; exit !(a > 0 && b > 0 && a < h && b < h) }' \
        || die "qb did not follow d within half a period at $t tenths of GHz (rise $lh ps, fall $hl ps)"
    echo "fin $t: droop $drp %, clk-to-q rise $lh ps, fall $hl ps" >>dff.log
    DR=$(awk -v a="$DR" -v b="$drp" 'BEGIN { print (b > a) ? b : a }')
    CQ=$(awk -v a="$CQ" -v b="$lh" -v c="$hl" 'BEGIN { m = (b > c) ? b : c; print (m > a) ? m : a }')
done
printf 'qb_droop_pct = %.3f\n' "$DR"
printf 'clk_to_q_ps = %.2f\n' "$CQ"
