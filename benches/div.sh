#!/usr/bin/env bash
# Bench div: the pulse-swallow divider's ratios (definitions: div.bad_ratios; architecture, Blocks:
# divider). The circuit, its clock driver, pins, reset and loads are in the plain deck
# benches/decks/div-ratio.sp; this script writes its header.inc and values.inc, runs it once for each
# input frequency and calls the measuring tool.
#
# Pairs: N = 14..19 (P = N div 4, S = N mod 4) at fin = 3.0 and 6.0 GHz: one transient a frequency
# from reset that programs the pins with N = 14, 15 ... 19 in turn, as the logic programs the
# divider (P and S change while the counters run; the divider loads them at its next reload, the fb
# rising edge). rstb is low for the first 12 clk periods; the first fb rising edge follows at about
# 22 clk periods after t = 0 (N = 14: P - 1 = 2 pclk cycles after the release, 21.8 T at 3.0 GHz and
# 22.0 T at 6.0 GHz, tt 105 C), then one each N clk periods. Times below are in clk periods T:
#   E(0) = 22                       first fb edge: the first load of N(0) = 14
#   E(k) = E(k-1) + 5 N(k-1)        fb edge that loads N(k) (the end of N(k-1)'s fifth period)
#   t(k) = E(k) - N(k-1) / 2        the pins change to N(k), half an fb period before that load
# so each N runs KPER = 5 whole fb periods from its first load, E(k) to E(k+1), each started by a
# load of N(k) made after its pins changed; no load falls within N/2 clk periods (7 or more) of a
# pin change. Segment k is judged from t(k) (13 T, after the release, for k = 0) to E(k+1) + N(k+1)/2
# (midway to the following fb edge; the stop time for k = 5): its fb edges are E(k) ... E(k+1), its
# fb periods the five of N(k). A pair is bad unless `pllmeas ratio` finds KPER = 5 consecutive fb
# periods of exactly N clk periods there and counts no fb period there that is not N (definitions,
# div.bad_ratios: at least five consecutive fb periods); a first edge more than N/2 clk periods from
# E(0) moves a load out of its window or next to a pin change and that pair counts as bad.
# Each transient stops 5 clk periods after E(6) = E(0) + 5 (14 + 15 + ... + 19): 522 T.
# Largest time step: 6.7 ps (T/50) at 3.0 GHz, 5 ps at 6.0 GHz (about 46 steps a period; was 2 ps:
# at 5 ps the fb edges moved 0.8 ps and power_uw 1 %, at tt 0 C, doc/notes/div-bench-cost.md).
# A run whose step stalls (the models can, on the driver's inner node, at a larger step) is rerun
# once at each finer step of 4 (3.0 GHz only), 2, 1 and 0.5 ps (no step is tried twice).
# Figures (schematic, at the corner that signoff gives): bad_ratios (of 12 pairs), power_uw (the
# divider's supply, N = 19 at 6.0 GHz, averaged over its five judged fb periods, first to last fb
# edge, with the pins steady).
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
cd "$W"

KPER=5
NLIST="14 15 16 17 18 19"
E0=22
VDD=$SIGNOFF_VDD

# header.inc: signoff's header and cells, presc45 and divider (levels above the leaf cells), and
# the clock driver, the phase buffer's output stage as spice/phbuf.sp has it (read at run time)
header_inc presc45 divider
DRV=$(phbuf_stage)
{
    echo "* clkdrv: the phase buffer's output stage, spice/phbuf.sp M5..M8 (written by benches/div.sh)"
    echo ".subckt clkdrv src clk vdd vss"
    echo "$DRV"
    echo "Cnd nd vss {cw}"
    echo ".ends clkdrv"
} >clkdrv.sp
echo ".include $W/clkdrv.sp" >>header.inc

# fnum EXPR: a number from awk arithmetic (bash has no floating point)
fnum() { awk "BEGIN { printf \"%.10g\", $1 }"; }

# schedule: one line a segment k, "k N t(k) from(k) to(k)" in clk periods, then "stop T"
schedule() {
    echo "$NLIST" | awk -v e0="$E0" -v kper="$KPER" '{
        for (k = 0; k < NF; k++) { n[k] = $(k + 1); e[k] = (k ? e[k - 1] + kper * n[k - 1] : e0) }
        e[NF] = e[NF - 1] + kper * n[NF - 1]
        for (k = 0; k < NF; k++) {
            t = k ? e[k] - n[k - 1] / 2 : 0
            from = k ? t : 13
            to = (k < NF - 1) ? e[k + 1] + n[k + 1] / 2 : e[NF] + 5
            print k, n[k], t, from, to
        }
        print "stop", e[NF] + 5
    }'
}

# fin_run TENTHS: one transient at fin = TENTHS / 10 GHz; writes div_T.res, one line "N ok bad" a
# segment, or fails; at 6.0 GHz also div_60.pw (power_uw of N = 19)
fin_run() {
    local t=$1
    local fg="${t:0:-1}.${t: -1}"
    local base="div_${t}"
    local per sched stop tstop tuntil steps step k n tk from to
    per=$(fnum "1 / ($fg * 1e9)")
    sched=$(schedule)
    stop=$(echo "$sched" | sed -n 's/^stop //p')
    tstop=$(fnum "$stop * $per")
    tuntil=$(fnum "0.999 * $tstop")
    if [ "$t" -gt 50 ]; then steps="5p 2p 1p 0.5p"; else steps="$(fnum "$per / 50") 4p 2p 1p 0.5p"; fi
    rm -f div.txt
    for step in $steps; do
        {
            echo "* div-ratio values: N = $NLIST in turn at $fg GHz, largest step $step"
            echo ".param f=${fg}e9 tstop=$tstop tmax=$step"
            echo "$sched" | while read -r k n tk from to; do
                [ "$k" = stop ] && continue
                if [ "$k" = 0 ]; then
                    echo ".param n0=$n"
                else
                    echo ".param n$k=$n t$k=$(fnum "$tk * $per")"
                fi
            done
        } >values.inc
        cp values.inc "$base.values.inc"
        # ASAP7's models can stall the step on a fast input edge: retry a failed run at a finer step
        if try_deck div-ratio "$base.log" && [ -f div.txt ]; then
            break
        fi
        rm -f div.txt
    done
    [ -f div.txt ] || die "ngspice failed on div-ratio at every step (see $base.log)"
    mv div.txt "$base.txt"
    local half r ok bad
    half=$(fnum "0.5 * $VDD")
    : >"$base.res"
    while read -r k n tk from to; do
        [ "$k" = stop ] && continue
        r=$("$MEAS" ratio "$base.txt" 'v(clk)' 'v(fb)' --level "$half" --n "$n" --periods "$KPER" \
            --from "$(fnum "$from * $per")" --to "$(fnum "$to * $per")" --until "$tuntil" 2>>"$base.meas.err") ||
            die "pllmeas ratio failed on $base, N $n (see $base.meas.err)"
        ok=$(echo "$r" | sed -n 's/^ratio_ok *= *//p')
        bad=$(echo "$r" | sed -n 's/^ratio_bad *= *//p')
        [ -n "$ok" ] && [ -n "$bad" ] || die "pllmeas ratio printed no verdict on $base, N $n"
        echo "$n $ok $bad" >>"$base.res"
        if [ "$n" = 19 ] && [ "$t" = 60 ]; then
            # the judged fb periods: from the first fb edge after the pin change to KPER periods later
            local e first last pw
            e=$("$MEAS" edges "$base.txt" 'v(fb)' --level "$half" --from "$(fnum "$from * $per")" --min $((KPER + 1)) 2>>"$base.meas.err") ||
                die "pllmeas edges found fewer than $((KPER + 1)) fb edges for N 19 on $base"
            first=$(echo "$e" | sed -n '1s/^edge *= *//p')
            last=$(echo "$e" | sed -n "$((KPER + 1))s/^edge *= *//p")
            [ -n "$first" ] && [ -n "$last" ] || die "no fb edges read on $base"
            pw=$("$MEAS" mean "$base.txt" 'i(vpm)' --scale "$(fnum "-$VDD * 1e6")" --name power_uw \
                --from "$first" --to "$last" 2>>"$base.meas.err" | sed -n 's/^power_uw *= *//p')
            [ -n "$pw" ] || die "pllmeas mean printed no power on $base"
            echo "$pw" >"$base.pw"
        fi
    done <<<"$sched"
    [ "$(wc -l <"$base.res")" = 6 ] || die "$base: not six pairs judged"
}

: >div_pairs.log
BAD=0
for t in 30 60; do
    (fin_run "$t") >"div_${t}.out" 2>&1 || { grep -v '[=]' "div_${t}.out" >&2; die "a transient failed at fin $t (tenths of GHz)"; }
    while read -r n ok bad; do
        echo "N $n fin $t: ok $ok bad $bad" >>div_pairs.log
        if [ "$ok" != 1 ] || [ "$bad" != 0 ]; then BAD=$((BAD + 1)); fi
    done <"div_${t}.res"
done
[ "$(wc -l <div_pairs.log)" = 12 ] || die "not twelve pairs judged (see div_pairs.log)"
read -r pw19 <"div_60.pw"
echo "bad_ratios = $BAD"
echo "power_uw = $pw19"
