#!/usr/bin/env bash
# Bench div: the pulse-swallow divider's ratios (definitions: div.bad_ratios; architecture,
# Blocks: divider).
#
# For N = 14..19 (P = N div 4, S = N mod 4) at fin = 3.0 and 6.0 GHz: clk comes from a pulse source
# with 33 ps edges (as the presc bench; 20 % of the period at 6 GHz) through two CMOS inverters
# that are the phase buffer's output stage (spice/phbuf.sp M5-M8, read from that file at run time),
# as tap 0 clocks the divider in the loop. p2 p1 p0 s1 s0 come from inverters (nfin 1) on
# DC levels; rstb from an inverter (nfin 2) on a source with 20 ps edges: low for the first 12 clk
# periods, then high. fb is loaded by the PFD's fb input (two inverter inputs, nfin 2 each), pclk by
# one inverter input (nfin 2, the logic's pclk counter) and {cw} wires.
# A pair (N, fin) is bad unless `pllmeas ratio` finds 5 consecutive fb periods of exactly N clk
# periods after the release of rstb and counts no fb period there that is not N.
# One ngspice at a time (signoff runs the two temperatures side by side). Max time step T/50 at
# 3.0 GHz (6.7 ps), 2 ps at 6.0 GHz (design review R-12: with 1 ps at 6 GHz and retries that
# repeated a step, the bench took 9 to 13 CPU-minutes a corner point); a run whose step stalls (the
# models can, on the driver's output) is rerun once at each finer step of 4 (3.0 GHz only), 2, 1
# and 0.5 ps (no step is tried twice).
# The transient starts without an operating point (uic: every node at 0 V, supply on at t = 0):
# at 0 C the floating dynamic nodes of the counters with clk low leave the DC solution singular
# (docs/notes/div-op-floating.md); rstb is low through that start.
# Figures (schematic, at the corner that signoff gives): bad_ratios (of 12 pairs), power_uw
# (divider supply, N = 19 at 6.0 GHz, over the fb periods judged).
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
cd "$W"

DRV=$(phbuf_stage)
KPER=5

# presc45 and divider are levels above the leaf cells: their devices take the N prefix of the
# compiled models, as signoff's leaf netlist does.
for p in presc45 divider; do
    [ -f "$ROOT/spice/$p.sp" ] || die "no parent block spice/$p.sp"
    sed -E 's/^([Mm])/N\1/' "$ROOT/spice/$p.sp" >"$W/$p.inc.sp"
done

# pair_run N TENTHS: writes div_N_T.res as "ratio_ok ratio_bad power_uw" (numbers only) or fails
pair_run() {
    local n=$1 t=$2
    local fg="${t:0:-1}.${t: -1}"
    local base="div_${n}_${t}"
    local pp=$((n / 4)) ss=$((n % 4))
    local b2=$(((pp >> 2) & 1)) b1=$(((pp >> 1) & 1)) b0=$((pp & 1)) c1=$(((ss >> 1) & 1)) c0=$((ss & 1))
    local steps step
    if [ "$t" -gt 50 ]; then steps="2p 1p 0.5p"; else steps="{1/(50*f)} 4p 2p 1p 0.5p"; fi
    rm -f "$base.win"
    for step in $steps; do
    {
        deck_head "divider at $fg GHz, N = $n (P $pp, S $ss)"
        echo ".include $W/presc45.inc.sp"
        echo ".include $W/divider.inc.sp"
        cat <<EOF2
.param f=${fg}e9
.param per={1/f}
.param nper={18+6*$n}
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: pulse source with 33 ps edges into the phase buffer's output stage (spice/phbuf.sp M5-M8)
Vin src 0 pulse(0 {vdd} {0.5*per} 33p 33p {0.5*per-33p} {per})
$DRV
Cnd nd vss {cw}
Cclk clk vss {cw}
* program pins through real gates (each inverter inverts its DC level)
Vq2 q2 0 {(1-$b2)*vdd}
Vq1 q1 0 {(1-$b1)*vdd}
Vq0 q0 0 {(1-$b0)*vdd}
Vr1 r1 0 {(1-$c1)*vdd}
Vr0 r0 0 {(1-$c0)*vdd}
Ng2p p2 q2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Ng2n p2 q2 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Ng1p p1 q1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Ng1n p1 q1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Ng0p p0 q0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Ng0n p0 q0 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Nh1p s1 r1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Nh1n s1 r1 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Nh0p s0 r0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Nh0n s0 r0 vss vss nmos_lvt l=20n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
* reset: low for 14 clk periods, released with a 20 ps edge
Vrs rsrc 0 pwl(0 {vdd} {12*per} {vdd} {12*per+20p} 0)
Nrsp rstb rsrc vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nrsn rstb rsrc vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Crstb rstb vss {cw}
* the divider, its supply measured apart
Vpm vddp vdd 0
Xd clk p2 p1 p0 s1 s0 rstb fb pclk vddp vss divider
* loads: the PFD's fb input, the logic's pclk counter input
Nf1p fl1 fb vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nf1n fl1 fb vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nf2p fl2 fb vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nf2n fl2 fb vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nplp pl pclk vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Npln pl pclk vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Cfl1 fl1 vss {cw}
Cfl2 fl2 vss {cw}
Cpl pl vss {cw}
.tran $step {nper*per} 0 $step uic
.option method=trap
.control
set wr_singlescale
set wr_vecnames
run
let tend = time[length(time) - 1]
let tstop = (18 + 6 * $n) / ${fg}e9
let tuntil = 0.999 * tstop
if tend < 0.999 * tstop
  echo "bench error: the transient stopped early"
  quit 1
end
let half = 0.5 * v(vdd)[0]
let vd = v(vdd)[0]
let trel = 13 / ${fg}e9
let pw = -1
meas tran ipm avg i(vpm) from=\$&trel to=\$&tstop
let pw = -ipm * vd * 1e6
echo "\$&half \$&trel \$&tuntil \$&pw" > $base.win
wrdata $base.txt v(clk) v(fb)
quit 0
.endc
.end
EOF2
    } >"$base.sp"
    # ASAP7's models can stall the step on a slow input edge: retry a failed run with a finer step
    if try_spice "$base.sp" && [ -f "$base.win" ]; then
        break
    fi
    rm -f "$base.win"
    done
    [ -f "$base.win" ] || die "ngspice failed on $base.sp at every step (see $base.log)"
    local half trel tstop pw r ok bad
    read -r half trel tstop pw <"$base.win" || die "no window file for $base"
    r=$("$MEAS" ratio "$base.txt" 'v(clk)' 'v(fb)' --level "$half" --n "$n" --periods "$KPER" \
        --from "$trel" --until "$tstop" 2>"$base.meas.err") || die "pllmeas ratio failed on $base (see $base.meas.err)"
    ok=$(echo "$r" | sed -n 's/^ratio_ok *= *//p')
    bad=$(echo "$r" | sed -n 's/^ratio_bad *= *//p')
    [ -n "$ok" ] && [ -n "$bad" ] || die "pllmeas ratio printed no verdict on $base"
    echo "$ok $bad $pw" >"$base.res"
}

: >div_pairs.log
BAD=0
for t in 30 60; do
    for n in 14 15 16 17 18 19; do
        (pair_run "$n" "$t") >"div_${n}_${t}.out" 2>&1 || { grep -v '[=]' "div_${n}_${t}.out" >&2; die "a transient failed at N $n, fin $t (tenths of GHz)"; }
        read -r ok bad pw <"div_${n}_${t}.res"
        echo "N $n fin $t: ok $ok bad $bad" >>div_pairs.log
        if [ "$ok" != 1 ] || [ "$bad" != 0 ]; then BAD=$((BAD + 1)); fi
    done
done
read -r _ _ pw19 <"div_19_60.res"
echo "bad_ratios = $BAD"
echo "power_uw = $pw19"
