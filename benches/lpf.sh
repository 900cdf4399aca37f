#!/usr/bin/env bash
# Bench lpf: preset settling and released leakage of the loop filter (design review DR-5, R-5, R-10).
#
# Loads (design review R-10): vctrl carries the pump with its bias on (en high, so the clamps work),
# idle as while a preset is on (the pfd's en low holds up and dn low: both currents go to the dump
# node), code 40, and the vco's vctrl input: its V-to-I stage (Mv, Rdeg, Mpa, Mpb, Mnb, their wire
# loads and Cw_vctrl) and its bias diode Mdb, which bias's ibias feeds, copied at run time from the vco
# cell of the netlist that signoff gives (as in the cp bench; the ring itself is not simulated).
#
# Run "settle": pre1:0 are driven from bench sources through inverters (20 ps edges) and step
# VL -> VH -> VL -> VM -> VH -> VM -> VL, 100 ns each. For every step, the error is
# abs(v(vctrl) 10 ns after the step - v(vctrl) 90 ns after it, at the end of that preset), i.e.
# against the tap's settled value (the taps settle with a time constant of ~2 ns).
#   settle_mv      greatest of those errors over the six steps (schematic)
#   vl_pct, vm_pct, vh_pct   settled vctrl at each preset, % of VDD (the ladder with its switches)
# Run "leak": the filter alone on vctrl, forced by a source at VL, VM, VH (a DC sweep), presets
# released (00); the loads stay off this node: their own currents would count as the filter's.
#   leak_na        greatest abs current into vctrl (definitions: lpf.leak_na) (schematic)
# Each run's CPU and wall time go to lpf.txt in the run folder (design review R-12, R-17: 1.5
# CPU-minutes a point).
# The decks are the plain decks benches/decks/lpf-settle.sp and lpf-leak.sp, run in folders of
# their own (settle, leak) with header.inc (signoff's corner header and cells; for settle also the
# vco's input vco_in) and values.inc (stop time, step, start). Should the settling transient's
# operating point fail ("transient op failed", as at 0 C with the disabled pump in an earlier
# version; doc/notes/lpf-preset-edge-collapse.md) where a plain op of the same netlist converges:
# "opic" (the first retry) runs that op alone (opmode 1, which writes its node voltages as .ic
# lines, lpf_op.ic) and starts the transient from them (uic); "uic" (the last retry) starts with
# vctrl and rc at the VL tap voltage and every other node at 0 V; both retries at a 50 ps largest
# step. Each start that fails leaves its log as settle/lpf-settle.START.fail.log.
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
cd "$W"

for c in lpf cp bias vco; do
    grep -q -i "^\.subckt $c " "$SIGNOFF_NETLIST" || die "the netlist has no cell $c (this bench loads the filter with cp, bias and vco)"
done

# ---------------- run "settle" ----------------
mkdir -p settle
cd settle
header_inc
vco_input >>header.inc
VALS=".param tstop=700n tmax=200p"
# the retries without an operating point run at a 50 ps largest step: at 200 ps both stall on
# vctrl at ss 0 C (doc/notes/lpf-fallback-starts.md)
VALS_RETRY=".param tstop=700n tmax=50p"
: >"$W/lpf.txt"
TIMEFORMAT="lpf_settle: %U s user CPU, %R s wall"
{ time for start in op opic uic; do
    case $start in
        op) echo "$VALS uic=0 opmode=0" >values.inc ;;
        opic)
            rm -f lpf_op.ic
            echo "$VALS uic=0 opmode=1" >values.inc
            try_deck lpf-settle lpf-op.log && [ -s lpf_op.ic ] || continue
            printf '%s uic=1 opmode=0\n.include lpf_op.ic\n' "$VALS_RETRY" >values.inc ;;
        uic) printf '%s uic=1 opmode=0\n.ic v(vctrl)={0.3*vdd} v(xlpf.rc)={0.3*vdd}\n' "$VALS_RETRY" >values.inc ;;
    esac
    try_deck lpf-settle && break
    mv lpf-settle.fail.log "lpf-settle.$start.fail.log"
    [ $start = uic ] && die "ngspice failed on benches/decks/lpf-settle.sp from the operating point and from uic (see $W/settle/lpf-settle.*.fail.log)"
done 2>&3; } 3>&2 2>>"$W/lpf.txt"
cd "$W"

# ---------------- run "leak" ----------------
mkdir -p leak
cd leak
header_inc
echo ".param lev0=0.30 levstep=0.20" >values.inc
TIMEFORMAT="lpf_leak: %U s user CPU, %R s wall"
{ time run_deck lpf-leak 2>&3; } 3>&2 2>>"$W/lpf.txt"
cd "$W"

print_figures settle/lpf-settle.log 4
print_figures leak/lpf-leak.log 1
