#!/bin/bash
# Bench ring: the vco loaded as in the loop, its band map and its gain (definitions: ring.*), and its
# tail-gate filter (design review R-6, R-16).
#
# Two plain decks (benches/decks/), each run in its own folder of $SIGNOFF_DIR, which holds the
# deck's header.inc (signoff's header and cells) and values.inc (this run's values):
#   ring-table   the ring (spice/vco.sp) loaded as benches/ring_dut.sp has it: 8 phase buffers
#                (phbuf k: inp = ph k, inn = ph k+4), each loaded by 4 sampler_load, and the 8
#                divider-tap buffers, each loaded by one clk_load; bias sources the ring's bias
#                current; vctrl and the band pins through 500 ohm with 20 fF at each pin. One
#                transient walks all 16 bands in Gray order (one band line changes at a time), each
#                through VL, VM - dv, VM + dv, VH (0.30, 0.45, 0.55, 0.70 VDD; dv = 0.05 VDD) in
#                serpentine order: a band step settles for 0.5 ns, a vctrl step for 60 ps, then the
#                period is one full period from three consecutive zero crossings of ph0 with ph4
#                (the deck pauses the transient just past each). The model bench runs the same deck
#                for its ring tables. f(VM) is the mean of f(VM - dv) and f(VM + dv) (the band map
#                is smooth there: the two differ by about 10 %, so the mean is off f(VM) by about
#                0.1 %); kvco_bK is their difference over 2 dv, the local slope at VM.
#                Prints fmin_ghz, fmax_ghz, overlap_min_pct, kvco_bK_ghz_per_v (K = 0..15),
#                ring_power_mw (the vco alone, at the band whose f(VM) is nearest 4.75 GHz, mean
#                over its two VM points, each averaged over its measured period), phbuf_power_uw
#                (one lane buffer with its four loads' clock charge, same points), the band, f(VM)
#                and kvco of that band (band475, f475_ghz, kvco475_ghz_per_v); tune_min_pct (least
#                over bands of (f(VH) - f(VL)) / (2 f(VM)) x 100, R-3), step_max_pct (greatest over
#                bands k = 0..14 of (f(VM, k+1) / f(VM, k) - 1) x 100, R-14), fvm_b8_ghz (f(VM) of
#                band 8: the drift at a fixed band is the half-spread of this figure between the
#                0 C and 105 C runs of a corner, R-1), tail_min_v (least over the 64 points of
#                stage 0's tail node, each averaged over its measured period, R-3), fvm_b15_min_ghz
#                and fvm_b0_max_ghz (f(VM) of band 15 and of band 0 at this run's temperature: the
#                band map's ends, R-21; the rows take the least of the first and the greatest of
#                the second over the temperatures).
#   ring-filter  the tail-gate filter, on the vco with bias alone, bfast low, vctrl at VM, not
#                oscillating (small-signal, an estimate of the oscillating ring's): ctf_pf,
#                filt_pole_khz, tailfilt_drop_mv, ibf_settle_ns (their definitions in the deck).
# Figures are computed in the decks (ngspice control language) and copied out of their logs, so the
# bench prints only what the simulation measured; the band map goes to ring.map (not figures).
# Cost (signoff sim, one core, CPU, 2026-12-22, on a machine loaded by other runs): about 3.1 min a
# job (tt 3.2, ff 3.0; 33 ns of the ring: a start of 0.8 ns, 15 band steps of 0.5 ns, 64 points of
# about 0.4 ns); the bench with its own fixed-window deck at 3 ps steps took 4.4.

source "$(dirname "$0")/lib.sh"
for v in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER; do
    [ -n "${!v:-}" ] || die "$v is not set: run this bench through signoff"
done
[ -f "$SIGNOFF_HEADER" ] || die "no header file $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || die "no netlist file $SIGNOFF_NETLIST"
W=$SIGNOFF_DIR

# try_table: runs benches/decks/ring-table.sp in the current folder. The deck pauses its transient
# with `stop`, which ngspice reports as an interrupt (not a failure); anything else in the log is.
# ngspice's stderr goes to its own file (written unbuffered, it would split the deck's echo lines).
# The model bench has the same function.
try_table() {
    local log=ring-table.log
    if ngspice -b "$ROOT/benches/decks/ring-table.sp" >"$log" 2>ring-table.err; then
        grep -h -v -E 'simulation interrupted|pause requested|condition met' "$log" ring-table.err >"$log.chk" || true
        if ! spice_failed "$log.chk" && grep -q '^DECKEND ' "$log"; then return 0; fi
    fi
    cat "$log" ring-table.err >ring-table.fail.log
    return 1
}

# ---- the band map: at 5 ps steps, again at 2 and 1 ps if a run stalls
mkdir -p "$W/table"
cd "$W/table"
header_inc
ok=0
for step in 5e-12 2e-12 1e-12; do
    {
        echo "* values of this run of benches/decks/ring-table.sp (benches/ring.sh, corner $SIGNOFF_CORNER, $SIGNOFF_TEMP C):"
        echo "* band settling 0.5 ns, vctrl settling 60 ps, largest time step $step s; bands in Gray order"
        echo ".csparam tband=0.5e-9 tvc=60e-12 tmax=$step"
        echo ".control"
        echo "compose bseq values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8"
        echo "compose vfr values 0.30 0.45 0.55 0.70"
        echo ".endc"
    } >values.inc
    if try_table; then ok=1; break; fi
    mv ring-table.fail.log "ring-table.$step.fail.log"
done
[ $ok = 1 ] || die "ngspice failed on benches/decks/ring-table.sp at every step (see $W/table/ring-table.*.fail.log)"
[ "$(grep -c '^RING ' ring-table.log)" = 64 ] || die "ring: $(grep -c '^RING ' ring-table.log) of 64 points measured (see $W/table/ring-table.log)"
grep -q '^FIG fmin_ghz = [0-9]' ring-table.log || die "ring: no band map in $W/table/ring-table.log"
grep '^MAP ' ring-table.log | sed 's/^MAP //' >"$W/ring.map"
print_figures ring-table.log 30 FIG

# ---- the tail-gate filter
mkdir -p "$W/filter"
cd "$W/filter"
header_inc
echo "* benches/decks/ring-filter.sp takes no per-run values" >values.inc
run_deck ring-filter
print_figures ring-filter.log 4 FIG
