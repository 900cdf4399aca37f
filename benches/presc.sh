#!/usr/bin/env bash
# Bench presc: the 4/5 prescaler's working range and glitches (definitions: presc.fmax_ghz,
# presc.fmin_ghz, presc.glitches; architecture, Blocks: presc45).
#
# Drive: a pulse source with edges of 20 % of the period feeds a pair of CMOS inverters sized like
# a phase buffer's output stage (nfin 5, then nfin 20) whose output is presc45's clk. mc comes from
# an inverter (nfin 2) on a DC level. Load: out drives the divider's pclk input buffer (an inverter,
# pmos nfin 2 + nmos nfin 2, l 20n, as in spice/divider.sp) and a wire {cw}.
# Each grid point (0.2 GHz steps from 1.0 to 10.0 GHz) is two transients, mc low (divide by 4)
# and mc high (divide by 5), one ngspice at a time (signoff runs the two temperatures side by side).
# A point works when `pllmeas ratio` finds >= 10 consecutive output periods of exactly 4 (resp. 5)
# clk periods in both moduli and `pllmeas glitches` counts none in a window of exactly 10
# expected output periods (2 x 10 crossings of 50 % expected).
# Grid points simulated. A TSPC prescaler fails at the top of its range because its loop no longer
# closes within a period, and at the bottom because its dynamic nodes leak away within a period:
# both are monotonic in the period, so its working points form one interval. The bench simulates
# 3.0, 3.6, 4.2, 4.8, 5.4 and 6.0 GHz (glitches are counted there); then 10.0 GHz and, if that fails,
# bisects the grid between 6.0 and 10.0 for the highest working point; then 1.0 GHz and, if that
# fails, bisects between 1.0 and 3.0 for the lowest. PRESC_FULL=1 instead simulates every grid
# point from 1.0 to 10.0 GHz and takes the contiguous run through 3.0..6.0: the check of the
# interval assumption (set PRESC_FULL=1 in the environment of `signoff sim`; not run yet).
# Max time step T/50 and at most 4 ps up to 5 GHz, 1 ps above; a run whose step stalls (the
# models can do so on the driver's slow input edge) is rerun at 2, 1, then 0.5 ps, and last at
# 1 ps without an operating point (uic), for a DC solution that the dynamic nodes leave singular.
# Figures (schematic, at the corner that signoff gives): fmax_ghz, fmin_ghz, glitches (3.0..6.0 GHz
# points, both moduli), power_uw (presc45's supply at 4.8 GHz, divide by 4, over 10 output periods).
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
cd "$W"
KPER=10   # output periods judged in each modulus

# presc45 is a level above the leaf cells: its devices take the N prefix of the compiled models,
# as signoff's leaf netlist does.
sed -E 's/^([Mm])/N\1/' "$ROOT/spice/presc45.sp" >"$W/presc45.inc.sp"

# point_run TENTHS MOD: one transient at TENTHS/10 GHz in modulus MOD; writes presc_T_M.res as
# "ratio_ok ratio_bad glitches" (numbers only) or fails.
point_run() {
    local t=$1 m=$2
    local fg="${t:0:-1}.${t: -1}"
    local base="presc_${t}_${m}"
    local mcv=1
    [ "$m" = 5 ] && mcv=0      # the mc driver inverts: level 0 gives mc high
    local step
    if [ "$t" -gt 50 ]; then step="1p"; elif [ "$t" -gt 12 ]; then step="{1/(50*f)}"; else step="4p"; fi
    rm -f "$base.win"
    local ic=""
    for step in $step 2p 1p 0.5p uic; do
    # last attempt: no operating point (uic: nodes at 0 V, supply on at t = 0), 1 ps steps
    if [ "$step" = uic ]; then step=1p; ic=uic; fi
    {
        deck_head "presc45 at $fg GHz, divide by $m"
        echo ".include $W/presc45.inc.sp"
        cat <<EOF2
.param f=${fg}e9
.param per={1/f}
.param nper={4+11*$m}
Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: pulse source with 20 % edges into a phase buffer's output stage (nfin 5, nfin 20)
Vin src 0 pulse(0 {vdd} {0.5*per} {0.2*per} {0.2*per} {0.3*per} {per})
Nd1p nd src vdd vdd pmos_lvt l=20n nfin=5 asej={5*sdj_a} adej={5*sdj_a} psej={5*sdj_p} pdej={5*sdj_p}
Nd1n nd src vss vss nmos_lvt l=20n nfin=5 asej={5*sdj_a} adej={5*sdj_a} psej={5*sdj_p} pdej={5*sdj_p}
Nd2p clk nd vdd vdd pmos_lvt l=20n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p}
Nd2n clk nd vss vss nmos_lvt l=20n nfin=20 asej={20*sdj_a} adej={20*sdj_a} psej={20*sdj_p} pdej={20*sdj_p}
Cnd nd vss {cw}
Cclk clk vss {cw}
* mode control through a real gate
Vmcs mcs 0 {$mcv*vdd}
Nmcp mc mcs vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nmcn mc mcs vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Cmc mc vss {cw}
* the prescaler, its supply measured apart
Vpm vddp vdd 0
Xp clk mc out vddp vss presc45
* load: the divider's pclk input buffer
Nlp pb out vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Nln pb out vss vss nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Cout out vss {cw}
Cpb pb vss {cw}
.tran $step {nper*per} 0 $step $ic
.option method=trap
.control
set wr_singlescale
set wr_vecnames
run
let tend = time[length(time) - 1]
let tstop = (4 + 11 * $m) / ${fg}e9
if tend < 0.999 * tstop
  echo "bench error: the transient stopped early"
  quit 1
end
let half = 0.5 * v(vdd)[0]
let vd = v(vdd)[0]
let t8 = 3 / ${fg}e9
let e0 = -1
meas tran e0 when v(out)=\$&half rise=1 from=\$&t8
if e0 < 0
  let e0 = t8
end
let gfrom = e0 + 0.5 / ${fg}e9
let gto = gfrom + $KPER * $m / ${fg}e9
let pw = -1
meas tran ipm avg i(vpm) from=\$&gfrom to=\$&gto
let pw = -ipm * vd * 1e6
echo "\$&half \$&vd \$&t8 \$&gfrom \$&gto \$&pw" > $base.win
wrdata $base.txt v(clk) v(out)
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
    local half vd t8 gfrom gto pw
    read -r half vd t8 gfrom gto pw <"$base.win" || die "no window file for $base"
    local r g ok bad
    r=$("$MEAS" ratio "$base.txt" 'v(clk)' 'v(out)' --level "$half" --n "$m" --periods "$KPER" \
        --from "$t8" --until "$gto" 2>"$base.meas.err")  || die "pllmeas ratio failed on $base (see $base.meas.err)"
    ok=$(echo "$r" | sed -n 's/^ratio_ok *= *//p')
    bad=$(echo "$r" | sed -n 's/^ratio_bad *= *//p')
    [ -n "$ok" ] || die "pllmeas ratio printed no verdict on $base"
    g=$("$MEAS" glitches "$base.txt" 'v(out)' --vdd "$vd" --expect-crossings $((2 * KPER)) \
        --from "$gfrom" --to "$gto" 2>>"$base.meas.err") || die "pllmeas glitches failed on $base (see $base.meas.err)"
    g=$(echo "$g" | sed -n 's/^glitches *= *//p')
    [ -n "$g" ] || die "pllmeas glitches printed no count on $base"
    echo "$ok $bad $g $pw" >"$base.res"
}

# point TENTHS: both moduli, one after the other; sets P_OK (1 or 0) and P_GL (glitches of both)
point() {
    local t=$1
    (point_run "$t" 4) >"presc_${t}_4.out" 2>&1 || { grep -v '[=]' "presc_${t}_4.out" >&2; die "a transient failed at grid point $t (tenths of GHz)"; }
    (point_run "$t" 5) >"presc_${t}_5.out" 2>&1 || { grep -v '[=]' "presc_${t}_5.out" >&2; die "a transient failed at grid point $t (tenths of GHz)"; }
    local o4 b4 g4 w4 o5 b5 g5 w5
    read -r o4 b4 g4 w4 <"presc_${t}_4.res"
    read -r o5 b5 g5 w5 <"presc_${t}_5.res"
    P_GL=$((g4 + g5))
    if [ "$o4" = 1 ] && [ "$o5" = 1 ] && [ "$P_GL" -eq 0 ]; then P_OK=1; else P_OK=0; fi
    OK[$t]=$P_OK
    echo "grid $t: div4 ok $o4 bad $b4 gl $g4, div5 ok $o5 bad $b5 gl $g5" >>presc_grid.log
}

# bisect LOWOK HIGHBAD: the highest working grid point between a working and a failing one
# (either order), by halving the span; prints the working end next to the failing one
bisect() {
    local good=$1 bad=$2 mid
    while [ $(((bad - good) * (bad - good))) -gt 4 ]; do
        mid=$(((good + bad) / 2))
        [ $((mid % 2)) -ne 0 ] && mid=$((mid + (bad > good ? -1 : 1)))
        [ "$mid" = "$good" ] && mid=$((good + (bad > good ? 2 : -2)))
        point "$mid" >&2
        if [ "${OK[$mid]}" = 1 ]; then good=$mid; else bad=$mid; fi
    done
    echo "$good"
}

: >presc_grid.log
declare -A OK
GL=0
if [ "${PRESC_FULL:-0}" = 1 ]; then
    for t in $(seq 10 2 100); do
        point "$t"
        [ "$t" -ge 30 ] && [ "$t" -le 60 ] && GL=$((GL + P_GL))
    done
    inner=$(seq 30 2 60)
else
    inner="30 36 42 48 54 60"
    for t in $inner; do
        point "$t"
        GL=$((GL + P_GL))
    done
fi
# the run of working points in 3.0..6.0 with the most points
best_lo=-1; best_hi=-1; run_lo=-1
for t in $inner; do
    if [ "${OK[$t]}" = 1 ]; then
        [ $run_lo -lt 0 ] && run_lo=$t
        if [ $best_lo -lt 0 ] || [ $((t - run_lo)) -gt $((best_hi - best_lo)) ]; then best_lo=$run_lo; best_hi=$t; fi
    else
        run_lo=-1
    fi
done
[ $best_lo -ge 0 ] || die "the prescaler works at no simulated grid point from 3.0 to 6.0 GHz"
hi=$best_hi
lo=$best_lo
if [ "${PRESC_FULL:-0}" = 1 ]; then
    while [ "$hi" -lt 100 ] && [ "${OK[$((hi + 2))]}" = 1 ]; do hi=$((hi + 2)); done
    while [ "$lo" -gt 10 ] && [ "${OK[$((lo - 2))]}" = 1 ]; do lo=$((lo - 2)); done
else
    if [ "$hi" -eq 60 ]; then
        point 100
        if [ "${OK[100]}" = 1 ]; then hi=100; else hi=$(bisect 60 100); fi
    fi
    if [ "$lo" -eq 30 ]; then
        point 10
        if [ "${OK[10]}" = 1 ]; then lo=10; else lo=$(bisect 30 10); fi
    fi
fi
[ -f presc_48_4.res ] || point 48
read -r _ _ _ pw48 <"presc_48_4.res"
echo "fmax_ghz = ${hi:0:-1}.${hi: -1}"
echo "fmin_ghz = ${lo:0:-1}.${lo: -1}"
echo "glitches = $GL"
echo "power_uw = $pw48"
