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
# (quasi-static: one slow transient, nominal devices, see below): each state's node voltages (the
# nodesets of run "ops") and its currents (the check of run "ops"). The current is read on the
# pump's side alone: the vco's input sits on the level source ahead of the ammeter, and the filter
# is left off (its own current would count as the pump's).
# Run "ops": each of the 18 states' operating point from those nodesets, with nominal devices and
# with each of 20 fixed seeds of threshold mismatch on every device of the pump (design review R-20,
# R-22; see below). The figures are DC currents (definitions), and these are their operating points:
# the transient's held states came to them only slowly (doc/notes/cp-dc-unsettled.md).
#   icp_ua_code40             (Iup + Idn) / 2 into vctrl at VM, code 40, nominal (schematic)
#   updn_mismatch_pct         abs(Iup - Idn) / icp x 100 at VM, code 40, nominal (schematic)
#   updn_mismatch_window_pct  the same, greatest over VL, VM, VH and codes 20, 40, 63 (schematic)
#   mismatch_seed_pct  greatest abs(Iup - Idn) / mean x 100 over the 20 seeds, VL, VM, VH and codes
#                      20, 40, 63 (row <= 3) (schematic); worst_seed, its seed (no row)
# The bench fails unless the nominal operating points equal the dc run's currents (mismatch within
# 0.05 % of the mean, the up current within 1e-3; the margin is in cp.txt).
# Run "clamp": the clamps' trip levels (design review R-22), by .dc sweeps of vctrl from VL down to
# 0.25 VDD and from VH up to 0.75 VDD on a copy of the clamps alone, nominal and for the 20 seeds;
# the whole pump's nominal sweeps (in the ops of states 0 and 17) check the copy to 0.1 mV:
#   clamp_trip_low_mv, clamp_trip_high_mv  vctrl where the low and the high clamp trip, nominal
#                      (no row) (schematic)
#   clamp_margin_mv    least over the 20 seeds of VL - the low trip and the high trip - VH (row >= 0:
#                      no clamp current at VL or VH) (schematic); clamp_margin_seed, its seed (no row)
# Each run's CPU and wall time go to cp.txt in the run folder (design review R-12, R-17). Measured
# (signoff's runs of this bench at tt, ss and ff): on a machine shared with other runs, 2.1 to 2.5
# CPU-minutes a point at tt and ss (tt 0 C: track 85 s, dc 25 s, ops 25 s, clamp 12 s) and 2.4 to
# 3.1 at ff (ff 0 C: 115, 36, 27 and 9 s); with no other runs, ff 0 C 2.7 to 2.9 (track 105 s) and
# ff 105 C 2.2 to 2.3. The track run is the largest part; each state's run in "ops" takes about 1 s,
# nearly all of it its 21 operating points. Round 1 (the seeds as 20 quasi-static transients) took
# 4.8 to 12.4 CPU-minutes a point.
# The runs are the plain decks benches/decks/cp-track.sp, cp-dc.sp, cp-op.sp and cp-clamp.sp, each in
# a folder of its own (track, dc, ops/s00..s17, ops/clamp) with header.inc (signoff's corner header
# and cells, the vco's input vco_in; for cp-clamp.sp also the clamps' copy cp_clamp) and values.inc
# (the runs' times and their PWL sources, or the state and its nodesets, which this script writes).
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
# Quasi-static, in one transient from one operating point (nominal devices): vctrl is forced by a
# source (Vlv, 2 ns ramps) at VL, then VM, then VH; at each level codes 20, 40 and 63 in turn, each
# with up alone then dn alone steering (20 ps edges, the largest step 1 ns: at ff 0 C, 100 ps and 1
# ns edges stopped the run, "Timestep too small", at a steering or code change, as in doc/notes/cp-
# step-stall.md; 20 ps edges ran at every corner; a 1 ns largest step against 500 ps moved the
# currents by up to 1.7e-4 at ss 105 C, inside the check, at 35 % less CPU). Each level settles for
# DSET; a state after a code step holds for DCODE of its level, one after a steering change for
# DSTEER; its current is the mean over the last 5 ns of the state (Vct, a 0 V source in series,
# reads it). The holds are what the replica loop needs to settle to the operating point within the
# check below: a code step moves the source gate line vbs by 10 to 25 mV (the bits' gates join it
# from vdd, and a larger code needs a lower vbs at VH), the step to VH about 50 mV, and at VH hot
# the loop settles with a time constant of about 110 ns (ss 105 C; doc/notes/cp-dc-unsettled.md).
# The run stops 1 ns before each state's end and writes the node voltages there (dc/state_K.txt):
# the nodesets of run "ops".
DSET=150000
DCODE=(400000 400000 700000) # VL, VM, VH
DSTEER=50000
dc_lev() { echo $((DSET + 3 * ${DCODE[$1]} + 3 * DSTEER)); } # dc_lev LEVEL: its length, ps
dc_lev_start() { # dc_lev_start LEVEL: its start, ps
    local l t=0
    for ((l = 0; l < $1; l++)); do t=$((t + $(dc_lev $l))); done
    echo $t
}
DTEND=$(($(dc_lev_start 3) + 10000))
dc_state_end() { # dc_state_end LEVEL STATE(0..5): end of that state, ps (even states follow a code step)
    echo $(($(dc_lev_start $1) + DSET + ($2 / 2 + 1) * ${DCODE[$1]} + (($2 + 1) / 2) * DSTEER))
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
                if [ $k = 0 ]; then t=$(dc_lev_start $l); else t=$(dc_state_end $l $((k - 1))); fi
                out="$out ${t}p $prev $((t + edge))p $v"
            fi
            prev=$v
        done
    done
    echo "$out"
}
run_header "$W/dc"
{
    echo "* cp currents: times in ps (benches/cp.sh), level, code and steering sources, a stop a state"
    echo ".param dset=${DSET}p dcode0=${DCODE[0]}p dcode1=${DCODE[1]}p dcode2=${DCODE[2]}p dsteer=${DSTEER}p tstop=${DTEND}p tmax=1n"
    for b in 5 4 3 2 1 0; do echo "Vc$b code$b 0 pwl($(dc_pwl bit$b))"; done
    for n in ups upbs dns dnbs; do echo "V$n $n 0 pwl($(dc_pwl $n))"; done
    echo "Vlv lv 0 pwl($(dc_pwl lv))"
    echo ".control"
    for l in 0 1 2; do for k in 0 1 2 3 4 5; do
        echo "stop when time > $(($(dc_state_end $l $k) - 1000))e-12"
    done; done
    echo ".endc"
} >"$W/dc/values.inc"
cd "$W/dc"
# (not run_deck: each stop prints "simulation interrupted", which the log check of benches/lib.sh
# reads as a failure; here the log is checked without those lines, and there must be 18 stops)
dc_deck() {
    ngspice -b "$ROOT/benches/decks/cp-dc.sp" >cp-dc.log 2>&1 || die "ngspice failed on benches/decks/cp-dc.sp (see dc/cp-dc.log)"
    grep -v -x -E '(tran )?simulation interrupted' cp-dc.log >cp-dc.checked.log
    ! spice_failed cp-dc.checked.log || die "ngspice failed on benches/decks/cp-dc.sp (see dc/cp-dc.log)"
    [ "$(grep -c -E '^[0-9]+ ?: condition met: stop  when time > ' cp-dc.log)" = 18 ] || die "dc: not 18 stops (see dc/cp-dc.log)"
}
TIMEFORMAT="cp_dc: %U s user CPU, %R s wall"
{ time dc_deck 2>&3; } 3>&2 2>>"$W/cp.txt"
for ((k = 0; k < 18; k++)); do
    grep -q '^\.ic v(xcp\.vbs) = ' "state_$k.txt" 2>/dev/null || die "dc: no node voltages of state $k (dc/state_$k.txt)"
done
cd "$W"
dlog=$W/dc/cp-dc.log

# ---------------- run "ops": every state's currents, nominal and with 20 seeds of mismatch ----------------
# Operating points, not a transient: for each of the 18 states, one ngspice (benches/decks/cp-op.sp in
# ops/sK) with the state's node voltages from run "dc" as nodesets finds the state's operating point
# for seed 0 (no mismatch: the nominal figures) and for each of 20 fixed seeds (1..20) of device
# mismatch (design review R-20, R-22), in a few Newton iterations each: every MOS device of the pump
# (the cp cell of the netlist; not the bias, the vco's input or the deck's drivers) gets the
# BSIM-CMG instance parameter delvtrand, drawn from N(0, sigma), sigma = 12 mV x sqrt(20 nm / (L x
# nfin)) (the kit's mismatch rule, tool notes), by the phases bench's rule: a Park-Miller generator
# started from the seed (x = (seed x 7919 + 104729) mod (2^31 - 1), eight draws discarded),
# Box-Muller, in the order of the netlist's device lines, written as alter lines (ops/draws_S.inc,
# and as a table to ops/draws_S.txt). (The quasi-static transient for each seed, with the trips from
# slow ramps, took 10 to 33 s a seed and stalled at a clamp's edge for 14 of 20 seeds at ss 0 C:
# doc/notes/cp-bench-time.md.)
NSEED=20
draws() { # draws SEED: draws_SEED.inc (alter lines) and draws_SEED.txt in the current folder; seed 0: every delvtrand 0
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
            print "* delvtrand draws of seed " seed " (benches/cp.sh): N(0, 12 mV sqrt(20 nm / (L nfin))); seed 0: none"
            for (i = 1; i <= n; i++) {
                v = (seed == 0) ? 0 : gauss() * sg[i]
                printf "alter @n.xcp.%s[delvtrand] = %.6e\n", dev[i], v
                printf "%s %.4e %.6e\n", dev[i], sg[i], v > tab
            }
            print "* devices drawn: " n
        }' "$SIGNOFF_NETLIST" >"draws_$1.inc" || die "seed $1: no mismatch draws"
}
# The clamps' trips (design review R-22): a .dc sweep of vctrl (Vlv), 0.5 mV a step, from the
# window's end to the clamp's limit: the low clamp from VL down to 0.25 VDD, the high clamp from VH
# up to 0.75 VDD; the trip is vctrl where the clamp's switch drive crosses VDD/2 (xcp.lonb falling,
# xcp.hon rising). A clamp that is on at VL or VH (clamp_margin_mv < 0) or has not tripped at its
# limit (vctrl could pass it) ends the bench with an error. The seeds' sweeps run on the clamps
# alone (benches/decks/cp-clamp.sp: the cell cp_clamp, the clamps' devices and the bias lines they
# hang on, Mref, Mnpb, Mpbd, copied from the cp cell of the netlist with their names, iunit fed the
# current that bias delivers at the corner), each seed's draws for those devices; the full pump's
# nominal trips, from the same sweeps in
# the ops of states 0 (VL, code 20, up alone) and 17 (VH, code 63, dn alone), are the check of that
# copy (within 0.1 mV). (On the full pump every sweep's first point is solved from scratch, through
# gmin and source stepping: 2 to 5 s a seed at tt 0 C, a bisection on operating points more.)
# Limits in volts as literal numbers: in a control block read through .include, " $" starts a comment.
read -r vl vh lim_lo lim_hi < <(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.6f %.6f %.6f %.6f\n", 0.30 * v, 0.70 * v, 0.25 * v, 0.75 * v }')
CLAMP_DEVICES="Mref Mnpb Mpbd Rk1 Rk2 Rk3 Rk4 Mhct Mhca Mhcb Mhla Mhlb Mh2p Mh2n Mhi1p Mhi1n Mchi Mchs Mlct Mlca Mlcb Mlla Mllb Ml2n Ml2p Mli1p Mli1n Mclo Mcls"
mkdir -p "$W/ops"
cd "$W/ops"
for ((s = 0; s <= NSEED; s++)); do draws "$s"; done
# trip_text SEED CLAMP: the control lines of one clamp's sweep for one seed (its draws already
# altered): "seed S low V" or "seed S high V"
trip_text() {
    local s=$1 clamp=$2 node near far step on off edge
    if [ "$clamp" = low ]; then
        node=xcp.lonb near=$vl far=$lim_lo step=-0.0005 on=lt off=ge edge=fall # on: v(lonb) < VDD/2
    else
        node=xcp.hon near=$vh far=$lim_hi step=0.0005 on=gt off=le edge=rise   # on: v(hon) > VDD/2
    fi
    cat <<EOT
dc vlv $near $far $step
let half = 0.5 * v(vdd)[0]
let xnear = v($node)[0]
let xfar = v($node)[length(v($node)) - 1]
if xnear $on half
  echo "bench error: the $clamp clamp is on at the window's end (seed $s): clamp_margin_mv < 0"
  quit 1
end
if xfar $off half
  echo "bench error: the $clamp clamp has not tripped at its limit (seed $s)"
  quit 1
end
let vt = -1
meas dc vt find v(lv) when v($node)=\$&half $edge=1
if vt lt 0
  echo "bench error: no trip of the $clamp clamp found (seed $s)"
  quit 1
end
echo "seed $s $clamp \$&vt"
EOT
}
# op_run STATE LVF CODE SUP SDN [low|high]: the folder sSTATE with its values.inc and run.inc
op_run() {
    local k=$1 lvf=$2 code=$3 sup=$4 sdn=$5 clamp=${6:-} d s b
    d=$(printf 's%02d' "$k")
    mkdir -p "$d"
    cp "$W/dc/header.inc" "$d/header.inc"
    {
        echo "* state $k (benches/cp.sh): vctrl $lvf VDD, code $code, up $sup, dn $sdn; nodesets from dc/state_$k.txt"
        printf '.param lvf=%s sup=%s sdn=%s' "$lvf" "$sup" "$sdn"
        for b in 5 4 3 2 1 0; do printf ' b%d=%d' "$b" $(((code >> b) & 1)); done
        echo
        sed -n 's/^\.ic /.nodeset /p' "$W/dc/state_$k.txt"
    } >"$d/values.inc"
    {
        echo ".control"
        echo "set numdgt=12"
        for ((s = 0; s <= NSEED; s++)); do
            cat "draws_$s.inc"
            echo "op"
            echo "let ia = i(vct)"
            echo "echo \"seed $s i \$&ia\""
            if [ "$s" = 0 ]; then
                echo "let iiu = i(viu)"
                echo "echo \"seed 0 iunit \$&iiu\""
            fi
        done
        if [ -n "$clamp" ]; then # the full pump's nominal trip (the check of the clamps' copy)
            cat draws_0.inc
            trip_text 0 "$clamp"
        fi
        echo "rusage time"
        echo ".endc"
    } >"$d/run.inc"
    (cd "$d" && run_deck cp-op)
}
# clamp_cell: the subcircuit cp_clamp (iunit vctrl vdd vss) of the cp cell's lines in CLAMP_DEVICES
clamp_cell() {
    cell_devices cp cp_clamp "iunit vctrl vdd vss" "$CLAMP_DEVICES" "the clamps' copy"
}
TIMEFORMAT="cp_ops: %U s user CPU, %R s wall (18 states, 21 operating points each: nominal and 20 seeds)"
{
    time {
        k=0
        for lvf in 0.30 0.50 0.70; do
            for code in 20 40 63; do
                for st in 0 1; do
                    clamp=""
                    [ $k = 0 ] && clamp=low
                    [ $k = 17 ] && clamp=high
                    op_run $k "$lvf" "$code" $((1 - st)) "$st" $clamp
                    k=$((k + 1))
                done
            done
        done
    } 2>&3
} 3>&2 2>>"$W/cp.txt"
# run "clamp": the seeds' trips on the clamps' copy (see CLAMP_DEVICES), in ops/clamp
mkdir -p clamp
{ cat "$W/dc/header.inc"; clamp_cell; } >clamp/header.inc
# values.inc: the current that bias delivers into iunit (nominal, state 0) and the copied nets' node
# voltages at VL (state 0) as nodesets
CLAMP_NETS="pbd kh km kl hct hda hout h2 hon chs lct lda lout l2 lonb cls"
iiu=$(sed -n 's/^seed 0 iunit \([0-9.eE+-]*\)$/\1/p' s00/cp-op.log)
awk -v i="$iiu" 'BEGIN { exit !(i > 1e-7 && i < 1e-4) }' || die "clamp: no current into iunit in ops/s00/cp-op.log ($iiu)"
{
    echo "* the clamps' copy (benches/cp.sh): the current into iunit from bias, nominal, and nodesets at VL"
    echo ".param iiu=$iiu"
    awk -v nets=" $CLAMP_NETS " '$1 == ".ic" && match($0, /v\([^)]*\)/) { n = substr($0, RSTART + 2, RLENGTH - 3)
        if (n == "iunit" || (n ~ /^xcp\./ && index(nets, " " substr(n, 5) " "))) { sub(/^\.ic /, ".nodeset "); print } }' "$W/dc/state_0.txt"
} >clamp/values.inc
[ "$(grep -c '^\.nodeset ' clamp/values.inc)" = $(($(echo $CLAMP_NETS | wc -w) + 1)) ] || die "clamp: not every copied net in dc/state_0.txt"
# the clamps' devices' draws of each seed (alter lines of the devices in the copy only)
clamp_re=$(for d in $CLAMP_DEVICES; do case $d in M*) printf '%s|' "n$(echo "$d" | tr 'A-Z' 'a-z')" ;; esac; done)
clamp_re="^alter @n\\.xcp\\.(${clamp_re%|})\\["
{
    echo ".control"
    echo "set numdgt=12"
    for ((s = 0; s <= NSEED; s++)); do
        grep -E "$clamp_re" "draws_$s.inc" || die "seed $s: no draws of the clamps' devices"
        trip_text "$s" low
        trip_text "$s" high
    done
    echo "rusage time"
    echo ".endc"
} >clamp/run.inc
[ "$(grep -c -E "$clamp_re" clamp/run.inc)" = $(((NSEED + 1) * $(echo $CLAMP_DEVICES | tr ' ' '\n' | grep -c '^M'))) ] ||
    die "clamp: not every clamp device drawn for every seed (see ops/clamp/run.inc)"
TIMEFORMAT="cp_clamp: %U s user CPU, %R s wall (21 x 2 sweeps on the clamps' copy)"
{
    time {
        cd clamp
        run_deck cp-clamp
        cd "$W/ops"
    } 2>&3
} 3>&2 2>>"$W/cp.txt"
# table.txt: seed level code iup idn (A) mismatch (%), from the 18 logs; trips.txt: seed low high (V)
for ((k = 0; k < 18; k++)); do
    f=$(printf 's%02d/cp-op.log' "$k")
    [ "$(grep -c -E '^seed [0-9]+ i -?[0-9]' "$f")" = $((NSEED + 1)) ] || die "ops: state $k has not $((NSEED + 1)) currents (see ops/$f)"
    sed -n "s/^seed \([0-9]*\) i \(.*\)$/$k \1 \2/p" "$f"
done >currents.txt
for c in low high; do
    [ "$(grep -c -E "^seed [0-9]+ $c [0-9]" clamp/cp-clamp.log)" = $((NSEED + 1)) ] || die "clamp: not $((NSEED + 1)) $c trips (see ops/clamp/cp-clamp.log)"
done
awk '$1 == "seed" && $3 == "low" { lo[$2] = $4 } $1 == "seed" && $3 == "high" { hi[$2] = $4 }
    END { for (s in lo) print s, lo[s], hi[s] }' clamp/cp-clamp.log | sort -n >trips.txt
# the check of the copy: the full pump's nominal trips (states 0 and 17) against the copy's seed 0
awk 'FILENAME ~ /s00/ && $1 == "seed" && $3 == "low" { flo = $4 } FILENAME ~ /s17/ && $1 == "seed" && $3 == "high" { fhi = $4 }
    FILENAME ~ /trips/ && $1 == 0 { clo = $2; chi = $3 }
    END { if (flo == "" || fhi == "" || clo == "") exit 1
        dl = (flo - clo) * 1e3; dh = (fhi - chi) * 1e3
        printf "clamps alone against the full pump (nominal): low trip %+.4f mV, high trip %+.4f mV\n", dl, dh
        exit !(dl <= 0.1 && dl >= -0.1 && dh <= 0.1 && dh >= -0.1) }' s00/cp-op.log s17/cp-op.log trips.txt >>"$W/cp.txt" ||
    die "clamp: the copy's nominal trips differ from the full pump's (see cp.txt, ops/trips.txt, ops/s00 and s17)"
awk '{ st = $1; s = $2; l = int(st / 6); c = int((st % 6) / 2)
        if (st % 2 == 0) iu[s, l, c] = -$3; else id[s, l, c] = $3; seeds[s] = 1 }
    END { split("20 40 63", code, " ")
        for (s in seeds) for (l = 0; l < 3; l++) for (c = 0; c < 3; c++) {
            m = (iu[s, l, c] - id[s, l, c]) / ((iu[s, l, c] + id[s, l, c]) / 2) * 100; if (m < 0) m = -m
            printf "%d %d %d %.6e %.6e %.6g\n", s, l, code[c + 1], iu[s, l, c], id[s, l, c], m } }' currents.txt | sort -n -k1,1 -k2,2 -k3,3 >table.txt
[ "$(wc -l <table.txt)" = $((9 * (NSEED + 1))) ] || die "ops: $(wc -l <table.txt) of $((9 * (NSEED + 1))) currents in ops/table.txt"
[ "$(wc -l <trips.txt)" = $((NSEED + 1)) ] || die "ops: $(wc -l <trips.txt) of $((NSEED + 1)) seeds in ops/trips.txt"
# the check: the nominal operating points against the quasi-static transient (the same states)
awk 'FNR == NR { if ($1 == 0) { op[$2, $3] = $6; iop[$2, $3] = $4 }; next }
    $1 == "code" && $3 == "level" && $9 == "mismatch" { n++; d = $10 - op[$4, $2]; if (d < 0) d = -d
        r = ($6 - iop[$4, $2]) / iop[$4, $2]; if (r < 0) r = -r
        if (d > dm) dm = d; if (r > rm) rm = r }
    END { printf "nominal: operating points against the transient: %d states, mismatch within %.4f %%, iup within %.2e\n", n, dm, rm
        exit !(n == 9 && dm <= 0.05 && rm <= 1e-3) }' table.txt "$dlog" >>"$W/cp.txt" ||
    die "ops: the nominal operating points differ from the quasi-static transient (see cp.txt, ops/table.txt, dc/cp-dc.log)"
cd "$W"

print_figures "$tlog" 1
# nominal (seed 0): icp and mismatch at VM, code 40; the greatest mismatch over the window; the trips
awk '$1 == 0 && $2 == 1 && $3 == 40 { icp = ($4 + $5) / 2 * 1e6; m40 = $6; n40++ }
    $1 == 0 { n++; if ($6 > mw) mw = $6 }
    END { if (n != 9 || n40 != 1) exit 1
        printf "icp_ua_code40 = %.6g\nupdn_mismatch_pct = %.6g\nupdn_mismatch_window_pct = %.6g\n", icp, m40, mw }' \
    "$W/ops/table.txt" || die "ops: no nominal figures in ops/table.txt"
awk '$1 == 0 { printf "clamp_trip_low_mv = %.6g\nclamp_trip_high_mv = %.6g\n", $2 * 1e3, $3 * 1e3 }' "$W/ops/trips.txt"
# mismatch_seed_pct: the greatest mismatch over the seeds, levels and codes; clamp_margin_mv: the least,
# over the seeds, of VL - the low trip and the high trip - VH (VL, VH = 0.3, 0.7 VDD)
awk -v vdd="$SIGNOFF_VDD" -v n="$NSEED" '
    FNR == NR { if ($1 > 0 && $6 > w) { w = $6; ws = $1 }; next }
    $1 > 0 { k++; m = 300 * vdd - $2 * 1e3; if ($3 * 1e3 - 700 * vdd < m) m = $3 * 1e3 - 700 * vdd
        if (k == 1 || m < mm) { mm = m; ms = $1 } }
    END { if (k != n || ws == "") exit 1
        printf "mismatch_seed_pct = %.6g\nworst_seed = %d\nclamp_margin_mv = %.6g\nclamp_margin_seed = %d\n", w, ws, mm, ms }' \
    "$W/ops/table.txt" "$W/ops/trips.txt" || die "ops: no seed figures from ops/table.txt and ops/trips.txt"
