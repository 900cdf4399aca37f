#!/usr/bin/env bash
# Bench pfd: reset pulse, wide flag and enable of the PFD (design review DR-3).
#
# ref: a 250 MHz source (20 ps edges) through 500 ohm and refbuf; fb: the same kind of source
# through 500 ohm and a second refbuf (an equal gate), shifted by the phase error. up, upb, dn,
# dnb are loaded by gates equal to the cp's steering switches (spice/cp.sp: PMOS nfin 12 on up and
# upb, NMOS nfin 8 on dn and dnb). Three reference cycles a case (edges at 1, 5, 9 ns; the third
# gives the same widths as the sixth to 0.1 fs at tt 0 C), largest step 2 ps (5 ps moved the widths
# by +0.5..0.8 ps, 10 ps by +3.5 ps); figures from the third cycle (schematic):
#   reset_min_ps the narrower of the up and the dn pulse at 0 ps error (50 % crossings) (design
#                review R-8: a dead zone on one side must not hide behind the other)
#   reset_max_ps the wider of the two
#   wide_zero    1 if wide is high at 0 ps error, else 0
#   wide_pos40   1 if wide is high with ref 40 ps ahead of fb, else 0
#   wide_neg40   1 if wide is high with ref 40 ps behind fb, else 0
#   en_off       1 if up and dn stay below 10 % of VDD while en is low with a 1 ns phase error
#   up_leads     1 if up is the wider pulse with ref ahead (sign check), else 0
# wide is read 1 ns before the end, a cycle after its last update (falling ref edge). These cases
# hold frac_en low (integer mode).
#   frac_window_ps  with frac_en high, the least error of either sign that sets wide (design review
#                F-2): benches/decks/pfd-frac.sp, a bisection to 1 ps over 40..140 ps for each
#                sign, each trial one short transient (a zero-error cycle, then the trial's cycle,
#                latched at the following falling ref edge); no figure and a non-zero exit unless
#                40 ps leaves wide low and 140 ps sets it.
# The run's CPU and wall time go to pfd.txt in the run folder (design review R-12, R-17).
# pulse widths use ngspice .meas (trig/targ): the measurement tool has no pulse-width subcommand.
# The decks are the plain decks benches/decks/pfd-cases.sp and pfd-frac.sp, run in the run folder
# with header.inc (signoff's corner header and cells) and values.inc (stop time and largest step).
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
cd "$W"
header_inc
echo ".param tstop=13n tmax=2p" >values.inc
TIMEFORMAT="pfd_cases: %U s user CPU, %R s wall"
{ time run_deck pfd-cases 2>&3; } 3>&2 2>"$W/pfd.txt"
print_figures pfd-cases.log 7

# pfd-frac.sp runs a trial whose transient stalls again at half the step (a STALL line in its log),
# so its log may hold ngspice's abort messages: each must be one of those, and nothing else may fail
run_frac() {
    local aborted stalls
    ngspice -b "$ROOT/benches/decks/pfd-frac.sp" >pfd-frac.log 2>&1 || die "ngspice failed on benches/decks/pfd-frac.sp in $W (see pfd-frac.log)"
    aborted=$(grep -c -i 'simulation(s) aborted' pfd-frac.log || true)
    stalls=$(grep -c '^STALL ' pfd-frac.log || true)
    [ "$aborted" = "$stalls" ] || die "pfd-frac: $aborted aborted transients, $stalls run again (see $W/pfd-frac.log)"
    grep -v -i -E 'timestep too small|simulation\(s\) aborted' pfd-frac.log >pfd-frac.checked.log
    ! spice_failed pfd-frac.checked.log || die "pfd-frac: ngspice reports a failure (see $W/pfd-frac.log)"
}
TIMEFORMAT="pfd_frac: %U s user CPU, %R s wall"
{ time run_frac 2>&3; } 3>&2 2>>"$W/pfd.txt"
print_figures pfd-frac.log 1
