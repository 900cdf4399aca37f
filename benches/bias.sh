#!/usr/bin/env bash
# Bench bias: start-up of the bias block into its real loads (definitions: bias.start_ns; design review
# DR-11, R-9). The circuits and the measurements are in the plain decks benches/decks/bias-start.sp
# and bias-dead.sp (each says what it measures); this script writes their header.inc and values.inc
# and runs them.
#
# Loads, as in the loop: ibias feeds the vco's input as spice/vco.sp has it (the diode Mdb, the
# tail-gate filter Rtf, Ctf (a capacitor) and its bypass Mbyp, and the gates of the tails' fixed
# shares Mtf0..3 and Mrtf, their drains held at 0.3 VDD), copied at run time from spice/vco.sp into
# the subcircuit vco_input that header.inc includes, with bfast high as the logic holds it through
# start-up; the ring itself is left out (it would need a 2 ps step over 2 us). iunit feeds the real
# pump (cell cp) at code 40, up and dn off, vctrl held at VM.
# Run 1 (bias-start): the supply ramps from 0 to VDD in 1 us with en high; en falls at 1.7 us; 2 us.
# Run 2 (bias-dead): the same ramp with the bias core held dead; bias_ok must read low; 1.4 us.
# Largest time step: run 1 0.05 ns (at 0.1 ns the step still collapses at the edge of bias_ok at ss
# and ff, 0 C, at 0.2 ns at tt, 0 C: doc/notes/bias-timestep-collapse.md), run 2 0.5 ns (nothing
# switches there; was 0.05 ns). The step control does not shorten the step at the edge of bias_ok
# (the step stays at its largest through it, and trap rings on the gate's nodes), so where a run
# stalls there it is run again from the start at half the largest step, at most twice (run 1: 0.05,
# 0.025, 0.0125 ns; run 2: 0.5, 0.25, 0.125 ns); the figures come from the first run that reaches
# its end, whose log is kept as the deck's NAME.log and its largest step is named on stderr (the
# doubled wire load, tt 0 C: doc/notes/bias-start-wire2-stall.md). The decks judge bias_ok and
# the currents with vector expressions (until 2026-12-22 loops of ngspice's control language over
# every time point, about half of the bench's time: doc/notes/bias-bench-cost.md).
# Figures (schematic, at the corner that signoff gives): from run 1 start_ns, ibias_ua, iunit_ua,
# iunit_err_pct, ibias_off_na, settle_ns, ok_lead_ns, ok_early; from run 2 ok_when_dead (their
# definitions in the decks' headers).
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
cd "$W"

TMAX_START="0.05n 0.025n 0.0125n"
TMAX_DEAD="0.5n 0.25n 0.125n"

# run_steps NAME STEP...: runs the plain deck NAME at each largest step in turn until one reaches its
# end (its log NAME_STEP.log, the failed ones kept as NAME_STEP.fail.log), and copies that log to
# NAME.log; the bench ends if none does
run_steps() {
    local name=$1 step
    shift
    for step in "$@"; do
        echo ".param tmax=$step" >values.inc
        if try_deck "$name" "${name}_$step.log"; then
            cp "${name}_$step.log" "$name.log"
            echo "bias: $name ran at a largest step of $step" >&2
            return 0
        fi
        echo "bias: $name stalled at a largest step of $step (see ${name}_$step.fail.log)" >&2
    done
    die "ngspice failed on benches/decks/$name.sp at every largest step ($*) in $(pwd)"
}

# header.inc: signoff's header and cells, then the vco's input devices, copied from the vco as it
# stands (device lines renamed as signoff does)
header_inc
vin=$W/vco_input.sp
{
    echo "* the vco's input: diode, tail-gate filter, bypass and the tails' fixed-share gates (from spice/vco.sp)"
    echo ".subckt vco_input ibias bfast tl vdd vss"
    grep -E '^(Mdb|Rtf|Ctf|Mbyp|Cibf|Cw_ibias) ' "$ROOT/spice/vco.sp" | sed -E 's/^M/NM/; s/ \$ .*$//'
    grep -E '^(Mtf[0-3]|Mrtf) ' "$ROOT/spice/vco.sp" | sed -E 's/^M/NM/; s/ \$ .*$//' |
        awk '{ $2 = "tl"; print }'
    echo ".ends vco_input"
} >"$vin"
for d in NMdb Rtf Ctf NMbyp NMtf0 NMtf1 NMtf2 NMtf3 NMrtf; do
    grep -q "^$d " "$vin" || die "bias: the vco input device ${d#N} is not in spice/vco.sp"
done
echo ".include $vin" >>header.inc

run_steps bias-start $TMAX_START
run_steps bias-dead $TMAX_DEAD
print_figures bias-start.log 8
print_figures bias-dead.log 1
