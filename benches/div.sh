#!/usr/bin/env bash
# Bench div: the pulse-swallow divider's ratios (definitions: div.bad_ratios; architecture, Blocks:
# divider). The circuit, its clock driver, pins, reset and loads are in the plain deck
# benches/decks/div-ratio.sp; this script writes its header.inc and values.inc, runs it once for each
# pair (N, fin) and calls the measuring tool.
#
# Pairs: N = 14..19 (P = N div 4, S = N mod 4) at fin = 3.0 and 6.0 GHz, twelve transients of one
# pair each, from reset: rstb low for 12 clk periods, then the first fb rising edge after about P - 1
# pclk cycles, then one each N clk periods. A pair is bad unless `pllmeas ratio` finds KPER = 5
# consecutive fb periods of exactly N clk periods after the release of rstb and counts no fb period
# there that is not N (definitions, div.bad_ratios: at least five consecutive fb periods).
# Each transient stops (KPER + 1) N + 16 clk periods after t = 0: 12 of reset, 10 to 15 to the first
# fb edge (tt: 22 T after t = 0 at N = 14, 27 T at N = 16 and 19), KPER N judged and at least 5 of
# margin; a pair whose window holds fewer than KPER whole periods of N counts as bad.
# Largest time step: 6.7 ps (T/50) at 3.0 GHz, 5 ps at 6.0 GHz (about 46 steps a period; was 2 ps:
# at 5 ps the fb edges moved 0.8 ps and power_uw 1 %, at tt 0 C, docs/notes/div-bench-cost.md).
# A run whose step stalls (the models can, on the driver's inner node, at a larger step) is rerun
# once at each finer step of 4 (3.0 GHz only), 2, 1 and 0.5 ps (no step is tried twice).
# Figures (schematic, at the corner that signoff gives): bad_ratios (of 12 pairs), power_uw (the
# divider's supply, N = 19 at 6.0 GHz, averaged over the judged fb periods, first to last fb edge).
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
cd "$W"

KPER=5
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

# pair_run N TENTHS: writes div_N_T.res as "ratio_ok ratio_bad" (numbers only) or fails; for
# N = 19 at 6.0 GHz also div_19_60.pw (power_uw)
pair_run() {
    local n=$1 t=$2
    local fg="${t:0:-1}.${t: -1}"
    local base="div_${n}_${t}"
    local pp=$((n / 4)) ss=$((n % 4))
    local per tstop trel tuntil steps step
    per=$(fnum "1 / ($fg * 1e9)")
    tstop=$(fnum "(($KPER + 1) * $n + 16) * $per")
    trel=$(fnum "13 * $per")
    tuntil=$(fnum "0.999 * $tstop")
    if [ "$t" -gt 50 ]; then steps="5p 2p 1p 0.5p"; else steps="$(fnum "$per / 50") 4p 2p 1p 0.5p"; fi
    rm -f div.txt
    for step in $steps; do
        {
            echo "* div-ratio values: N = $n (P $pp, S $ss) at $fg GHz, largest step $step"
            echo ".param f=${fg}e9 bp2=$(((pp >> 2) & 1)) bp1=$(((pp >> 1) & 1)) bp0=$((pp & 1)) bs1=$(((ss >> 1) & 1)) bs0=$((ss & 1))"
            echo ".param tstop=$tstop tmax=$step"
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
    r=$("$MEAS" ratio "$base.txt" 'v(clk)' 'v(fb)' --level "$half" --n "$n" --periods "$KPER" \
        --from "$trel" --until "$tuntil" 2>"$base.meas.err") || die "pllmeas ratio failed on $base (see $base.meas.err)"
    ok=$(echo "$r" | sed -n 's/^ratio_ok *= *//p')
    bad=$(echo "$r" | sed -n 's/^ratio_bad *= *//p')
    [ -n "$ok" ] && [ -n "$bad" ] || die "pllmeas ratio printed no verdict on $base"
    echo "$ok $bad" >"$base.res"
    if [ "$n" = 19 ] && [ "$t" = 60 ]; then
        # the judged fb periods: from the first fb edge after the release to KPER periods later
        local e first last pw
        e=$("$MEAS" edges "$base.txt" 'v(fb)' --level "$half" --from "$trel" --min $((KPER + 1)) 2>>"$base.meas.err") ||
            die "pllmeas edges found fewer than $((KPER + 1)) fb edges on $base"
        first=$(echo "$e" | sed -n '1s/^edge *= *//p')
        last=$(echo "$e" | sed -n "$((KPER + 1))s/^edge *= *//p")
        [ -n "$first" ] && [ -n "$last" ] || die "no fb edges read on $base"
        pw=$("$MEAS" mean "$base.txt" 'i(vpm)' --scale "$(fnum "-$VDD * 1e6")" --name power_uw \
            --from "$first" --to "$last" 2>>"$base.meas.err" | sed -n 's/^power_uw *= *//p')
        [ -n "$pw" ] || die "pllmeas mean printed no power on $base"
        echo "$pw" >"$base.pw"
    fi
}

: >div_pairs.log
BAD=0
for t in 30 60; do
    for n in 14 15 16 17 18 19; do
        (pair_run "$n" "$t") >"div_${n}_${t}.out" 2>&1 || { grep -v '[=]' "div_${n}_${t}.out" >&2; die "a transient failed at N $n, fin $t (tenths of GHz)"; }
        read -r ok bad <"div_${n}_${t}.res"
        echo "N $n fin $t: ok $ok bad $bad" >>div_pairs.log
        if [ "$ok" != 1 ] || [ "$bad" != 0 ]; then BAD=$((BAD + 1)); fi
    done
done
read -r pw19 <"div_19_60.pw"
echo "bad_ratios = $BAD"
echo "power_uw = $pw19"
