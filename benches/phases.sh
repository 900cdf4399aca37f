#!/bin/bash
# Bench phases: the spacing of the eight lane phases under threshold mismatch (definitions:
# phases.err_max_ps; architecture, Benches and figures; design review R-7).
#
# What it simulates: the plain deck benches/decks/phases-ring.sp, the ring (spice/vco.sp) with its
# eight lane buffers (four sampler_load each) and its eight divider-tap buffers (tap 0 into the
# prescaler's clock pin, which clk_load stands for as in benches/ring_dut.sp: the same supply
# charge a cycle as the running divider within 0.1 %, spice/clk_load.sp; taps 1..7 into
# clk_load), bias, ideal vctrl and band pins, bfast low (the tail filter in, as in lock).
#
# Sequence (one ngspice at a time, fixed seeds, every limit a count of runs):
#  1. Band: at vctrl = VM = 0.5 VDD, no mismatch, a binary search over the 16 bands for the band
#     whose f(VM) is nearest 4.75 GHz (each run 0.5 ns from a cold start or 0.25 ns from the last
#     run's state, then 0.8 ns measured; a band measured once is not run again).
#  2. vctrl: no mismatch, secant steps from VM (first slope 6 GHz/V, the ring's local gain near
#     4.75 GHz; runs of 0.25 + 0.45 ns) until f is within 0.1 % of 4.75 GHz, at most 5 runs. Then
#     one long run there: the spacing with no mismatch (err_nom_ps) and the state that every seed's
#     first run starts from; two short runs from that state (0.15 ns settling, 0.45 ns measured) at
#     the nominal vctrl -+ 30 mV give the slope K of the seeds' corrections.
#  3. Seeds 1..30: every MOS device of the deck (ring, buffers, sampler and clock loads, bias and
#     its iunit load) gets the BSIM-CMG instance parameter delvtrand, drawn from N(0, sigma),
#     sigma = 12 mV x sqrt(20 nm / (L x nfin)) with that device's L and nfin. The draws: a
#     Park-Miller generator (x <- 16807 x mod 2^31 - 1, exact in any awk's doubles) started
#     from the seed, Box-Muller (z = sqrt(-2 ln u1) cos(2 pi u2)), in the order of the deck's
#     instances and of each cell's devices in signoff's netlist; written as "alter" lines into
#     the run folder's mismatch.inc (and as a table into draws_SEED.txt).
#     Run 1 (short: 0.15 ns settling, 0.45 ns measured) at the nominal vctrl gives the seed's f1;
#     if its span holds no full cycle of out0 (possible under 4.44 GHz: two rising edges need up
#     to two periods), it is run again from the same start with 0.9 ns measured (run 1b; the
#     doubled wire load, ff: doc/notes/phases-first-run-span.md). One correction, a Newton step
#     with K: v2 = v + (4.75 GHz - f1) / K; run 2 (long: 0.15 ns settling, then 11 periods of
#     4.75 GHz) at v2 measures f and the spacing. If f is not within +/-0.5 % of 4.75 GHz, a
#     second correction (secant through the two points) and a third run; outside after that, the
#     bench fails.
#  Starts: every run after the first starts from an earlier run's last state (start_from below:
#  .ic on the fast nodes, .nodeset on the slow ones, which the operating point solves with the
#  run's own devices and vctrl): a seed's run 1 from the nominal long run, run 2 from its run 1.
#  Frequency: pllmeas freq on out0 at VDD/2, mean over the rising crossings of the measured span.
#  Spacing: rising edges of out0..out7 at VDD/2 (pllmeas spacing: for each rising out0 edge of
#  the measured span the next rising edge of out1, ..., then out0 again; spacing_k the mean of
#  phase k+1 minus phase k over >= 10 complete cycles), error_k = |spacing_k - T/8| with T the
#  period measured over the same run; the seed's error is the greatest over k = 0..7 (k = 7 is
#  out7 to out0 one period later). Per k from pllmeas edges, checked against pllmeas spacing.
#  Time step: at most 4 ps (53 steps a period at 4.75 GHz), trap, KLU: against 3 ps (tt, 25 C,
#  seeds 1 and 2) every spacing_k moved by 0.023 ps or less, the greatest by 0.009 ps, with 23 %
#  less CPU; the per-cycle spacing wanders by about 0.1 ps with the step grid's phase, which the
#  mean over 10 cycles takes out.
# Prints: err_max_ps (greatest over k and the 30 seeds; the row phase_spacing), and with no row:
# worst_seed, worst_pair (k of the worst spacing, phase k to k+1), err_mean_ps (mean over the
# seeds of each seed's greatest error), err_rms_ps (rms of spacing_k - T/8 over k and seeds),
# err_nom_ps (no mismatch), f_ghz_min, f_ghz_max (of the measured runs over the seeds), band475
# (the band), vctrl_v (the nominal vctrl), corrections_max (most corrections a seed took),
# k_ghz_per_v (the slope K of the seeds' first correction).
# Writes $SIGNOFF_DIR/phases_seeds.txt: seed, k, spacing_k - T/8 in ps (signed), a line each, and
# phases_runs.txt: each measured run's name, vctrl (V) and frequency (Hz), a line each.
# ngspice's output goes to the run folder's logs (band_B.log, vc_I.log, nom.log, sS_R.log, sS_1b.log).

source "$(dirname "$0")/lib.sh"
need_env
cd "$SIGNOFF_DIR"
header_inc

VDD=$SIGNOFF_VDD
FT=4.75e9           # target frequency (Hz)
NSEED=30
TSTEP=4e-12
NCELLS="vco phbuf sampler_load clk_load bias"
DECK="$ROOT/benches/decks/phases-ring.sp"
LEVEL=$(awk -v v="$VDD" 'BEGIN { printf "%.6g", v / 2 }')

calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }

# start_cold: the first run's start, the two sides of stage 0 apart
start_cold() {
    echo ".ic v(ph0)={vdd} v(ph4)={0.6*vdd}" >start.inc
}

# start_from STATE: the next run's start from a run's last state (wrnodev): .ic on the fast nodes
# (ring nodes, buffers, their loads), .nodeset on the slow ones (bias and its outputs, the ring's
# own bias lines, the buffers' tail references nb), which the operating point solves with the next
# run's devices and vctrl; nothing on the source-driven pins. Cold, the operating point of this
# deck takes dynamic gmin stepping (about 5 s); from such a start it converges in about 40
# iterations, and the slow nodes come out as a cold solve's to 1e-7 V (design note phases-start).
start_from() {
    awk '$1 == ".ic" && $2 ~ /^v\(/ {
            n = $2
            if (n ~ /^v\((vdd|en|bfast|vctrl|band[0-3])\)$/) next
            if (n ~ /^v\(xbias\./ || n ~ /^v\(xvco\./ || n ~ /\.nb\)$/ || n ~ /^v\((ibias|iunit|bias_ok)\)$/) $1 = ".nodeset"
            print; k++ }
         END { exit !(k > 100) }' "$1" >start.inc || die "no state to start from in $1"
}

# values VC BAND TSTOP TKEEP: writes values.inc for one run
values() {
    local vc=$1 band=$2 tstop=$3 tkeep=$4
    {
        echo "* values of one run of phases-ring (benches/phases.sh)"
        echo ".param vc=$vc b3=$(((band >> 3) & 1)) b2=$(((band >> 2) & 1)) b1=$(((band >> 1) & 1)) b0=$((band & 1))"
        echo ".csparam tstep=$TSTEP"
        echo ".csparam tstop=$tstop"
        echo ".csparam tkeep=$tkeep"
    } >values.inc
}

# freq TSTOP CYCLES: mean frequency (Hz) of out0 over the data file, at least CYCLES cycles
freq() {
    local f
    f=$("$MEAS" freq phases.dat 'v(out0)' --level "$LEVEL" --min-cycles "$2" --until "$1" --name f) ||
        die "no frequency in phases.dat (see the run's log)"
    f=$(echo "$f" | sed -n 's/^f = //p')
    [ -n "$f" ] || die "pllmeas freq printed no figure"
    calc "$f * 1e9"
}

# run NAME VC BAND TSET TMEAS CYCLES: one run from start.inc, settling TSET, then TMEAS in the data
# file; sets F (Hz, over at least CYCLES cycles), keeps the run's last state as NAME.state.ic and
# appends "NAME vctrl F" to phases_runs.txt
run() {
    try_run "$@" || die "no frequency in phases.dat of run $1 (see $1.log)"
}

# try_run NAME VC BAND TSET TMEAS CYCLES: as run, but returns non-zero (F unset, no state kept) when
# the data file holds fewer than CYCLES full cycles of out0; a failed deck still ends the bench
try_run() {
    local name=$1 vc=$2 band=$3 tset=$4 tmeas=$5 cyc=$6 tstop f
    # whole picoseconds: the deck passes its times to tran with six digits
    tstop=$(awk -v a="$tset" -v b="$tmeas" 'BEGIN { printf "%de-12", int((a + b) * 1e12 + 0.5) }')
    values "$vc" "$band" "$tstop" "$tset"
    run_deck phases-ring "$name.log"
    F=
    f=$(freq "$tstop" "$cyc" 2>>"$name.log") || return 1
    F=$f
    TSTOP=$tstop
    TKEEP=$tset
    cp state.ic "$name.state.ic" || die "run $name: no state.ic"
    echo "$name $vc $F" >>phases_runs.txt
}

# mismatch SEED: mismatch.inc with the seed's delvtrand draws (SEED 0: none)
mismatch() {
    local seed=$1
    if [ "$seed" = 0 ]; then
        echo "* no mismatch" >mismatch.inc
        return
    fi
    awk -v seed="$seed" -v cells=" $NCELLS " -v tab="draws_$seed.txt" '
        function uni() { x = (16807 * x) % 2147483647; return x / 2147483647 }
        function gauss(  u1, u2) { u1 = uni(); u2 = uni(); return sqrt(-2 * log(u1)) * cos(6.283185307179586 * u2) }
        function sigma(line,  l, nf) {
            sub(/[ \t]\$.*/, "", line)
            l = line; sub(/.* l=/, "", l); sub(/ .*/, "", l)
            nf = line; sub(/.* nfin=/, "", nf); sub(/ .*/, "", nf)
            if (l !~ /^[0-9.]+n$/ || nf !~ /^[0-9]+$/) { bad = bad " " line; return 0 }
            sub(/n$/, "", l)
            return 0.012 * sqrt(20 / (l * nf))
        }
        FNR == 1 { file++ }
        # signoff netlist: the listed cells and their MOS devices, in order
        file == 1 && tolower($1) == ".subckt" { cell = $2; inside = index(cells, " " cell " ") > 0; next }
        file == 1 && tolower($1) == ".ends" { inside = 0; next }
        file == 1 && inside && $1 ~ /^[Xx]/ { nested = nested " " cell }
        file == 1 && inside && $1 ~ /^[Nn][Mm]/ && ($6 ~ /mos_/) { n[cell]++; dev[cell, n[cell]] = tolower($1); sg[cell, n[cell]] = sigma($0) }
        # the deck: its instances of the cells and its own MOS devices, in order
        file == 2 && $1 ~ /^[Xx]/ { ninst++; iname[ninst] = tolower($1); icell[ninst] = $NF }
        file == 2 && $1 ~ /^[Nn]/ && ($6 ~ /mos_/) { ninst++; iname[ninst] = tolower($1); icell[ninst] = ""; isg[ninst] = sigma($0) }
        END {
            if (bad != "") { print "bad device line:" bad > "/dev/stderr"; exit 1 }
            if (nested != "") { print "cells with instances (not drawn):" nested > "/dev/stderr"; exit 1 }
            x = (seed * 7919 + 104729) % 2147483647
            for (i = 0; i < 8; i++) uni()
            print "* delvtrand draws of seed " seed " (benches/phases.sh): N(0, 12 mV sqrt(20 nm / (L nfin)))"
            print ".control"
            for (i = 1; i <= ninst; i++) {
                c = icell[i]
                if (c == "") {
                    v = gauss() * isg[i]; nd++
                    printf "alter @%s[delvtrand] = %.6e\n", iname[i], v
                    printf "%s %s %.4e %.6e\n", iname[i], "-", isg[i], v > tab
                    continue
                }
                if (!(c in n)) { print "instance " iname[i] " of a cell not in the netlist: " c > "/dev/stderr"; exit 1 }
                for (j = 1; j <= n[c]; j++) {
                    v = gauss() * sg[c, j]; nd++
                    printf "alter @n.%s.%s[delvtrand] = %.6e\n", iname[i], dev[c, j], v
                    printf "%s %s %.4e %.6e\n", iname[i], dev[c, j], sg[c, j], v > tab
                }
            }
            print ".endc"
            print "* devices drawn: " nd
        }' "$SIGNOFF_NETLIST" "$DECK" >mismatch.inc || die "seed $seed: no mismatch draws"
}

# spacing SEED: the spacing errors of the last run's data; sets ERR (ps) and PAIR, appends to
# phases_seeds.txt (SEED < 0: not appended)
spacing() {
    local seed=$1 per e k
    per=$(calc "1 / $F")
    e=$("$MEAS" spacing phases.dat 'v(out0)' 'v(out1)' 'v(out2)' 'v(out3)' 'v(out4)' 'v(out5)' 'v(out6)' 'v(out7)' \
        --level "$LEVEL" --period "$per" --from "$TKEEP" --until "$TSTOP" --min-cycles 10) ||
        die "seed $seed: no spacing (see its log)"
    ERR=$(echo "$e" | sed -n 's/^err_max_ps = //p')
    [ -n "$ERR" ] || die "seed $seed: pllmeas spacing printed no figure"
    for k in 0 1 2 3 4 5 6 7; do
        "$MEAS" edges phases.dat "v(out$k)" --level "$LEVEL" | sed -n 's/^edge = //p' >"edges_$k.txt" ||
            die "seed $seed: no edges of out$k"
    done
    # per k, the same pairing as pllmeas spacing: each rising out0 edge at or after TKEEP, then the
    # next rising edge of out1 .. out7 and out0 again; stops at the first incomplete cycle
    PERK=$(awk -v from="$TKEEP" -v per="$per" '
        FNR == 1 { f++ }
        { e[f - 1, ++n[f - 1]] = $1 + 0 }
        END {
            for (a = 1; a <= n[0]; a++) {
                t0 = e[0, a]
                if (t0 < from) continue
                tk = t0; ok = 1
                for (k = 0; k < 8 && ok; k++) {
                    m = (k + 1) % 8; found = 0
                    for (b = 1; b <= n[m]; b++) if (e[m, b] > tk) { d[k] = e[m, b] - tk; tk = e[m, b]; found = 1; break }
                    if (!found) ok = 0
                }
                if (!ok) break
                for (k = 0; k < 8; k++) s[k] += d[k]
                cyc++
            }
            if (cyc < 10) exit 1
            for (k = 0; k < 8; k++) printf "%d %.6f\n", k, (s[k] / cyc - per / 8) * 1e12
        }' edges_0.txt edges_1.txt edges_2.txt edges_3.txt edges_4.txt edges_5.txt edges_6.txt edges_7.txt) ||
        die "seed $seed: fewer than 10 complete cycles of the eight phases"
    read -r PAIR emax < <(echo "$PERK" | awk '{ a = $2 < 0 ? -$2 : $2; if (a > m) { m = a; k = $1 } } END { printf "%d %.6f\n", k, m }')
    awk -v a="$ERR" -v b="$emax" 'BEGIN { d = a - b; exit !(d < 1e-3 && d > -1e-3) }' ||
        die "seed $seed: per-phase errors ($emax ps) disagree with pllmeas spacing ($ERR ps)"
    if [ "$seed" -ge 0 ]; then
        echo "$PERK" | awk -v s="$seed" '{ printf "%d %d %.4f\n", s, $1, $2 }' >>phases_seeds.txt
    fi
}

# ---------------------------------------------------------------- 1. band, no mismatch
mismatch 0
rm -f state.ic phases_runs.txt
VM=$(calc "0.5 * $VDD")
declare -A FB
measure_band() {
    local b=$1 tset
    [ -n "${FB[$b]:-}" ] && return
    if [ -f state.ic ]; then start_from state.ic; tset=250e-12; else start_cold; tset=500e-12; fi
    run "band_$b" "$VM" "$b" "$tset" 800e-12 1
    FB[$b]=$F
}
lo=0
hi=15
while ((lo < hi)); do
    mid=$(((lo + hi) / 2))
    measure_band $mid
    if awk -v f="${FB[$mid]}" -v t="$FT" 'BEGIN { exit !(f < t) }'; then lo=$((mid + 1)); else hi=$mid; fi
done
# lo: the lowest band with f(VM) >= 4.75 GHz (or band 15); the nearer of it and the band below
measure_band $lo
BAND=$lo
if ((lo > 0)); then
    measure_band $((lo - 1))
    if awk -v a="${FB[$((lo - 1))]}" -v b="${FB[$lo]}" -v t="$FT" 'BEGIN { da = t - a; if (da < 0) da = -da; db = t - b; if (db < 0) db = -db; exit !(da < db) }'; then
        BAND=$((lo - 1))
    fi
fi

# ---------------------------------------------------------------- 2. vctrl, no mismatch
measure_band $BAND
v1=$VM
f1=${FB[$BAND]}
v2=$(calc "$v1 + ($FT - $f1) / 6e9")
i=0
while :; do
    i=$((i + 1))
    ((i <= 5)) || die "vctrl search: not within 0.1 % of 4.75 GHz after 5 runs (band $BAND, last $f1 Hz at $v1 V)"
    awk -v v="$v2" -v d="$VDD" 'BEGIN { exit !(v >= 0.25 * d && v <= 0.75 * d) }' ||
        die "vctrl search: $v2 V is outside the pump's clamp range (band $BAND)"
    start_from state.ic
    run "vc_$i" "$v2" "$BAND" 250e-12 450e-12 1
    f2=$F
    K=$(calc "($f2 - $f1) / ($v2 - $v1)")
    awk -v k="$K" 'BEGIN { exit !(k > 0) }' || die "vctrl search: frequency does not rise with vctrl (band $BAND)"
    if awk -v f="$f2" -v t="$FT" 'BEGIN { r = f / t - 1; exit !(r < 1e-3 && r > -1e-3) }'; then break; fi
    v1=$v2
    f1=$f2
    v2=$(calc "$v2 + ($FT - $f2) / $K")
done
VNOM=$v2
# one long run at the nominal vctrl: the spacing with no mismatch and the seeds' start
NPER=11.2
TLONG=$(calc "$NPER / $FT")
start_from state.ic
run nom "$VNOM" "$BAND" 250e-12 "$TLONG" 10
spacing -1
ERRNOM=$ERR
# the slope for the seeds' first correction: the secant of the nominal ring over VNOM -+ 30 mV (about
# -+ 4 % in f, the spread of the seeds' first runs), not the search's last two points, which lie
# within a few mV of VNOM and at ff gave a slope 10 % under the seeds' own secants (six seeds of 30
# needed a second correction; doc/notes/phases-bench-time.md)
DVK=0.03
start_from nom.state.ic
run k_lo "$(calc "$VNOM - $DVK")" "$BAND" 150e-12 450e-12 1
fklo=$F
start_from nom.state.ic
run k_hi "$(calc "$VNOM + $DVK")" "$BAND" 150e-12 450e-12 1
K=$(calc "($F - $fklo) / (2 * $DVK)")
awk -v k="$K" 'BEGIN { exit !(k > 0) }' || die "slope for the seeds: frequency does not rise with vctrl (band $BAND)"

# ---------------------------------------------------------------- 3. seeds
: >phases_seeds.txt
{
    echo "# phases bench (benches/phases.sh), corner $SIGNOFF_CORNER, temp $SIGNOFF_TEMP, band $BAND"
    echo "# seed k err_ps: spacing of phase k to k+1 (k = 7: out7 to out0 a period later) minus T/8"
} >phases_seeds.txt
RES=""
CORRMAX=0
for ((s = 1; s <= NSEED; s++)); do
    mismatch "$s"
    start_from nom.state.ic
    if ! try_run "s${s}_1" "$VNOM" "$BAND" 150e-12 450e-12 1; then
        # under 4.44 GHz a 0.45 ns span can hold a single rising edge of out0: the same run again
        # with 0.9 ns measured (one full cycle down to 2.2 GHz)
        start_from nom.state.ic
        run "s${s}_1b" "$VNOM" "$BAND" 150e-12 900e-12 1
    fi
    va=$VNOM
    fa=$F
    vb=$(calc "$va + ($FT - $fa) / $K")
    start_from state.ic
    run "s${s}_2" "$vb" "$BAND" 150e-12 "$TLONG" 10
    nc=1
    if ! awk -v f="$F" -v t="$FT" 'BEGIN { r = f / t - 1; exit !(r <= 0.005 && r >= -0.005) }'; then
        vc=$(calc "$vb + ($FT - $F) * ($vb - $va) / ($F - $fa)")
        start_from state.ic
        run "s${s}_3" "$vc" "$BAND" 150e-12 "$TLONG" 10
        nc=2
        awk -v f="$F" -v t="$FT" 'BEGIN { r = f / t - 1; exit !(r <= 0.005 && r >= -0.005) }' ||
            die "seed $s: $F Hz after two corrections, outside 4.75 GHz +/- 0.5 %"
    fi
    ((nc > CORRMAX)) && CORRMAX=$nc
    spacing "$s"
    RES="$RES$s $ERR $PAIR $F"$'\n'
done

# ---------------------------------------------------------------- figures
echo "$RES" | awk -v nom="$ERRNOM" -v band="$BAND" -v vc="$VNOM" -v cm="$CORRMAX" -v k="$K" '
    NF == 4 { n++; sum += $2; if ($2 > m) { m = $2; ws = $1; wk = $3 }
              f = $4 / 1e9; if (n == 1 || f < fmin) fmin = f; if (n == 1 || f > fmax) fmax = f }
    END {
        if (n != '"$NSEED"') exit 1
        printf "err_max_ps = %.4f\n", m
        printf "worst_seed = %d\n", ws
        printf "worst_pair = %d\n", wk
        printf "err_mean_ps = %.4f\n", sum / n
        printf "err_nom_ps = %.4f\n", nom
        printf "f_ghz_min = %.5f\n", fmin
        printf "f_ghz_max = %.5f\n", fmax
        printf "band475 = %d\n", band
        printf "vctrl_v = %.5f\n", vc
        printf "corrections_max = %d\n", cm
        printf "k_ghz_per_v = %.4f\n", k / 1e9
    }' || die "fewer than $NSEED seeds measured"
awk '!/^#/ { n++; s += $3 * $3 } END { if (n != 8 * '"$NSEED"') exit 1; printf "err_rms_ps = %.4f\n", sqrt(s / n) }' phases_seeds.txt ||
    die "phases_seeds.txt does not hold 8 errors a seed"
