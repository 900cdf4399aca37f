#!/usr/bin/env bash
# Bench loop: the closed loop at N = 19 (P = 4, S = 3: 4.75 GHz from 250 MHz), at the corner that
# signoff gives (architecture, "Benches and figures"; definitions of the loop figures).
#
# The whole settling run on transistors takes longer than 30 minutes a corner (design review DR-7;
# the slice timing is in doc/notes/loop-slice-timing.md), so this bench runs the split:
#   1. fit:    the ring with its buffers, loads and bias, measured here at this corner: the band
#              nearest 4.75 GHz at VM, then f(vctrl) at five points of the window; the pump code is
#              set as the calibration sets it (code = round(K0 N / dcount), dcount from the VL and VH
#              counts), with K0 the logic's own parameter (rtl/pll_ctrl.sv): trim_clipped.
#   2. settle: pfd, cp, lpf, refbuf and bias on transistors, the ring and divider phase-domain
#              behavioural from the fit of step 1, ibias and vctrl loaded by the vco's own input
#              (its bias diode and V-to-I, design review R-24); from the preset codes and the lock
#              voltage with a 200 ps phase step, 0.5 us: lock_err_ps (run "settle").
#   3. cycles: every block on transistors (spice/pll.sp), started in lock: a free run to find the
#              divider's phase, then from its last state ten reference cycles: five edges aligned
#              (the spur on the four cycles after the first, trend removed), three with the
#              reference 15 ps late, three 15 ps early: count_err, sign_ok, spur_dbc, power_mw
#              (run "cycles").
#   4. replay: the loop model's replay of step 2's phase step (pllmodel replay) from a parameters file
#              of this bench's own runs (the ring fit of step 1, the pump at the trim code, the pfd's
#              reset pulse and the pump's switching charge at zero error, the filter's R, C1, C2 and
#              leakage from three short decks): model_err_pct against step 2's theta(k), and
#              model_speed_s; the static phase offset (design review R-30): offset_ps, the mean of
#              step 2's theta(k) over its last ten reference cycles (k = 115..124), apart from the
#              settling residual settle_resid_ps (the greatest |theta(k) - offset| over the same
#              cycles), and offset_model_err_ps, |the model's mean over the same cycles -
#              offset_ps|; then the model's replay of step 3's ten cycles from their own start:
#              cycles_model_err_pct (design review R-26).
# Two ngspice at once, never more (design review R-12): the band search's runs in pairs (each trial
# beside the trial that follows it if it is kept), then the settling run and, after it, the
# replay's three decks (one at a time) beside the cycles runs; the model's replay when both sides
# are through. Each run's CPU and wall time go to loop.txt in the run folder (the cost:
# doc/notes/loop-bench-time.md).
#
# The decks are plain ngspice decks, benches/decks/loop-*.sp and pfd-cp-zero.sp; each run has a
# folder of its own (fit_TAG/, settle/, replay/; the cycles in the bench's folder) with header.inc
# (signoff's corner header and cells, and the parents and the vco_in subcircuit a deck needs) and
# values.inc (the run's own values) beside it.
#
# Development aids: LOOP_STANDIN="cp lpf" replaces those blocks in the settling run by the behavioural
# stand-ins of benches/standin/ (deck loop-settle-standin.sp: how the loop was first closed,
# doc/notes/loop-swaps.md; no other set of stand-ins); LOOP_K0
# sets the trim constant in place of the logic's. They serve a bench run by hand (SIGNOFF_* set by
# hand, the run folder outside build/signoff); under signoff any LOOP_* setting other than
# LOOP_FULL (the recorded make target loop-full) ends the bench with an error (design review R-11).

source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
VDD=$SIGNOFF_VDD

# Run by signoff: the run folder lies in the project's build/signoff, or below a folder that
# signoff marked as its own (.signoff). A hand run uses a folder of its own elsewhere.
under_signoff() {
    local d
    d=$(cd "$W" && pwd -P)
    case "$d/" in "$(cd "$ROOT" && pwd -P)/build/signoff/"*) return 0 ;; esac
    while [ "$d" != / ]; do
        [ -e "$d/.signoff" ] && return 0
        d=$(dirname "$d")
    done
    return 1
}
if under_signoff; then
    for v in $(compgen -e | grep '^LOOP_' || true); do
        [ "$v" = LOOP_FULL ] || die "$v is a development aid and is refused under signoff (unset it)"
    done
fi
STANDIN=${LOOP_STANDIN:-}
case " $STANDIN " in
"  " | " cp lpf " | " lpf cp ") ;;
*) die "LOOP_STANDIN: only \"cp lpf\" (both, deck loop-settle-standin.sp), not \"$STANDIN\"" ;;
esac
LPF_RC=rc   # the lpf's R-C1 node (spice/lpf.sp and its stand-in)

# Parameter arithmetic of the bench (never a figure: figures come from pllmeas).
calc() { awk "BEGIN { printf \"%.10g\", $* }"; }

NDIV=19
PCNT=4
SCNT=3
FREF=250e6
TREF=4e-9
VL=$(calc "0.30 * $VDD")
VM=$(calc "0.50 * $VDD")
VH=$(calc "0.70 * $VDD")
HALF=$(calc "$VDD / 2")
# Calibration constant of the pump trim (architecture, start-up and calibration: code = K0 N / dcount,
# dcount = count(VH) - count(VL) of pclk over 128 reference cycles with S = 0). It is a constant of
# the logic, the same at every corner: the bench reads the default of the top's named parameter K0
# in rtl/pll_ctrl.sv, so that the bench and the logic use one number (its choice:
# doc/notes/loop-trim-clip.md).
rtl_k0() {
    local f=$ROOT/rtl/pll_ctrl.sv lines v
    [ -f "$f" ] || die "no logic top $f to read the trim constant K0 from"
    lines=$(sed 's://.*$::' "$f" | grep -E '\bparameter\b.*\bK0[[:space:]]*=' || true)
    [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || die "rtl/pll_ctrl.sv: not one parameter K0 (found: ${lines:-none})"
    v=$(printf '%s\n' "$lines" | sed -E 's/.*\bK0[[:space:]]*=[[:space:]]*//; s/^[0-9]*'"'"'[dD]//; s/[,;)[:space:]].*$//; s/_//g')
    [[ "$v" =~ ^[0-9]+$ ]] || die "rtl/pll_ctrl.sv: K0's default ($v) is not a decimal number"
    echo "$v"
}
if [ -n "${LOOP_K0:-}" ]; then K0=$LOOP_K0; else K0=$(rtl_k0); fi
# lpf_cap NAME: the nominal capacitance of the filter's NAME (C1 or C2) in spice/lpf.sp, in F (its
# value {Xp*cs}), so that sign_ok's charge uses the filter as it stands in the tree.
lpf_cap() {
    local f=$ROOT/spice/lpf.sp v
    v=$(sed -n -E "s/^$1 [^ ]+ [^ ]+ \{([0-9.]+)p\*cs\}.*/\1/p" "$f")
    [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || die "spice/lpf.sp: not one capacitor $1 written {Xp*cs} (found: ${v:-none})"
    calc "$v * 1e-12"
}
LPF_C1=$(lpf_cap C1)
LPF_C2=$(lpf_cap C2)
# The corner's unit current of the pump's DAC, the pump current that sign_ok expects (definitions,
# loop.sign_ok; design review R-23): ratiometric, Iunit = 0.6 VDD / Rb / 10 (spice/bias.sp: the
# amplifier holds 0.6 VDD across Rb, and the cp's iunit diode has ten unit fins), Rb read from that
# file (its value {Xk*rs}) and scaled by the corner's rs, as the bias bench's iunit_err_pct
# reads it: 0.47 uA at tt, 0.37 uA at ss, 0.61 uA at ff. (A fixed 0.5 uA let a pump at 40 % of its
# current pass the half-charge test at ff.)
bias_rb() {
    local f=$ROOT/spice/bias.sp v
    v=$(sed -n -E 's/^Rb [^ ]+ [^ ]+ \{([0-9.]+)k\*rs\}.*/\1/p' "$f")
    [ "$(printf '%s\n' "$v" | grep -c .)" = 1 ] || die "spice/bias.sp: not one resistor Rb written {Xk*rs} (found: ${v:-none})"
    calc "$v * 1e3"
}
[ -n "${SIGNOFF_RS:-}" ] || die "SIGNOFF_RS is not set: run this bench through signoff"
IUNIT=$(calc "0.6 * $VDD / ($(bias_rb) * $SIGNOFF_RS) / 10")


# timed_deck TAG NAME [LOG]: try_deck in the current folder, with the run's CPU (user + system of
# ngspice, from bash's times in a subshell of its own) and wall time in loop.txt; returns
# try_deck's status.
timed_deck() {
    local tag=$1 t0 cpu rc=0
    shift
    t0=$(date +%s.%N)
    (
        rc=0
        try_deck "$@" || rc=$?
        times >"$tag.times"
        exit $rc
    ) || rc=$?
    cpu=$(awk 'NR == 2 { s = 0; for (i = 1; i <= 2; i++) { split($i, a, "m"); sub("s", "", a[2]); s += a[1] * 60 + a[2] } print s }' "$tag.times")
    echo "time $tag: cpu $cpu s, wall $(calc "$(date +%s.%N) - $t0") s ($SIGNOFF_CORNER)$([ "$rc" = 0 ] || echo ", failed")" >>"$W/loop.txt"
    return $rc
}

# ---------------------------------------------------------------- 1. fit
# The ring as the loop loads it (deck loop-fit.sp: benches/ring_dut.sp, shared with the ring bench):
# bias, vco, 8 phbuf with 4 sampler loads each, 8 divider taps with clk_load. Frequency at the CMOS
# output of phase buffer 0.
# ring_run TAG BAND VPWL TSTOP: one run in the folder fit_TAG, vctrl driven through 1 kohm from the
# PWL VPWL. The ASAP7 models can stall the step control at an edge (doc/notes/loop-step-windows.md):
# a run that stalls is run again with a finer largest step before it counts as a failure.
ring_run() {
    local tag=$1 band=$2 vpwl=$3 tstop=$4
    mkdir -p "$W/fit_$tag"
    (
        cd "$W/fit_$tag"
        header_inc
        local step
        for step in 4p 2p 1p; do
            {
                echo "* loop fit $tag (written by benches/loop.sh): band $band, largest step $step"
                echo ".param $(bit_params b "$band" 4) tstop=$tstop tmax=$step"
                echo "Vc vcs 0 pwl($vpwl)"
            } >values.inc
            if timed_deck "fit_${tag}_$step" loop-fit; then exit 0; fi
        done
        die "ngspice failed on benches/decks/loop-fit.sp in $W/fit_$tag at every step (see its logs)"
    )
}

ring_freq() { # ring_freq TAG FROM TO -> f in GHz over the window
    "$MEAS" freq "$W/fit_$1/fit.dat" "v(xring.ck0)" --level "$HALF" --from "$2" --to "$3" --min-cycles 2 --until "$3" \
        | sed -n 's/^freq_ghz = //p'
}

# ring_points BAND ...: the frequency at VM of each band (0.6 ns start, then about 5 cycles), two
# runs at once; sets FVM[BAND].
ring_points() {
    local b pids=() f
    for b in "$@"; do
        (
            ring_run "sar$b" "$b" "0 $VM 1 $VM" 1.8e-9
            ring_freq "sar$b" 0.6e-9 1.8e-9 >"$W/fit_sar$b/freq.txt"
        ) &
        pids+=($!)
    done
    for b in "${pids[@]}"; do wait "$b" || die "a run of the band search failed (see $W/fit_sar*/)"; done
    for b in "$@"; do
        f=$(cat "$W/fit_sar$b/freq.txt")
        [ -n "$f" ] || die "no frequency measured for band $b"
        FVM[$b]=$f
    done
}

# ring_sweep BAND TAG V1 .. V5: one run, vctrl held 1 ns at each level (the first 0.5 ns longer);
# sets FIT_F. (One run: as two runs side by side, V1..V3 and V4, V5, it took as long on the wall,
# its starts cost as much as its levels, and the fourth point moved by 0.03 % from its cold start.)
ring_sweep() {
    local band=$1 tag=$2 i t0 pwl=""
    shift 2
    for ((i = 0; i < $#; i++)); do
        local v=${@:$((i + 1)):1}
        t0=$(calc "0.5e-9 + $i * 1e-9")
        if [ "$i" = 0 ]; then pwl="0 $v"; else pwl="$pwl $t0 $v"; fi
        pwl="$pwl $(calc "$t0 + 0.98e-9") $v"
    done
    ring_run "$tag" "$band" "$pwl" "$(calc "0.5e-9 + $# * 1e-9")"
    FIT_F=()
    for ((i = 0; i < $#; i++)); do
        t0=$(calc "0.5e-9 + $i * 1e-9")
        FIT_F+=("$(ring_freq "$tag" "$(calc "$t0 + 0.3e-9")" "$(calc "$t0 + 1e-9")")")
    done
}

# The band search as the logic's (four binary steps at VM, then the nearer of the band found and its
# upper neighbour), each step's trial run beside the trial that follows it if this one is kept (at
# the last step: its upper neighbour), so that a kept trial costs no run of its own.
fit_ring() { # sets BAND, FTAB (pwl pairs), VLOCK, KVCO (Hz/V), CODE
    local b=0 i t s tgt bitv=(8 4 2 1)
    tgt=$(calc "$NDIV * $FREF / 1e9")
    declare -gA FVM=()
    for i in 0 1 2 3; do
        t=$((b | bitv[i]))
        if [ -z "${FVM[$t]:-}" ]; then
            if [ "$i" -lt 3 ]; then s=$((t | bitv[i + 1])); else s=$((t + 1)); fi
            if [ "$s" -le 15 ] && [ -z "${FVM[$s]:-}" ]; then ring_points "$t" "$s"; else ring_points "$t"; fi
        fi
        if awk "BEGIN { exit !(${FVM[$t]} <= $tgt) }"; then b=$t; fi
    done
    [ -n "${FVM[$b]:-}" ] || ring_points "$b"
    if [ "$b" -lt 15 ]; then
        local n=$((b + 1))
        [ -n "${FVM[$n]:-}" ] || ring_points "$n"
        if awk "BEGIN { exit !(${FVM[$n]} - $tgt < $tgt - ${FVM[$b]}) }"; then b=$n; fi
    fi
    BAND=$b
    local v1 v3 f
    v1=$(calc "($VL + $VM) / 2")
    v3=$(calc "($VM + $VH) / 2")
    FIT_V=("$VL" "$v1" "$VM" "$v3" "$VH")
    ring_sweep "$BAND" sweep "${FIT_V[@]}"
    for f in "${FIT_F[@]}"; do [ -n "$f" ] || die "a fit point gave no frequency"; done
    [ "${#FIT_F[@]}" = 5 ] || die "the fit sweep gave ${#FIT_F[@]} of 5 points"
    fit_derive
}

fit_derive() { # from FIT_V and FIT_F (GHz): FTAB, VLOCK, KVCO, CODE
    local i tgt
    tgt=$(calc "$NDIV * $FREF / 1e9")
    FTAB=""
    VLOCK=""
    for i in 0 1 2 3 4; do
        FTAB="$FTAB, ${FIT_V[$i]}, $(calc "${FIT_F[$i]} * 1e9")"
        if [ "$i" -gt 0 ] && [ -z "$VLOCK" ]; then
            local va=${FIT_V[$((i - 1))]} fa=${FIT_F[$((i - 1))]} vb=${FIT_V[$i]} fb=${FIT_F[$i]}
            awk "BEGIN { exit !($fb <= $fa) }" && die "the ring's frequency does not rise with vctrl (band $BAND)"
            if awk "BEGIN { exit !($tgt >= $fa && $tgt <= $fb) }"; then
                VLOCK=$(calc "$va + ($tgt - $fa) * ($vb - $va) / ($fb - $fa)")
                KVCO=$(calc "($fb - $fa) * 1e9 / ($vb - $va)")
            fi
        fi
    done
    FTAB=${FTAB#, }
    [ -n "$VLOCK" ] || die "band $BAND does not reach $tgt GHz inside the vctrl window"
    local dcount
    dcount=$(calc "32 * (${FIT_F[4]} - ${FIT_F[0]}) * 1e9 / $FREF")
    CODE=$(calc "int($K0 * $NDIV / $dcount + 0.5)")
    # a code that clips would set cal_fail in the logic: the bench goes on with the clipped code and
    # prints trim_clipped = 1 so that the loop figures say what they were run with
    CLIPPED=0
    if [ "$CODE" -lt 20 ]; then CODE=20; CLIPPED=1; fi
    if [ "$CODE" -gt 63 ]; then CODE=63; CLIPPED=1; fi
    echo "fit: band $BAND vlock $VLOCK kvco $KVCO code $CODE table $FTAB" >>"$W/loop.txt"
}

# ---------------------------------------------------------------- 2. settle
# Time steps: the ASAP7 models stall ngspice's step control at a fast edge when the largest step is
# over about 3 ps (doc/notes/loop-step-windows.md), and 2 ps everywhere makes 0.5 us cost an hour.
# Between edges nothing in the settling run moves fast, so the largest step is 50 ps, and a bench
# source Vbrk (into its own resistor, connected to nothing else) puts breakpoints every 6 ps in a
# window around each reference edge, rising and falling, where the fb edges of the settling run lie
# (500 ps wide for the first 20 cycles, 190 ps once the phase step has been taken up). The
# windows were 4 ps and 250 ps before (design review R-17): 630 time points a cycle after cycle 20,
# 758 s of CPU at tt, against the 8 minutes of the loop's budget.
brk_lines() { # brk_lines T0 PERIOD CYCLES GAP LATE_WIDTH
    # windows from 150 ps before to 350 ps after each edge for the first 20 cycles (the phase step
    # and its overshoot), then LATE_WIDTH wide from 60 ps before the edge (the error stays within
    # 30 ps after 20 cycles: 27 ps at tt); a breakpoint every GAP, so that the steps inside a window
    # stay near GAP / 2 (after a breakpoint ngspice restarts at a tenth of the gap and grows)
    awk -v t0="$1" -v tp="$2" -v n="$3" -v gap="$4" -v lw="$5" 'BEGIN {
        printf "Vbrk brk 0 pwl(0 0\n"; k = 0
        for (c = 0; c < n; c++) for (w = 0; w < 2; w++) {
            a = t0 + c * tp + w * tp / 2 - (c < 20 ? 150e-12 : 60e-12); b = a + (c < 20 ? 500e-12 : lw)
            for (t = a; t < b; t += gap) if (t > 0) printf "+ %.6e %g\n", t, (k++ % 2) * 1e-3
        }
        printf "+ )\nRbrk brk 0 1k\n" }'
}

# settle_run: deck loop-settle.sp (or loop-settle-standin.sp) in the folder settle/; prints
# lock_err_ps.
settle_run() {
    local tau0 i deck=loop-settle
    [ -n "$STANDIN" ] && deck=loop-settle-standin
    # fb starts 200 ps after the reference edge (the phase step): the ideal fref clock of the
    # behavioural divider has its rising edges at k Tref - tau, the reference at 1 ns + k Tref.
    tau0=$(calc "-(1.01e-9 + 200e-12) * 1e9")
    mkdir -p "$W/settle"
    cd "$W/settle"
    header_inc
    vco_input >>header.inc
    settle_values() { # settle_values GAP LATE_WIDTH
        echo "* loop settle (written by benches/loop.sh): N $NDIV, band $BAND, code $CODE"
        echo ".param NDIV=$NDIV FREF=$FREF $(bit_params c "$CODE" 6) vlock=$VLOCK tau0=$tau0"
        local l=".param"
        for i in 0 1 2 3 4; do l="$l fv$i=${FIT_V[$i]} ff$i=$(calc "${FIT_F[$i]} * 1e9")"; done
        echo "$l"
        brk_lines 1e-9 "$TREF" 126 "$1" "$2"
    }
    # breakpoints every 6 ps, windows of 190 ps after cycle 20; if the step control stalls, every
    # 4 ps and 250 ps (the first windows, doc/notes/loop-step-windows.md)
    settle_values 6e-12 190e-12 >values.inc
    if ! timed_deck settle_6p "$deck" settle.log; then
        settle_values 4e-12 250e-12 >values.inc
        timed_deck settle_4p "$deck" settle.log || die "ngspice failed on benches/decks/$deck.sp (see $W/settle/settle.log)"
    fi
    "$MEAS" phase settle.dat "v(ref)" "v(fb)" --level "$HALF" --last 10 --until 500e-9 >settle.meas \
        || die "the settling run could not be measured"
    sed -n 's/^lock_err_ps = /lock_err_ps = /p' settle.meas
}

# ---------------------------------------------------------------- 3. cycles
# Every block on transistors (decks loop-cycles-*.sp: spice/pll.sp), the eight phases each loaded by
# four lane samplers on the lanes' own supply (outside the IP), the reference through 500 ohm with
# 20 ps edges. The whole loop has no DC operating point that ngspice can find: the divider's dynamic
# nodes are held only by off devices (doc/notes/div-op-floating.md). Nor may it start from node
# voltages alone (uic): the devices' internal nodes then start from 0 V and the kick moves the
# ring's tail-gate filter node by 17 mV, which its 800 kohm keeps for microseconds (12 % of ring
# frequency at tt; doc/notes/loop-cycles-restart.md). So run A starts from an initial solution
# with held nodes: the ring in one state of its cycle, the filter at the lock voltage and every
# node of the divider at 0 V (the names from a two-point run, loop-cycles-names.sp), every other
# node and every internal node solved; rstb is low for 3 ns and the pump off. Run A writes its last
# state (wrnodev), and run B (loop-cycles-b.sp) starts from an initial solution that holds all of
# it. The runs are in the bench's own folder.
# cycles_values TSTOP TEN REFPWL TMAX: values.inc of the cycles decks; TEN is when en_pump rises.
cycles_values() {
    echo "* loop cycles (written by benches/loop.sh): N $NDIV, band $BAND, code $CODE"
    echo ".param $(bit_params b "$BAND" 4) $(bit_params c "$CODE" 6) $(bit_params p "$PCNT" 3) $(bit_params s "$SCNT" 2)"
    echo ".param ten=$2 tstop=$1 tmax=$4 vlock=$VLOCK"
    echo "Vref refs 0 pwl($3)"
}

# cycles_spice TAG DECK TSTOP TEN REFPWL [LOG]: runs the deck at a largest step of 3 ps, and again
# at 2 ps if the step control stalls (doc/notes/loop-step-windows.md); a failure at 2 ps ends the
# bench.
cycles_spice() {
    local tag=$1 deck=$2 log=${6:-$2.log}
    cycles_values "$3" "$4" "$5" 3p >values.inc
    timed_deck "${tag}_3p" "$deck" "$log" && return 0
    cycles_values "$3" "$4" "$5" 2p >values.inc
    timed_deck "${tag}_2p" "$deck" "$log" || die "ngspice failed on benches/decks/$deck.sp in $W (see $W/$log)"
}

# A reference edge list for pwl: rising edges (20 ps, 10..90 % in 16 ps) at the given 50 % times,
# falling half a period later.
ref_pwl() {
    local out="0 0" t
    for t in "$@"; do
        out="$out $(calc "$t - 10e-12") 0 $(calc "$t + 10e-12") {vdd}"
        out="$out $(calc "$t + 2e-9 - 10e-12") {vdd} $(calc "$t + 2e-9 + 10e-12") 0"
    done
    echo "$out"
}

# Reference edges of run B (design review R-11, R-17): ten reference cycles, edges 0..10 at the
# pfd's input; 0..4 aligned with the divider (the loop started in lock), 5..7 15 ps late, 8..10
# 15 ps early. Pump events: base 0..4, late 5..7, early 8..10; the spur on cycles 1..4.
CYC_EDGES=10
cyc_shift() { # cyc_shift K -> the reference's shift at edge K, s
    if [ "$1" -ge 5 ] && [ "$1" -le 7 ]; then echo 15e-12
    elif [ "$1" -ge 8 ]; then echo -15e-12
    else echo 0; fi
}

cycles_run() {
    # Run A: free-running ring and divider (pump disabled, reference away from the fb edges), to
    # find the divider's phase and the ring's frequency; it writes its end state. Run B: from that
    # state, the reference aligned to the divider's next edges, the pump enabled.
    local ta=9e-9 pwl_a fb_a k
    pwl_a=$(ref_pwl 2.5e-9 6.5e-9)
    cd "$W"
    header_inc presc45 divider pll
    cycles_values 0 1e-6 "$pwl_a" 3p >values.inc
    timed_deck cycles_names loop-cycles-names || die "ngspice failed on benches/decks/loop-cycles-names.sp (see $W/loop-cycles-names.log)"
    grep -o -E '^\.ic v\((xpll\.xdiv\.[^)]*|fb|pclk)\)' "$W/cycles_names.ic" | sed 's/$/ = 0/' >"$W/cycles_div0.ic" || true
    [ "$(grep -c . "$W/cycles_div0.ic")" -gt 10 ] || die "the node list of the cycles run names no divider nodes"
    cycles_spice cyclesA loop-cycles-a "$ta" 1e-6 "$pwl_a"
    [ -s "$W/cycles_a_end.ic" ] || die "run A wrote no end state"
    fb_a=$("$MEAS" edges "$W/cyclesA.dat" "v(fb)" --level "$HALF" --from 3e-9 --min 1 --until "$ta" | tail -n 1 | sed 's/^edge = //')
    [ -n "$fb_a" ] || die "run A gave no fb edge"
    local drb fa tref_b
    drb=$("$MEAS" phase "$W/cyclesA.dat" "v(refin)" "v(xpll.ref)" --level "$HALF" --last 2 | sed -n 's/^mean_err_ps = //p')
    [ -n "$drb" ] || die "run A gave no refbuf delay"
    # In lock the reference period is N ring periods. The ring of the whole loop runs within a few
    # tenths of a percent of the fit's frequency at VLOCK, which would walk the edges apart by a
    # ps or more a cycle; so run B's reference has the period of N periods of run A's ring.
    fa=$("$MEAS" freq "$W/cyclesA.dat" "v(out0)" --level "$HALF" --from 1.5e-9 --min-cycles 20 --until "$ta" | sed -n 's/^freq_ghz = //p')
    [ -n "$fa" ] || die "run A gave no ring frequency"
    tref_b=$(calc "$NDIV / ($fa * 1e9)")
    # ... but no further than 1 %: run A's ring is the fit's ring at VLOCK, so a larger gap means the
    # fit does not stand for the loop's ring, and the cycles would be run at another reference
    awk "BEGIN { d = $fa * 1e9 / ($NDIV * $FREF) - 1; exit !(d < 0.01 && d > -0.01) }" \
        || die "run A's ring runs at $fa GHz at the fit's lock voltage $VLOCK V, more than 1 % from N fref: the fit (benches/ring_dut.sp) does not stand for the loop's ring (spice/pll.sp)"
    if [ -n "${LOOP_FULL:-}" ]; then
        full_run "$fb_a" "$drb" "$tref_b" "$ta"
        return
    fi
    # Run B's time starts at run A's end: the divider's next edges fall at fb_a + j tref_b - ta;
    # the first aligned one at least 0.6 ns in (the pump is enabled 0.5 ns before it).
    local j0 fb0 edges=() fbk=()
    j0=$(awk -v a="$fb_a" -v tr="$tref_b" -v ta="$ta" 'BEGIN { j = 1; while (a + j * tr - ta < 0.6e-9) j++; print j }')
    fb0=$(calc "$fb_a + $j0 * $tref_b - $ta")
    for k in $(seq 0 "$CYC_EDGES"); do
        fbk+=("$(calc "$fb0 + $k * $tref_b")")
        edges+=("$(calc "${fbk[$k]} - $drb * 1e-12 + $(cyc_shift "$k")")")
    done
    local tb ten q
    tb=$(calc "${fbk[$CYC_EDGES]} + 0.35e-9")
    ten=$(calc "$fb0 - 0.5e-9")
    cycles_spice cyclesB loop-cycles-b "$tb" "$ten" "$(ref_pwl "${edges[@]}")"
    CYC_FREF=$(calc "1 / $tref_b")
    CYC_FROM=$(calc "$fb0 - 0.3e-9")
    echo "cycles: ring $fa GHz (reference period $tref_b s), run A's last fb edge $fb_a, refbuf delay ${drb} ps; run B: first aligned edge $fb0, end $tb" >>"$W/loop.txt"
    # quiet points 0.3 ns after each pump event; the spans of the figures
    q() { calc "${fbk[$1]} + 0.3e-9"; }
    local w0
    w0=$(calc "$fb0 - 0.3e-9")
    "$MEAS" count "$W/cyclesB.dat" "v(out0)" "v(fb)" --level "$HALF" --n "$NDIV" --from "$w0" --to "$tb" --min "$CYC_EDGES" --until "$tb" \
        >"$W/cycles_count.meas" || die "count_err could not be measured"
    "$MEAS" sign "$W/cyclesB.dat" "v(vctrl)" "v(xpll.xlpf.$LPF_RC)" "v(xpll.ref)" "v(fb)" --level "$HALF" \
        --icp "$(calc "$CODE * $IUNIT")" --c2 "$(calc "$LPF_C2 * $SIGNOFF_CS")" --c1 "$(calc "$LPF_C1 * $SIGNOFF_CS")" \
        --base-from "$w0" --base-to "$(q 4)" --late-from "$(q 4)" --late-to "$(q 7)" --early-from "$(q 7)" --early-to "$(q 10)" \
        --until "$tb" >"$W/cycles_sign.meas" || die "sign_ok could not be measured"
    "$MEAS" spur "$W/cyclesB.dat" "v(vctrl)" --fref "$(calc "1 / $tref_b")" --kvco "$KVCO" --from "$w0" --to "$(q 4)" --detrend \
        --until "$tb" >"$W/cycles_spur.meas" || die "spur_dbc could not be measured"
    "$MEAS" mean "$W/cyclesB.dat" "i(vdd)" --scale "$(calc "-1e3 * $VDD")" --name power_mw --from "$w0" --to "$tb" \
        >"$W/cycles_power.meas" || die "power_mw could not be measured"
    cat "$W/cycles_sign.meas" "$W/cycles_spur.meas" | sed 's/^/cycles: /' >>"$W/loop.txt"
    {
        sed -n 's/^count_err = /count_err = /p' "$W/cycles_count.meas"
        sed -n 's/^sign_ok = /sign_ok = /p' "$W/cycles_sign.meas"
        sed -n 's/^spur_dbc = /spur_dbc = /p' "$W/cycles_spur.meas"
        sed -n 's/^power_mw = /power_mw = /p' "$W/cycles_power.meas"
    } >"$W/cycles.fig"
}

# The all-transistor settling run (make loop-full, LOOP_FULL=1; hours a corner, never in CI): from
# run A's end state, the reference (period as run B's) 200 ps ahead of the divider's edges (the
# phase step), the pump enabled 0.5 ns before the first of them, 0.5 us; lock_err_ps as the
# settling run's.
full_run() {
    local fb_a=$1 drb=$2 tr=$3 ta=$4 edges=() k tb j0 fb0
    j0=$(awk -v a="$fb_a" -v tr="$tr" -v ta="$ta" 'BEGIN { j = 1; while (a + j * tr - ta < 0.8e-9) j++; print j }')
    fb0=$(calc "$fb_a + $j0 * $tr - $ta")
    for k in $(seq 0 125); do edges+=("$(calc "$fb0 + $k * $tr - $drb * 1e-12 - 200e-12")"); done
    tb=$(calc "$fb0 + 125.5 * $tr")
    cycles_spice full loop-cycles-b "$tb" "$(calc "$fb0 - 0.5e-9")" "$(ref_pwl "${edges[@]}")" full.log
    mv "$W/cyclesB.dat" "$W/full.dat"
    "$MEAS" phase "$W/full.dat" "v(xpll.ref)" "v(fb)" --level "$HALF" --last 10 --until "$tb" \
        | sed -n 's/^lock_err_ps = /lock_err_ps = /p' >"$W/cycles.fig"
    [ -s "$W/cycles.fig" ] || die "the all-transistor settling run could not be measured"
}

# ---------------------------------------------------------------- 4. the model's replay
# The loop model's replay of the settling run's phase step (pllmodel replay), from this bench's own
# runs at the corner: the parameters file holds only the keys the replay reads (the loop model's
# parameters file, keys of the replay): the ring fit of step 1 (band BAND, its five vctrl points,
# this temperature), and three short decks in the folder replay/, one ngspice at a time after the
# settling run (beside the cycles runs):
#   loop-replay-cp.sp   the pump at code CODE fed by the settling run's bias and loads: DC sweeps
#                       of vctrl over 0.25..0.75 VDD with up alone, dn alone and neither steering
#                       (Iup = I(up) - I(neither), Idn = I(neither) - I(dn): the clamp and leakage
#                       cancel); the clamp levels at code 63 (where a stuck pump parks vctrl)
#   loop-replay-lpf.sp  the lpf cell released: the leakage into vctrl at VM and the AC admittance of
#                       vctrl, fitted here to Y = s C2 + s C1 / (1 + s R C1) (C2 at 1 GHz, R and C1
#                       from 1 / (Y - s C2) near the zero, three rounds)
#   pfd-cp-zero.sp      the pfd driving the pump at code CODE at zero phase error, vctrl held at
#                       VLOCK: the mean of up's and dn's widths (pfd.reset), and the net charge a
#                       reset delivers into vctrl beyond the pump's tables (cp.q0: the static phase
#                       offset, design review R-30)
# theta_tran(k) = t_fb - t_ref of the settling run's k-th rising reference edge and the rising fb
# edge nearest it (pllmeas edges at VDD/2), over the 0.5 us run; the step is theta_tran(0). The
# settling run starts in lock: at the voltage where its ring's table (the fit's five points joined
# by straight lines in the stand-in) gives N fref. The model's ring is the same five points joined
# by a monotone cubic, which at that voltage runs up to 0.2 % away from N fref (at ss, where the
# curve bends most), so the model starts at its own lock voltage, f = N fref on its own curve: the
# same state, in lock with the same phase step (doc/notes/loop-model-replay.md). Prints
# model_err_pct (the row model_agreement) and model_speed_s (the replay's wall time, no row).
REPLAY_NV=11   # vctrl points of the pump's tables over 0.25..0.75 VDD

deck_ends() { grep -q '^DECKEND 1' "$1"; }

# replay_decks: the three decks in replay/ (run after the settling run, in its background slot)
replay_decks() {
    local step ok="" t0
    t0=$(date +%s.%N)
    mkdir -p "$W/replay"
    cd "$W/replay"
    header_inc
    vco_input >>header.inc
    {
        echo "* loop replay-cp (written by benches/loop.sh): code $CODE"
        echo ".param $(bit_params c "$CODE" 6) nv=$REPLAY_NV"
    } >values.inc
    timed_deck replay_cp loop-replay-cp || die "ngspice failed on benches/decks/loop-replay-cp.sp (see $W/replay/loop-replay-cp.log)"
    deck_ends loop-replay-cp.log || die "replay: the pump deck did not reach its end (see $W/replay/loop-replay-cp.log)"
    echo "* loop replay-lpf (written by benches/loop.sh): no values" >values.inc
    timed_deck replay_lpf loop-replay-lpf || die "ngspice failed on benches/decks/loop-replay-lpf.sp (see $W/replay/loop-replay-lpf.log)"
    deck_ends loop-replay-lpf.log || die "replay: the lpf deck did not reach its end (see $W/replay/loop-replay-lpf.log)"
    # the pfd into the pump at 2 ps steps, then (a stalled run) at 1 ps
    for step in 2e-12 1e-12; do
        {
            echo "* pfd-cp-zero (written by benches/loop.sh): code $CODE, vctrl held at the lock voltage, largest step $step"
            echo ".param $(bit_params c "$CODE" 6) vq=$VLOCK tmax=$step"
        } >values.inc
        if timed_deck "replay_pfdcp_$step" pfd-cp-zero && deck_ends pfd-cp-zero.log; then ok=1; break; fi
        mv pfd-cp-zero.log "pfd-cp-zero.$step.log"
    done
    [ -n "$ok" ] || die "ngspice failed on benches/decks/pfd-cp-zero.sp at every step (see $W/replay/pfd-cp-zero.*.log)"
    echo "time replay decks: wall $(calc "$(date +%s.%N) - $t0") s ($SIGNOFF_CORNER)" >>"$W/loop.txt"
}

replay_params() { # replay_params FREF: the replay's parameters file on stdout (FREF, Hz, the reference of the run replayed)
    local i vl="" fl="" lo hi
    for i in 0 1 2 3 4; do
        vl="$vl $(calc "${FIT_V[$i]}")"
        fl="$fl $(calc "${FIT_F[$i]} * 1e9")"
    done
    echo "# the loop model's replay parameters, from the loop bench's own runs at corner $SIGNOFF_CORNER (generated by benches/loop.sh)"
    echo "corner = $SIGNOFF_CORNER"
    echo "vdd = $VDD"
    echo "fref = $1"
    echo "temp = $SIGNOFF_TEMP"
    echo "# the ring fit of the settling run (step 1): band $BAND"
    echo "ring.vctrl =$vl"
    echo "ring.f.t$(calc "int($SIGNOFF_TEMP + ($SIGNOFF_TEMP < 0 ? -0.5 : 0.5))").b$BAND =$fl"
    for i in 0 1 2; do [ -s "$W/replay/replay_cp_s$i.txt" ] || die "replay: no pump sweep of state $i (see $W/replay/loop-replay-cp.log)"; done
    awk -v n="$REPLAY_NV" '{ v[NR] = $1 } END { if (NR != n) exit 1; l = "cp.vctrl ="; for (k = 1; k <= NR; k++) l = l sprintf(" %.6g", v[k]); print l }' \
        "$W/replay/replay_cp_s0.txt" || die "replay: the pump sweep has not $REPLAY_NV points"
    paste "$W/replay/replay_cp_s0.txt" "$W/replay/replay_cp_s1.txt" "$W/replay/replay_cp_s2.txt" | awk -v c="$CODE" -v n="$REPLAY_NV" '
        NF == 6 && $1 == $3 && $1 == $5 { up = up sprintf(" %.6g", $4 - $2); dn = dn sprintf(" %.6g", $2 - $6); k++ }
        END { if (k != n) exit 1; print "cp.iup.c" c " =" up; print "cp.idn.c" c " =" dn }' ||
        die "replay: the pump sweeps do not line up (see $W/replay/loop-replay-cp.log)"
    lo=$(sed -n 's/^CLAMP lo //p' "$W/replay/loop-replay-cp.log")
    hi=$(sed -n 's/^CLAMP hi //p' "$W/replay/loop-replay-cp.log")
    [ -n "$lo" ] && [ -n "$hi" ] || die "replay: no clamp level (see $W/replay/loop-replay-cp.log)"
    echo "cp.clamp_lo = $lo"
    echo "cp.clamp_hi = $hi"
    pfd_cp_zero_params "$W/replay/pfd-cp-zero.log" || die "replay: no pfd reset pulse or switching charge (see $W/replay/pfd-cp-zero.log)"
    { grep -E '^LEAK ' "$W/replay/loop-replay-lpf.log"; awk '{ print "Y", $1, $2, $3 }' "$W/replay/replay_lpf_y.txt"; } | awk '
        function cabs(a, b) { return sqrt(a * a + b * b) }
        function near(fx,   k, bst) { bst = 1; for (k = 1; k <= n; k++) if ((log(f[k] / fx)) ^ 2 < (log(f[bst] / fx)) ^ 2) bst = k; return bst }
        $1 == "LEAK" { leak = $2; nl++ }
        $1 == "Y" { n++; f[n] = $2; yr[n] = $3; yi[n] = $4 }
        END {
            if (nl != 1 || n < 20) exit 1
            pi = 3.14159265358979
            c2 = yi[n] / (2 * pi * f[n]); fz = 2e6
            for (it = 0; it < 3; it++) {
                k = near(fz)
                w = 2 * pi * f[k]; a = yr[k]; b = yi[k] - w * c2
                d = a * a + b * b
                r1 = a / d; c1 = d / (w * b)
                wh = 2 * pi * f[n]; c2 = yi[n] / wh - c1 / (1 + (wh * r1 * c1) ^ 2)
                fz = 1 / (2 * pi * r1 * c1)
            }
            if (!(r1 > 0 && c1 > 0 && c2 > 0)) exit 2
            err = 0
            for (k = 1; k <= n; k++) {
                w = 2 * pi * f[k]; d = 1 + (w * r1 * c1) ^ 2
                fr = w * w * r1 * c1 * c1 / d; fi = w * c2 + w * c1 / d
                e = cabs(fr - yr[k], fi - yi[k]) / cabs(yr[k], yi[k]); if (e > err) err = e
            }
            printf "# lpf: Y = s C2 + s C1/(1 + s R C1), worst error %.3g %% over %g..%g Hz\n", err * 100, f[1], f[n]
            printf "lpf.r = %.6g\nlpf.c1 = %.6g\nlpf.c2 = %.6g\nlpf.leak = %.6g\n", r1, c1, c2, leak
        }' || die "replay: the lpf admittance or leakage is missing or does not fit (see $W/replay/loop-replay-lpf.log)"
}

# replay_step DATA REF FB CYCLES: the replay's step file on stdout, from a settling run's data file
# (its reference at the pfd's input REF and fb FB, pllmeas edges at VDD/2): theta_tran(k) for the
# first CYCLES reference edges and the run's band and code. No start voltage: the model starts in
# lock on its own curve (see above).
replay_step() {
    local data=$1 ref=$2 fb=$3 cyc=$4 theta
    "$MEAS" edges "$data" "$ref" --level "$HALF" --min 100 --until 500e-9 >"$W/replay/replay_ref.txt" ||
        die "replay: no reference edges in $data"
    "$MEAS" edges "$data" "$fb" --level "$HALF" --min 100 --until 500e-9 >"$W/replay/replay_fb.txt" ||
        die "replay: no fb edges in $data"
    theta=$(theta_pairs "$W/replay/replay_ref.txt" "$W/replay/replay_fb.txt" "$cyc") || die "replay: the edges of $data do not pair"
    set -- $theta
    echo "# the loop bench's phase step (settling run), theta_tran(k) = t_fb - t_ref, s"
    echo "n = $NDIV"
    echo "band = $BAND"
    echo "code = $CODE"
    echo "step = $1"
    echo "cycles = $#"
    echo "# the settling run started at vctrl = $VLOCK (N fref on its straight-line table); the model starts at its own lock voltage"
    echo "theta_tran = $theta"
}

# theta_pairs REF_EDGES FB_EDGES CYCLES [LEAST]: t_fb - t_ref of each of the first CYCLES reference
# edges and the fb edge nearest it (pllmeas edges files), on one line; fails if fewer than LEAST
# (100 unless given) edges of either or a pair lies more than Tref/2 apart.
theta_pairs() {
    awk -v tref="$TREF" -v cyc="$3" -v least="${4:-100}" '
        FNR == 1 { f++ }
        $1 == "edge" && $2 == "=" { if (f == 1) r[++nr] = $3; else b[++nb] = $3 }
        END {
            if (nr < least || nb < least) exit 1
            j = 1
            for (k = 1; k <= nr && k <= cyc; k++) {
                while (j < nb && (b[j + 1] - r[k]) ^ 2 < (b[j] - r[k]) ^ 2) j++
                e = b[j] - r[k]
                if (e * e > tref * tref / 4) exit 2
                l = l sprintf(" %.6g", e)
            }
            print substr(l, 2)
        }' "$1" "$2"
}

# replay_model: the parameters and step files in replay/ and pllmodel replay; prints model_err_pct
# and model_speed_s.
replay_model() {
    replay_params "$FREF" >"$W/replay/replay_params.txt"
    replay_step "$W/settle/settle.dat" "v(ref)" "v(fb)" 125 >"$W/replay/replay_step.txt"
    run_replay replay
    grep -E '^model_speed_s = -?[0-9]' "$W/replay/replay.out" | grep -q . || die "pllmodel replay printed no model_speed_s"
    grep -E '^model_(err_pct|speed_s) = ' "$W/replay/replay.out"
    # the static offset over the last ten of the 125 cycles, transistors (step file) and model
    awk '$1 == "theta_tran" && $2 == "=" { for (i = 3; i <= NF; i++) tr[nt++] = $i * 1e12 }
         $1 == "theta" && NF == 3 { mo[$2] = $3; nm++ }
         END {
             if (nt != 125 || nm != 125) exit 1
             for (k = 115; k < 125; k++) { a += tr[k]; b += mo[k] }
             a /= 10; b /= 10
             for (k = 115; k < 125; k++) { d = tr[k] - a; if (d < 0) d = -d; if (d > r) r = d }
             printf "offset_ps = %.4f\nsettle_resid_ps = %.4f\n", a, r
             d = b - a; if (d < 0) d = -d
             printf "offset_model_ps = %.4f\noffset_model_err_ps = %.4f\n", b, d
         }' "$W/replay/replay_step.txt" "$W/replay/replay.out" || die "replay: not 125 cycles of theta in the step file and the model's replay"
}

# run_replay TAG: pllmodel replay on replay/TAG_params.txt and replay/TAG_step.txt, its output in
# replay/TAG.out and .err; ends the bench unless it printed model_err_pct.
run_replay() {
    local tag=$1 params=$W/replay/$1_params.txt step=$W/replay/$1_step.txt
    [ -x "$ROOT/build/bin/pllmodel" ] || die "the loop model $ROOT/build/bin/pllmodel is not built (run make)"
    "$ROOT/build/bin/pllmodel" replay "$params" "$step" >"$W/replay/$tag.out" 2>"$W/replay/$tag.err" ||
        die "pllmodel replay failed (see $W/replay/$tag.err)"
    grep -E '^model_err_pct = -?[0-9]' "$W/replay/$tag.out" | grep -q . || die "pllmodel replay printed no model_err_pct ($tag)"
}

# The model's replay of the ten all-transistor cycles (design review R-26; loop.cycles_model_err_pct):
# the same parameters (this bench's ring fit, and the pump, filter and pfd of the replay's decks) with
# the reference of run B, N periods of run A's ring (CYC_FREF), so that the model too starts in lock,
# at its own vctrl where its ring runs at that frequency (at the transistor run's vctrl, the fit's
# lock voltage, the loop's ring runs up to 1 % away from the fit: see run B in cycles_run); its first
# edge theta_tran(0) from fb as in run B, then the reference edges of run B: 15 ps late on edges
# 5..7, early on 8..10 (cyc_shift). theta_tran(k) = t_fb - t_ref at the pfd's inputs (v(xpll.ref)
# and v(fb) of cyclesB.dat) for edges 0..10. Prints cycles_model_err_pct.
CYC_FREF=""
CYC_FROM=""
cycles_replay() {
    local theta k sh=""
    [ -n "$CYC_FREF" ] && [ -n "$CYC_FROM" ] || die "cycles replay: run B's reference was not set"
    replay_params "$CYC_FREF" >"$W/replay/cycles_params.txt"
    "$MEAS" edges "$W/cyclesB.dat" "v(xpll.ref)" --level "$HALF" --from "$CYC_FROM" --min $((CYC_EDGES + 1)) \
        >"$W/replay/cycles_ref.txt" || die "cycles replay: no reference edges in run B"
    "$MEAS" edges "$W/cyclesB.dat" "v(fb)" --level "$HALF" --from "$CYC_FROM" --min $((CYC_EDGES + 1)) \
        >"$W/replay/cycles_fb.txt" || die "cycles replay: no fb edges in run B"
    theta=$(theta_pairs "$W/replay/cycles_ref.txt" "$W/replay/cycles_fb.txt" $((CYC_EDGES + 1)) $((CYC_EDGES + 1))) ||
        die "cycles replay: the edges of run B do not pair"
    for k in $(seq 0 "$CYC_EDGES"); do sh="$sh $(cyc_shift "$k")"; done
    set -- $theta
    [ $# = $((CYC_EDGES + 1)) ] || die "cycles replay: $# of $((CYC_EDGES + 1)) pairs in run B"
    {
        echo "# the loop bench's ten all-transistor cycles (run B), theta_tran(k) = t_fb - t_ref, s"
        echo "n = $NDIV"
        echo "band = $BAND"
        echo "code = $CODE"
        echo "step = $1"
        echo "cycles = $#"
        echo "ref_shift =$sh"
        echo "theta_tran = $theta"
    } >"$W/replay/cycles_step.txt"
    run_replay cycles
    sed -n 's/^model_err_pct = /cycles_model_err_pct = /p' "$W/replay/cycles.out"
}

# ---------------------------------------------------------------- main
# A bench that ends early ends the settling run it started: that subshell and its descendants, by id.
BG_PID=""
children() { # children PID: from /proc (field 4 of stat is the parent's id)
    local f
    for f in /proc/[0-9]*/stat; do
        awk -v p="$1" '{ s = $0; sub(/^[^ ]+ \(.*\) /, "", s); split(s, a, " "); if (a[2] == p) print $1 }' "$f" 2>/dev/null
    done
}
descendants() {
    local c
    for c in $(children "$1"); do
        descendants "$c"
        echo "$c"
    done
}
stop_background() {
    if [ -n "$BG_PID" ] && kill -0 "$BG_PID" 2>/dev/null; then
        kill $(descendants "$BG_PID") "$BG_PID" 2>/dev/null || true
    fi
}

main() {
    : >"$W/loop.txt"
    local t0
    t0=$(date +%s.%N)
    fit_ring
    echo "time fit: wall $(calc "$(date +%s.%N) - $t0") s ($SIGNOFF_CORNER)" >>"$W/loop.txt"
    echo "band = $BAND"
    echo "trim_code = $CODE"
    echo "trim_clipped = $CLIPPED"
    # the settling run, then the replay's three decks, beside the cycles: two ngspice at once
    rm -f "$W/settle.fig" "$W/cycles.fig"
    trap stop_background EXIT
    if [ -z "${LOOP_FULL:-}" ]; then
        (
            settle_run >"$W/settle.fig"
            replay_decks
        ) &
        BG_PID=$!
    fi
    cycles_run
    cd "$W"
    if [ -n "$BG_PID" ]; then
        wait "$BG_PID" || die "the settling run or the replay's decks failed (see $W/settle/ and $W/replay/)"
        BG_PID=""
        cat "$W/settle.fig"
    fi
    cat "$W/cycles.fig"
    # the model's replay of the settling run (step 4; the all-transistor run has no replay)
    if [ -z "${LOOP_FULL:-}" ]; then
        local tr
        tr=$(date +%s.%N)
        replay_model
        cycles_replay
        echo "time replay model: wall $(calc "$(date +%s.%N) - $tr") s ($SIGNOFF_CORNER)" >>"$W/loop.txt"
    fi
    echo "time bench: wall $(calc "$(date +%s.%N) - $t0") s ($SIGNOFF_CORNER)" >>"$W/loop.txt"
}

# run when executed, not when sourced (a bench that reuses these functions sources the file)
if [ "${BASH_SOURCE[0]}" = "$0" ]; then main "$@"; fi
