#!/usr/bin/env bash
# Bench cp: the charge pump with its bias, loaded as in the loop (definitions: cp.track_err_mv and
# cp.updn_mismatch_window_pct; design review DR-10, R-4, R-10, R-12).
#
# Loads (design review R-10): vctrl carries the lpf cell itself (R, C1 and C2 at the corner's rs and
# cs; its presets set each level, then it is released as in the loop) and the vco's vctrl input, and
# bias's ibias feeds the vco's bias diode. The vco's input is its V-to-I stage (Mv, Rdeg, Mpa, Mpb,
# Mnb, their wire loads and Cw_vctrl) and its bias diode Mdb, copied at run time from the vco cell of
# the netlist that signoff gives (vco_input of benches/lib.sh): the ring itself (a 4 GHz oscillator that would set
# every time step) is not simulated; its swing does not reach vctrl.
#
# Run "track", one transient: for each of VL, VM, VH the lpf preset sets vctrl (20 ns), is released,
# and 20 ns later the pump steers once every 4 ns cycle while the code steps through 20..63, one
# code a cycle. Each cycle's event drives up for 150 ps and dn for 150 ps, 50 ps
# apart (one first, the other first in the next cycle), through one inverter each (as the pfd's
# output stage; complementary drives, so the pairs cross together): up alone, both, the other alone
# and none, every state of the steering at every code. The code steps 2 ns after each event, so
# its gate lines settle for 2 ns before the next.
#   track_err_mv       greatest abs(v(dump) - v(vctrl)) from 0.1 ns before each event to 1.9 ns
#                      after it, over every code at VL, VM and VH (schematic)
# Run "dc": vctrl forced by a source at VL, VM, VH; codes 20, 40, 63; up alone then dn alone steering
# (quasi-static: one slow transient, see below). The current is read on the pump's side alone: the
# vco's input sits on the level source ahead of the ammeter, and the filter is left off (its own
# current would count as the pump's).
#   icp_ua_code40             (Iup + Idn) / 2 into vctrl at VM, code 40 (schematic)
#   updn_mismatch_pct         abs(Iup - Idn) / icp x 100 at VM, code 40 (schematic)
#   updn_mismatch_window_pct  the same, greatest over VL, VM, VH and codes 20, 40, 63 (schematic)
#   clamp_trip_low_mv, clamp_trip_high_mv  vctrl where the low and the high clamp trip, on a slow ramp
#                      after the levels (no row; design review R-22) (schematic)
# Run "seeds": the dc run again for 20 fixed seeds of threshold mismatch on every device of the pump
# (design review R-20, R-22; see below):
#   mismatch_seed_pct  greatest abs(Iup - Idn) / mean x 100 over the 20 seeds, VL, VM, VH and codes
#                      20, 40, 63 (row <= 3) (schematic); worst_seed, its seed (no row)
#   clamp_margin_mv    least over the 20 seeds of VL - the low trip and the high trip - VH (row >= 0:
#                      no clamp current at VL or VH) (schematic); clamp_margin_seed, its seed (no row)
# Each run's CPU and wall time go to cp.txt in the run folder (design review R-12, R-17). Measured
# (this tree, a machine shared with other runs): tt 105 C track 55 s, dc 26 s, seeds 208 s (about
# 10 s a seed): 4.8 CPU-minutes a point; ss 0 C seeds 658 s (14 of 20 seeds rerun at 500 ps): 12.4.
# The runs are the plain decks benches/decks/cp-track.sp and cp-dc.sp, each in a folder of its own
# (track, dc) with header.inc (signoff's corner header and cells, and the vco's input vco_in) and
# values.inc (the runs' times and their PWL sources, which this script writes).
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR

CODE_FIRST=20
CODE_LAST=63
NCODE=$((CODE_LAST - CODE_FIRST + 1))
# times in whole picoseconds (bash arithmetic; written with the suffix p)
TCYC=4000
TPRE=20000      # preset on at the start of each level
TGAP=20000      # from the release to the first cycle: the dump amplifier follows a 0.2 VDD preset step (slew ~8 mV/ns)
TLEV=$((TPRE + TGAP + NCODE * TCYC))
TEND=$((3 * TLEV))
LEVELS="0.30 0.50 0.70"
PRESETS="01 10 11" # pre1 pre0 of VL, VM, VH (spice/lpf.sp)

# ---------------- run "track" ----------------
# Times: level j starts at j*TLEV; its cycle i has its event at j*TLEV + TPRE + TGAP + i*TCYC + 1 ns.
event() { echo $(($1 * TLEV + TPRE + TGAP + $2 * TCYC + 1000)); }
code_at() { echo $((CODE_FIRST + $2)); } # code_at LEVEL CYCLE: upwards at every level
pwl_bit() { # pwl_bit BIT: the code bit, stepping 2 ns after each event (levels as the words 0 / vdd:
    # they are never edited into the text afterwards, where a time such as 1.64e-07 could be hit)
    local b=$1 j i c t lv prev out word=(0 "{vdd}")
    prev=$(((CODE_FIRST >> b) & 1))
    out="0 ${word[prev]}"
    for j in 0 1 2; do
        for ((i = 0; i < NCODE; i++)); do
            c=$(code_at $j $i)
            lv=$(((c >> b) & 1))
            if [ "$lv" != "$prev" ]; then
                # 2 ns after the last event; at a level's start (back to code 20), 2 ns into its preset
                if [ $i = 0 ]; then t=$((j * TLEV + 2000)); else t=$(($(event $j $((i - 1))) + 2000)); fi
                out="$out ${t}p ${word[prev]} $((t + 10))p ${word[lv]}"
            fi
            prev=$lv
        done
    done
    echo "$out"
}
pwl_pulse() { # pwl_pulse SIDE INVERT: SIDE 0 = up (first on even cycles), 1 = dn (first on odd)
    local side=$1 inv=$2 j i e a b lo hi out
    if [ "$inv" = 1 ]; then lo="{vdd}"; hi=0; else lo=0; hi="{vdd}"; fi
    out="0 $lo"
    for j in 0 1 2; do
        for ((i = 0; i < NCODE; i++)); do
            e=$(event $j $i)
            if [ $((i % 2)) = "$side" ]; then a=$e; else a=$((e + 50)); fi
            b=$((a + 150))
            out="$out ${a}p $lo $((a + 20))p $hi ${b}p $hi $((b + 20))p $lo"
        done
    done
    echo "$out"
}
pwl_pre() { # pwl_pre BIT: the source of the inverter that drives pre BIT (inverted): each level's
    # preset for TPRE from the level's start, then released (00)
    local b=$1 j w t1 t2 lv out set=($PRESETS)
    out="0 {vdd}"
    for j in 0 1 2; do
        w=${set[j]}
        lv=${w:$((1 - b)):1}
        t1=$((j * TLEV))
        t2=$((j * TLEV + TPRE))
        if [ "$lv" = 1 ]; then
            if [ $j = 0 ]; then out="0 0"; else out="$out ${t1}p {vdd} $((t1 + 20))p 0"; fi
            out="$out ${t2}p 0 $((t2 + 20))p {vdd}"
        fi
    done
    echo "$out"
}

# run_header FOLDER: makes FOLDER and writes its header.inc (corner, cells, the vco's input)
run_header() {
    mkdir -p "$1"
    (cd "$1" && header_inc && vco_input >>header.inc)
}
: >"$W/cp.txt"
run_header "$W/track"
{
    echo "* cp tracking: times in ps (benches/cp.sh), steering and code sources, presets"
    echo ".param tpre=${TPRE}p tgap=${TGAP}p tcyc=${TCYC}p ncode=$NCODE tlev=${TLEV}p tstop=${TEND}p"
    # up = inv(ups): ups is low while up steers; the complementary source drives upb's inverter
    echo "Vups ups 0 pwl($(pwl_pulse 0 1))"
    echo "Vupbs upbs 0 pwl($(pwl_pulse 0 0))"
    echo "Vdns dns 0 pwl($(pwl_pulse 1 1))"
    echo "Vdnbs dnbs 0 pwl($(pwl_pulse 1 0))"
    for b in 5 4 3 2 1 0; do echo "Vc$b code$b 0 pwl($(pwl_bit $b))"; done
    echo "Vp1s p1s 0 pwl($(pwl_pre 1))"
    echo "Vp0s p0s 0 pwl($(pwl_pre 0))"
} >"$W/track/values.inc"
cd "$W/track"
TIMEFORMAT="cp_track: %U s user CPU, %R s wall"
{ time run_deck cp-track 2>&3; } 3>&2 2>>"$W/cp.txt"
cd "$W"
tlog=$W/track/cp-track.log

# ---------------- run "dc" ----------------
# Quasi-static, in one transient from one operating point: separate operating points of this deck
# failed at ss 0 C for some states even from scratch (gmin and source stepping; a nested DC sweep
# failed too), while a transient carries the solution from state to state. vctrl is forced by a
# source (Vlv, 2 ns ramps) at VL, then VM, then VH; at each level codes 20, 40 and 63 in turn, each
# with up alone then dn alone steering (20 ps edges, the largest step 500 ps: at ff 0 C, 100 ps and
# 1 ns edges stopped the run, "Timestep too small", at a steering or code change, as in
# doc/notes/cp-step-stall.md; 20 ps edges ran at every corner). Each level settles for DSET; a
# state after a code step holds for DCODE, one after a steering change for DSTEER (the replica loop
# settles a 0.2 VDD step of vctrl to 1 mV of its midpoint in ~60 ns); the current is the mean over
# the last 5 ns of the state (Vct, a 0 V source in series, reads it).
DSET=150000
DCODE=120000
DSTEER=50000
DLEV=$((DSET + 3 * DCODE + 3 * DSTEER))
# Then the clamps' trip levels (design review R-22): vctrl ramps from 0.66 to 0.78 VDD in TRAMP
# (50 ns after the last state), back to 0.70 VDD in TRAMP (the high clamp lets go as slowly as it took
# hold: a 2 ns step back stopped the run, "Timestep too small", at the clamp's release, tt 0 C, and a
# 100 ns step the seeds' runs at their 2 ns largest step), in 50 ns to 0.34 VDD and, 100 ns later, from
# there down to 0.22 VDD in TRAMP; a trip is vctrl where the clamp's switch drive crosses VDD/2 (84 mV
# in 400 ns: 0.2 mV/ns)
TRAMP=400000
DTEND=$((3 * DLEV + 50000 + TRAMP + TRAMP + 150000 + TRAMP + 10000))
dc_state_end() { # dc_state_end LEVEL STATE(0..5): end of that state, ps (even states follow a code step)
    echo $(($1 * DLEV + DSET + ($2 / 2 + 1) * DCODE + (($2 + 1) / 2) * DSTEER))
}
dc_pwl() { # dc_pwl KIND: the PWL text of the level source (lv), of a code bit (bitB) or of a steering source
    local kind=$1 l k t v prev="" out="" code st edge=20 word=(0 "{vdd}")
    for l in 0 1 2; do
        for k in 0 1 2 3 4 5; do
            set -- 20 40 63
            shift $((k / 2))
            code=$1
            st=$((k % 2)) # 0: up alone, 1: dn alone
            case $kind in
                lv) v="{$(awk "BEGIN { print 0.30 + 0.20 * $l }")*vdd}"; edge=2000 ;;
                bit*) v=${word[$(((code >> ${kind#bit}) & 1))]} ;;
                ups) v=${word[st]} ;;        # ups low: up high (up steers)
                upbs) v=${word[1 - st]} ;;
                dns) v=${word[1 - st]} ;;    # dns low: dn high (dn steers)
                dnbs) v=${word[st]} ;;
            esac
            if [ $l = 0 ] && [ $k = 0 ]; then
                out="0 $v"
            elif [ "$v" != "$prev" ]; then
                if [ $k = 0 ]; then t=$((l * DLEV)); else t=$(dc_state_end $l $((k - 1))); fi
                out="$out ${t}p $prev $((t + edge))p $v"
            fi
            prev=$v
        done
    done
    if [ "$kind" = lv ]; then # the clamps' ramps (see TRAMP)
        local c0=$((3 * DLEV)) h0 h1 l0 l1
        h0=$((c0 + 50000)); h1=$((h0 + TRAMP)); l0=$((h1 + TRAMP + 150000)); l1=$((l0 + TRAMP))
        out="$out ${c0}p $prev $((c0 + 2000))p {0.66*vdd} ${h0}p {0.66*vdd} ${h1}p {0.78*vdd}"
        out="$out $((h1 + TRAMP))p {0.70*vdd} $((h1 + TRAMP + 50000))p {0.34*vdd} ${l0}p {0.34*vdd} ${l1}p {0.22*vdd}"
    fi
    echo "$out"
}
run_header "$W/dc"
{
    echo "* cp currents: times in ps (benches/cp.sh), level, code and steering sources"
    echo ".param dset=${DSET}p dcode=${DCODE}p dsteer=${DSTEER}p dlev=${DLEV}p tramp=${TRAMP}p tclamp=$((3 * DLEV))p tstop=${DTEND}p tmax=500p"
    for b in 5 4 3 2 1 0; do echo "Vc$b code$b 0 pwl($(dc_pwl bit$b))"; done
    for n in ups upbs dns dnbs; do echo "V$n $n 0 pwl($(dc_pwl $n))"; done
    echo "Vlv lv 0 pwl($(dc_pwl lv))"
} >"$W/dc/values.inc"
echo "* no mismatch" >"$W/dc/mismatch.inc"
cd "$W/dc"
TIMEFORMAT="cp_dc: %U s user CPU, %R s wall"
{ time run_deck cp-dc 2>&3; } 3>&2 2>>"$W/cp.txt"
cd "$W"
dlog=$W/dc/cp-dc.log


# ---------------- run "seeds" ----------------
# The dc run again for each of 20 fixed seeds (1..20) of device mismatch (design review R-20, R-22),
# in folder seeds: every MOS device of the pump (the cp cell of the netlist; not the bias, the vco's
# input or the deck's drivers) gets the BSIM-CMG instance parameter delvtrand, drawn from N(0, sigma),
# sigma = 12 mV x sqrt(20 nm / (L x nfin)) (the kit's mismatch rule, tool notes), by the phases
# bench's rule: a Park-Miller generator started from the seed (x = (seed x 7919 + 104729) mod
# (2^31 - 1), eight draws discarded), Box-Muller, in the order of the netlist's device lines, written
# as alter lines to mismatch.inc (and as a table to draws_SEED.txt). Largest step 1 ns (at 2 ns the
# currents were those at 500 ps to 0.004 % of mismatch, tt 25 C, but the clamp's release in the ramps
# stopped seed 1 at tt 0 C, "Timestep too small"); a seed's run that stalls runs once more at 500 ps
# (seed 2 at tt 0 C; listed in seeds/reruns.txt); one ngspice at a time, a count of 20 seeds.
NSEED=20
draws() { # draws SEED: mismatch.inc and draws_SEED.txt in the current folder
    awk -v seed="$1" -v tab="draws_$1.txt" '
        function uni() { x = (16807 * x) % 2147483647; return x / 2147483647 }
        function gauss(  u1, u2) { u1 = uni(); u2 = uni(); return sqrt(-2 * log(u1)) * cos(6.283185307179586 * u2) }
        tolower($1) == ".subckt" { inside = (tolower($2) == "cp"); next }
        tolower($1) == ".ends" { inside = 0; next }
        inside && $1 ~ /^[Xx]/ { nested = 1 }
        inside && $1 ~ /^[Nn][Mm]/ && $6 ~ /mos_/ {
            line = $0; sub(/[ \t]\$.*/, "", line)
            l = line; sub(/.* l=/, "", l); sub(/ .*/, "", l)
            nf = line; sub(/.* nfin=/, "", nf); sub(/ .*/, "", nf)
            if (l !~ /^[0-9.]+n$/ || nf !~ /^[0-9]+$/) { bad = bad " " $1; next }
            sub(/n$/, "", l)
            n++; dev[n] = tolower($1); sg[n] = 0.012 * sqrt(20 / (l * nf))
        }
        END {
            if (bad != "") { print "bad device line:" bad > "/dev/stderr"; exit 1 }
            if (nested || n < 100) { print "cp cell: " n " devices, nested " nested > "/dev/stderr"; exit 1 }
            x = (seed * 7919 + 104729) % 2147483647
            for (i = 0; i < 8; i++) uni()
            print "* delvtrand draws of seed " seed " (benches/cp.sh): N(0, 12 mV sqrt(20 nm / (L nfin)))"
            print ".control"
            for (i = 1; i <= n; i++) {
                v = gauss() * sg[i]
                printf "alter @n.xcp.%s[delvtrand] = %.6e\n", dev[i], v
                printf "%s %.4e %.6e\n", dev[i], sg[i], v > tab
            }
            print ".endc"
            print "* devices drawn: " n
        }' "$SIGNOFF_NETLIST" >mismatch.inc || die "seed $1: no mismatch draws"
}
mkdir -p "$W/seeds"
cp "$W/dc/header.inc" "$W/seeds/header.inc"
sed 's/ tmax=500p$/ tmax=1n/' "$W/dc/values.inc" >"$W/seeds/values.inc"
grep -q ' tmax=1n$' "$W/seeds/values.inc" || die "seeds: no largest step in values.inc"
cd "$W/seeds"
: >seeds.txt
TIMEFORMAT="cp_seeds: %U s user CPU, %R s wall (20 seeds)"
{
    time {
        for ((s = 1; s <= NSEED; s++)); do
            draws "$s"
            # a run that stalls (the clamp's edge after a long step) runs again at 500 ps, as the nominal run
            if ! try_deck cp-dc "seed_$s.log"; then
                sed 's/ tmax=1n$/ tmax=500p/' values.inc >values_500p.inc
                mv values.inc values_1n.inc && cp values_500p.inc values.inc
                try_deck cp-dc "seed_$s.log" || { mv values_1n.inc values.inc; die "ngspice failed on benches/decks/cp-dc.sp for seed $s at 1 ns and 500 ps (see seeds/seed_$s.fail.log)"; }
                mv values_1n.inc values.inc
                echo "seed $s: rerun at a 500 ps largest step" >>reruns.txt
            fi
            awk -v s="$s" '$1 == "code" && $3 == "level" && $9 == "mismatch" { m = $10 + 0; if (m > w) w = m; n++ }
                $1 == "figure" && $2 == "clamp_trip_low_mv" { lo = $4 } $1 == "figure" && $2 == "clamp_trip_high_mv" { hi = $4 }
                END { if (n != 9 || lo == "" || hi == "") exit 1; printf "%d %.6g %.6g %.6g\n", s, w, lo, hi }' \
                "seed_$s.log" >>seeds.txt || die "seed $s: no currents or trip levels in seeds/seed_$s.log"
        done
    } 2>&3
} 3>&2 2>>"$W/cp.txt"
cd "$W"

print_figures "$tlog" 1
print_figures "$dlog" 5
# mismatch_seed_pct: the greatest mismatch over the seeds, levels and codes; clamp_margin_mv: the least,
# over the seeds, of VL - the low trip and the high trip - VH (VL, VH = 0.3, 0.7 VDD)
awk -v vdd="$SIGNOFF_VDD" -v n="$NSEED" '
    NF == 4 { k++; if ($2 > w) { w = $2; ws = $1 }
        m = 300 * vdd - $3; if ($4 - 700 * vdd < m) m = $4 - 700 * vdd
        if (k == 1 || m < mm) { mm = m; ms = $1 } }
    END { if (k != n) exit 1
        printf "mismatch_seed_pct = %.6g\nworst_seed = %d\nclamp_margin_mv = %.6g\nclamp_margin_seed = %d\n", w, ws, mm, ms }' \
    "$W/seeds/seeds.txt" || die "seeds: $(wc -l <"$W/seeds/seeds.txt") of $NSEED seeds in seeds/seeds.txt"
