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
# Figures (schematic, at the corner that signoff gives): qb_droop_pct, clk_to_q_ps.
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
cd "$W"

DRV=$(phbuf_stage)

# run_f TENTHS: one transient at TENTHS/10 GHz; writes dff_T.res as "droop_pct lh_ps hl_ps"
run_f() {
    local t=$1
    local fg="${t:0:-1}.${t: -1}"
    local base="dff_${t}"
    rm -f "$base.res"
    {
        deck_head "tspc_dff at $fg GHz, d held at 0 and at 1"
        cat <<EOF2
.param f=${fg}e9
.param per={1/f}
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: pulse source with 20 % edges into the phase buffer's output stage (spice/phbuf.sp M5-M8)
Vin src 0 pulse(0 {vdd} {0.5*per} {0.2*per} {0.2*per} {0.3*per} {per})
$DRV
Cnd nd vss {cw}
Cclk clk vss {cw}
* d through a static inverter: d = 1 until 4.1 periods, 0 until 16.1, then 1
Vds ds 0 pwl(0 0 {4.1*per-10p} 0 {4.1*per+10p} {vdd} {16.1*per-10p} {vdd} {16.1*per+10p} 0)
Nddp d ds vdd vdd pmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nddn d ds vss vss nmos_lvt l=40n nfin=1 asej={1*sdj_a} adej={1*sdj_a} psej={1*sdj_p} pdej={1*sdj_p}
Cd d vss {cw}
* the flop under test and its load, a counter flop's d input
Xdut d clk qb vdd vss tspc_dff
Xld qb clk ql vdd vss tspc_dff
Cqb qb vss {cw}
Cql ql vss {cw}
.tran 0.5p {29*per} 0 0.5p uic
.option method=trap
.control
run
let tend = time[length(time) - 1]
let tstop = 29 / ${fg}e9
if tend < 0.999 * tstop
  echo "bench error: the transient stopped early"
  quit 1
end
let vd = v(vdd)[0]
let h = 0.5 * vd
let q0min = -1
let q0max = -1
let q1min = 1
let q1max = -1
let tc1 = -1
let tq1 = -1
let tc2 = -1
let tq2 = -1
meas tran q0min min v(qb) from={5.1/${fg}e9} to={16.55/${fg}e9}
meas tran q0max max v(qb) from={5.1/${fg}e9} to={16.55/${fg}e9}
meas tran q1min min v(qb) from={17.1/${fg}e9} to={28.9/${fg}e9}
meas tran q1max max v(qb) from={17.1/${fg}e9} to={28.9/${fg}e9}
meas tran tc1 when v(clk)=\$&h rise=1 from={4.3/${fg}e9}
meas tran tq1 when v(qb)=\$&h rise=1 from={4.3/${fg}e9}
meas tran tc2 when v(clk)=\$&h rise=1 from={16.3/${fg}e9}
meas tran tq2 when v(qb)=\$&h fall=1 from={16.3/${fg}e9}
if q0min < 0 or q0max < 0 or q1min > 0.999 or q1max < 0 or tc1 < 0 or tq1 < 0 or tc2 < 0 or tq2 < 0
  echo "bench error: a measurement failed"
  quit 1
end
let d0in = vd - q0min
let d0out = q0max - vd
let d1in = q1max
let d1out = -q1min
let dr = d0in
if d0out > dr
  let dr = d0out
end
if d1in > dr
  let dr = d1in
end
if d1out > dr
  let dr = d1out
end
let drp = 100 * dr / vd
let lh = (tq1 - tc1) * 1e12
let hl = (tq2 - tc2) * 1e12
echo "d0 below vdd \$&d0in above \$&d0out, d1 above 0 \$&d1in below \$&d1out (V); clk-to-q rise \$&lh fall \$&hl (ps)" > $base.levels
echo "\$&drp \$&lh \$&hl" > $base.res
quit 0
.endc
.end
EOF2
    } >"$base.sp"
    run_spice "$base.sp"
    [ -f "$base.res" ] || die "no result from $base.sp (see $base.log)"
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
