#!/usr/bin/env bash
# Bench presc: the 4/5 prescaler's working range, glitches and the hold levels of its flops
# (definitions: presc.fmax_ghz, presc.fmin_ghz, presc.glitches; architecture, Blocks: presc45;
# design review R-11, R-12 and R-18).
#
# Every transient is the plain deck benches/decks/presc-run.sp, run in a folder of its own with
# header.inc (signoff's corner header and cells, presc45, and the clock driver phbuf_out) and
# values.inc (frequency, modulus, periods, largest step, start).
# Drive: a pulse source with 33 ps edges (20 % of the period at 6 GHz; a buffer's edge does not
# scale with the period, and 20 % edges at 1 GHz stall the models' step) feeds two CMOS inverters
# that are the phase buffer's output stage (spice/phbuf.sp M5-M8, read from that file at run time
# into header.inc as the subcircuit phbuf_out) whose output is presc45's clk, as tap 0 clocks it in
# the loop. mc comes from an inverter (nfin 2) on a DC level.
# Load: out drives the divider's pclk input buffer (an inverter, pmos nfin 2 + nmos nfin 2, l 20n,
# as in spice/divider.sp) and a wire {cw}.
# Each grid point (0.2 GHz steps) is two transients, mc low (divide by 4) and mc high (divide by 5),
# one ngspice at a time (signoff runs the two temperatures side by side), each 4 + 5 x modulus clk
# periods long: 3 periods from the operating point, then room for KPER = 4 whole output periods
# wherever the first output edge falls.
# A point works when `pllmeas ratio` finds >= 4 consecutive output periods of exactly 4 (resp. 5)
# clk periods in both moduli and `pllmeas glitches` counts none in a window of exactly 4
# expected output periods (2 x 4 crossings of 50 % expected). Four whole output periods are every
# state of the count cycle entered from its predecessor four times; presc45 holds no state but its
# three flops, and every dynamic node is precharged or evaluated within each clk period, so a
# cycle that repeats exactly repeats for good (design review R-12; the earlier count of 10 output
# periods gave the same verdict at every grid point of every corner: doc/notes/presc-bench-time.md).
# A dead output (no edge) is a point that does not work (ratio_ok 0), never an error of the bench;
# a transient that ngspice cannot finish is an error.
# Grid points simulated (R-11): every 0.2 GHz point from 2.6 to 6.0 GHz, 18 points; glitches are
# counted at the 16 points from 3.0 to 6.0 GHz. fmax_ghz and fmin_ghz are the ends of the longest
# contiguous run of working points on the grid from 1.0 to 10.0 GHz. Beyond 2.6..6.0 the ends are
# found as follows: if the run reaches 6.0 GHz, 10.0 GHz is simulated, and if it fails the highest
# working point between 6.0 and 10.0 is found by bisection on the grid; if the run reaches 2.6 GHz,
# 1.0 GHz is simulated, and if it fails the lowest working point between 1.0 and 2.6 is bisected.
# This takes the working points above 6.0 and below 2.6 to form one interval with the run: a TSPC
# prescaler fails at the top of its range because its loop no longer closes within a period and
# at the bottom because its dynamic nodes leak away within a period, both monotonic in the
# period. PRESC_FULL=1 instead simulates every grid point from 1.0 to 10.0 GHz (the check of that
# assumption, `make presc-full`; its record, doc/notes/presc-full-scan.md, ends with the run of
# 2026-12-22 on design review R-18's flop and the phase-buffer driver, which the tree still has).
# Hold levels (R-18): separate transients of 4 + 2 x modulus clk periods (two whole count cycles
# after the first three periods) at 2.6 GHz (the lowest grid point, the longest hold), 3.0 and
# 6.0 GHz (as the dff bench), both moduli, at a 1 ps largest step: the levels are coupling peaks a
# few ps wide at the clock edges, which the grid's T/50 steps miss (ff, 0 C, 2.6 GHz, the earlier
# driver: 7.32 % at 4 ps, 7.76 at 2 ps, 8.04 at 1 ps, 8.09 at 0.5 ps). From the third clk period
# on, each flop's qb (o1, o2, o3) is judged over every clk cycle in which it should hold: its level
# half a period after a rising clk edge equals its level half a period after the next one; over
# that span (both clock phases and the rising edge between) the greatest distance from the rail it
# holds, either way, as % of VDD, is node_droop_pct (greatest over flops, cycles and runs). The
# peak is the same in every count cycle (ff, 0 C, 2.6 GHz: 8.397 % and 8.138 % over the first 9,
# 11, 13, 16 and 23 periods alike), so two whole cycles hold it.
# Grid runs: max time step T/50 and at most 8 ps (20 ps steps stall the models on the driver at
# 1 GHz). The models can still stall the step on the driver's output (ff, 0 C, 1.0 to 3.2 GHz
# at 6 to 8 ps): such a run is rerun once at each finer step of 4, 2 and 1 ps, and last at 0.5 ps
# without an operating point (uic), for a DC solution that the dynamic nodes leave singular; the
# hold runs at 1 ps, then 0.5 ps, then 0.25 ps without an operating point. No step is tried twice.
# Figures (schematic, at the corner that signoff gives): fmax_ghz, fmin_ghz, glitches (3.0..6.0 GHz
# points, both moduli), node_droop_pct (2.6, 3.0 and 6.0 GHz, both moduli), power_uw (presc45's
# supply at 4.8 GHz, divide by 4, over 4 output periods).
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
cd "$W"

KPER=4   # output periods judged in each modulus

# The clock driver as a subcircuit (this bench's own function; the dff bench has the same):
# phbuf_stage of benches/lib.sh, its middle node nd with {cw}, as the plain decks instantiate it.
DRV=$(phbuf_stage)
driver_subckt() {
    echo ".subckt phbuf_out src clk vdd vss"
    echo "$DRV"
    echo "Cnd nd vss {cw}"
    echo ".ends phbuf_out"
}

# run_header FOLDER: makes FOLDER and writes its header.inc (corner, cells, presc45, driver)
run_header() {
    mkdir -p "$1"
    (cd "$1" && header_inc presc45 && driver_subckt >>header.inc)
}

# steps_for GHZ: the first step, T/50 and at most 8 ps, then each of 4, 2 and 1 ps finer than it,
# then 0.5 ps without an operating point; no step twice (ps, as ngspice reads them: 3.333p)
steps_for() {
    awk -v f="$1" 'BEGIN {
        s = 1000 / (50 * f); if (s > 8) s = 8
        out = sprintf("%.3fp", s)
        n = split("4 2 1", r, " ")
        for (i = 1; i <= n; i++) if (r[i] < s - 1e-9) out = out " " r[i] "p"
        print out " 0.5p:uic"
    }'
}

# hold_droop FILE VDD T0 PERIOD: the greatest departure (% of VDD) of v(xp.o1), v(xp.o2), v(xp.o3)
# from the rail each holds, over the clk cycles in which it holds, from T0 on (see the header)
hold_droop() {
    awk -v vdd="$2" -v t0="$3" -v per="$4" '
    NR == 1 {
        for (i = 1; i <= NF; i++) col[$i] = i
        if (!("v(clk)" in col) || !("v(xp.o1)" in col) || !("v(xp.o2)" in col) || !("v(xp.o3)" in col)) exit 3
        ic = col["v(clk)"]; nn = 3; nc[1] = col["v(xp.o1)"]; nc[2] = col["v(xp.o2)"]; nc[3] = col["v(xp.o3)"]
        next
    }
    {
        n++; t[n] = $1; c[n] = $ic
        for (j = 1; j <= nn; j++) v[j, n] = $(nc[j])
    }
    END {
        if (n < 10) exit 4
        h = vdd / 2; ne = 0
        for (i = 2; i <= n; i++)
            if (c[i - 1] < h && c[i] >= h) e[++ne] = t[i - 1] + (h - c[i - 1]) * (t[i] - t[i - 1]) / (c[i] - c[i - 1])
        # level of node j at time s (sample at or after s)
        worst = -1; judged = 0; i = 1
        for (k = 1; k < ne; k++) {
            if (e[k] < t0) continue
            s0 = e[k] + per / 2; s1 = e[k + 1] + per / 2
            if (s1 > t[n]) break
            while (i < n && t[i] < s0) i++
            i0 = i; i1 = i0
            while (i1 < n && t[i1] < s1) i1++
            for (j = 1; j <= nn; j++) {
                l0 = (v[j, i0] > h); l1 = (v[j, i1] > h)
                if (l0 != l1) continue
                rail = l0 ? vdd : 0; judged++
                for (m = i0; m <= i1; m++) {
                    d = v[j, m] - rail; if (d < 0) d = -d
                    if (d > worst) worst = d
                }
            }
        }
        if (judged == 0) exit 5
        printf "%.3f\n", 100 * worst / vdd
    }' "$1"
}

# run_at DIR GHZ MOD NPER STEPS: presc-run.sp in DIR at GHZ in modulus MOD for NPER clk
# periods, at each step of STEPS in turn (STEP or STEP:uic) until one finishes; fails if none does
run_at() {
    local dir=$1 fg=$2 m=$3 nper=$4 steps=$5 st step uic mcv=1
    [ "$m" = 5 ] && mcv=0      # the mc driver inverts: level 0 gives mc high
    run_header "$dir"
    cd "$dir"
    rm -f presc.win
    for st in $steps; do
        step=${st%:uic}
        uic=0
        [ "$st" = "$step" ] || uic=1
        echo ".param f=${fg}e9 mod=$m mcv=$mcv nper=$nper kper=$KPER tmax=$step uic=$uic" >values.inc
        # ASAP7's models can stall the step on a slow input edge: retry a failed run with a finer step
        if try_deck presc-run && [ -f presc.win ]; then
            cd "$W"
            return 0
        fi
        [ -f presc-run.fail.log ] && mv presc-run.fail.log "presc-run.$step.$uic.fail.log"
        rm -f presc.win
    done
    cd "$W"
    die "ngspice failed on benches/decks/presc-run.sp in $dir at every step (see its logs)"
}

# point_run TENTHS MOD: one transient at TENTHS/10 GHz in modulus MOD; writes presc_T_M.res as
# "ratio_ok ratio_bad glitches power_uw" (numbers only) or fails.
point_run() {
    local t=$1 m=$2
    local fg="${t:0:-1}.${t: -1}"
    local dir="presc_${t}_${m}"
    run_at "$dir" "$fg" "$m" $((4 + (KPER + 1) * m)) "$(steps_for "$fg")"
    local half vd t8 tuntil pw
    read -r half vd t8 tuntil pw <"$dir/presc.win" || die "no window file in $dir"
    local r g ok bad e0 gfrom gto
    r=$("$MEAS" ratio "$dir/presc.txt" 'v(clk)' 'v(out)' --level "$half" --n "$m" --periods "$KPER" \
        --from "$t8" --until "$tuntil" 2>"$dir/meas.err")  || die "pllmeas ratio failed in $dir (see $dir/meas.err)"
    ok=$(echo "$r" | sed -n 's/^ratio_ok *= *//p')
    bad=$(echo "$r" | sed -n 's/^ratio_bad *= *//p')
    [ -n "$ok" ] && [ -n "$bad" ] || die "pllmeas ratio printed no verdict in $dir"
    # glitch window: from half a clk period after the first rising output edge after t8 (or after
    # t8 itself when the output is dead: the point fails on its ratio then), KPER output periods long
    e0=$("$MEAS" edges "$dir/presc.txt" 'v(out)' --level "$half" --from "$t8" 2>/dev/null | sed -n '1s/^edge *= *//p') || e0=""
    [ -n "$e0" ] || e0=$t8
    gfrom=$(awk -v a="$e0" -v f="$fg" 'BEGIN { printf "%.6e", a + 0.5 / (f * 1e9) }')
    gto=$(awk -v a="$gfrom" -v f="$fg" -v k="$KPER" -v m="$m" 'BEGIN { printf "%.6e", a + k * m / (f * 1e9) }')
    g=$("$MEAS" glitches "$dir/presc.txt" 'v(out)' --vdd "$vd" --expect-crossings $((2 * KPER)) \
        --from "$gfrom" --to "$gto" 2>>"$dir/meas.err") || die "pllmeas glitches failed in $dir (see $dir/meas.err)"
    g=$(echo "$g" | sed -n 's/^glitches *= *//p')
    [ -n "$g" ] || die "pllmeas glitches printed no count in $dir"
    echo "$ok $bad $g $pw" >"presc_${t}_${m}.res"
}

# hold_run TENTHS MOD: the hold-level transient (4 + 2 MOD clk periods at 1 ps, then 0.5 ps, then
# 0.25 ps without an operating point); writes hold_T_M.res as the departure in % of VDD, or fails
hold_run() {
    local t=$1 m=$2
    local fg="${t:0:-1}.${t: -1}"
    local dir="hold_${t}_${m}"
    run_at "$dir" "$fg" "$m" $((4 + 2 * m)) "1p 0.5p 0.25p:uic"
    local half vd t8 tuntil pw hd
    read -r half vd t8 tuntil pw <"$dir/presc.win" || die "no window file in $dir"
    hd=$(hold_droop "$dir/presc.txt" "$vd" "$t8" "$(awk -v f="$fg" 'BEGIN { printf "%.6e", 1 / (f * 1e9) }')") \
        || die "no hold cycle of the flops judged in $dir"
    [ -n "$hd" ] || die "no hold level measured in $dir"
    echo "$hd" >"hold_${t}_${m}.res"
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

# bisect GOOD BAD: the working grid point nearest BAD between a working and a failing one
# (either order), by halving the span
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
HD=0
inner=$(seq 26 2 60)
if [ "${PRESC_FULL:-0}" = 1 ]; then
    grid=$(seq 10 2 100)
else
    grid=$inner
fi
for t in $grid; do
    point "$t"
    [ "$t" -ge 30 ] && [ "$t" -le 60 ] && GL=$((GL + P_GL))
done
for t in 26 30 60; do
    for m in 4 5; do
        (hold_run "$t" "$m") >"hold_${t}_${m}.out" 2>&1 || { grep -v '[=]' "hold_${t}_${m}.out" >&2; die "the hold-level transient failed at $t tenths of GHz, divide by $m"; }
        read -r h <"hold_${t}_${m}.res" || die "no hold level at $t tenths of GHz, divide by $m"
        echo "hold $t div$m: $h %" >>presc_grid.log
        HD=$(awk -v a="$HD" -v b="$h" 'BEGIN { print (b > a) ? b : a }')
    done
done
# the run of working points in 2.6..6.0 with the most points
best_lo=-1; best_hi=-1; run_lo=-1
for t in $inner; do
    if [ "${OK[$t]}" = 1 ]; then
        [ $run_lo -lt 0 ] && run_lo=$t
        if [ $best_lo -lt 0 ] || [ $((t - run_lo)) -gt $((best_hi - best_lo)) ]; then best_lo=$run_lo; best_hi=$t; fi
    else
        run_lo=-1
    fi
done
[ $best_lo -ge 0 ] || die "the prescaler works at no simulated grid point from 2.6 to 6.0 GHz"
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
    if [ "$lo" -eq 26 ]; then
        point 10
        if [ "${OK[10]}" = 1 ]; then lo=10; else lo=$(bisect 26 10); fi
    fi
fi
read -r _ _ _ pw48 _ <"presc_48_4.res"
echo "fmax_ghz = ${hi:0:-1}.${hi: -1}"
echo "fmin_ghz = ${lo:0:-1}.${lo: -1}"
echo "glitches = $GL"
echo "node_droop_pct = $HD"
echo "power_uw = $pw48"
