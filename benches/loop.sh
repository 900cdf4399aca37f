#!/usr/bin/env bash
# Bench loop: the closed loop at N = 19 (P = 4, S = 3: 4.75 GHz from 250 MHz), at the corner that
# signoff gives (architecture, "Benches and figures"; definitions of the loop figures).
#
# The whole settling run on transistors takes longer than 30 minutes a corner (design review DR-7;
# the slice timing is in docs/notes/loop-slice-timing.md), so this bench runs the split:
#   1. fit:    the ring with its buffers, loads and bias, measured here at this corner: the band
#              nearest 4.75 GHz at VM, then f(vctrl) at five points of the window; the pump code is
#              set as the calibration sets it (code = K0 N / dcount, dcount from the VL and VH counts).
#   2. settle: pfd, cp, lpf, refbuf and bias on transistors, the ring and divider phase-domain
#              behavioural from the fit of step 1; from the preset codes and the lock voltage with a
#              200 ps phase step, 0.5 us: lock_err_ps (run "settle").
#   3. cycles: every block on transistors (spice/pll.sp), started in lock: free-run to find the
#              divider's phase, then ten reference cycles (five with the reference 15 ps late, five
#              15 ps early) and four more in lock: count_err, sign_ok, spur_dbc, power_mw (run "cycles").
# model_err_pct needs the loop model, which does not exist yet: it is not printed (a pending row).
#
# Development aid: LOOP_STANDIN="cp lpf" replaces those blocks in the settling run by the behavioural
# stand-ins of benches/standin/ (how the loop was first closed, docs/notes/loop-swaps.md). signoff
# never sets it.

source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
VDD=$SIGNOFF_VDD
STANDIN=${LOOP_STANDIN:-}
LPF_RC=rc   # the lpf's R-C1 node (spice/lpf.sp and its stand-in)

# Parameter arithmetic of the bench (never a figure: figures come from pllmeas).
calc() { awk "BEGIN { printf \"%.10g\", $* }"; }
standin() { case " $STANDIN " in *" $1 "*) return 0 ;; esac; return 1; }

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
# the logic, the same at every corner. 255 put fc at 8.2 MHz at the typical corner (code 33, Icp
# 16.3 uA, with the ring's local Kvco of 5.2 GHz/V and dcount 147 at 25 C), but at ss, 105 C the
# ring's tuning range halves (dcount 73) and the code clipped at 63 (docs/notes/loop-trim-clip.md);
# 240 keeps ss within the DAC (code 62) and puts tt at code 31, fc about 7.7 MHz.
K0=${LOOP_K0:-240}

bits() { # bits VALUE WIDTH: the binary digits, most significant first, as 0/1 words
    local v=$1 w=$2 i out=""
    for ((i = w - 1; i >= 0; i--)); do out="$out $(((v >> i) & 1))"; done
    echo $out
}
level() { if [ "$1" = 1 ]; then echo "{vdd}"; else echo 0; fi; }
# pin_sources NAME VALUE WIDTH: the bench's DC sources that set the bus NAME(WIDTH-1)..NAME0 to VALUE
pin_sources() {
    local name=$1 b i
    b=($(bits "$2" "$3"))
    for ((i = 0; i < $3; i++)); do
        echo "V$name$(($3 - 1 - i)) $name$(($3 - 1 - i)) 0 $(level ${b[$i]})"
    done
}

# ---------------------------------------------------------------- 1. fit
# The ring as the loop loads it (benches/ring_dut.sp, shared with the ring bench): bias, vco, 8 phbuf
# with 4 sampler loads each, 4 divider taps with clk_load. Frequency at the CMOS output of phase
# buffer 0.
# ring_deck TAG BAND VPWL TSTOP: vctrl is driven through 1 kohm from the bench's PWL source.
ring_deck() {
    local tag=$1 band=$2 vpwl=$3 tstop=$4
    {
        deck_head "loop fit: ring at band $band"
        echo ".include $ROOT/benches/ring_dut.sp"
        echo "Vdd vdd 0 {vdd}"
        echo "Vc vcs 0 pwl($vpwl)"
        echo "Rc vcs vctrl 1k"
        pin_sources band "$band" 4
        echo "Xring vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vdd vdd 0 ring_dut"
        echo ".ic v(ph0)=0 v(ph4)={vdd}"
        echo ".option method=trap"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran STEP $tstop 0 STEP"
        echo "wrdata $W/$tag.dat v(xring.ck0)"
        echo ".endc"
        echo ".end"
    } >"$W/$tag.tpl"
    # The ASAP7 models can stall the step control at an edge (docs/notes/loop-step-windows.md):
    # a run that stalls is run again with a finer largest step before it counts as a failure.
    local step
    for step in 4p 2p 1p; do
        sed "s/STEP/$step/g" "$W/$tag.tpl" >"$W/$tag.sp"
        if try_spice "$W/$tag.sp"; then
            return 0
        fi
    done
    die "ngspice failed on $W/$tag.sp at every step (see $W/$tag.log)"
}

ring_freq() { # ring_freq TAG FROM TO -> f in GHz over the window
    "$MEAS" freq "$W/$1.dat" "v(xring.ck0)" --level "$HALF" --from "$2" --to "$3" --min-cycles 2 --until "$3" \
        | sed -n 's/^freq_ghz = //p'
}

ring_point() { # ring_point BAND VCTRL TAG -> f in GHz (0.6 ns start, then about 9 cycles)
    ring_deck "fit_$3" "$1" "0 $2 1 $2" 2.5e-9
    ring_freq "fit_$3" 0.6e-9 2.5e-9
}

# ring_sweep BAND TAG V1 .. V5: one run, vctrl held 1 ns at each level; sets FIT_F.
ring_sweep() {
    local band=$1 tag=$2 i t0 pwl=""
    shift 2
    for ((i = 0; i < $#; i++)); do
        local v=${@:$((i + 1)):1}
        t0=$(calc "0.5e-9 + $i * 1e-9")
        if [ "$i" = 0 ]; then pwl="0 $v"; else pwl="$pwl $t0 $v"; fi
        pwl="$pwl $(calc "$t0 + 0.98e-9") $v"
    done
    ring_deck "fit_$tag" "$band" "$pwl" "$(calc "0.5e-9 + $# * 1e-9")"
    FIT_F=()
    for ((i = 0; i < $#; i++)); do
        t0=$(calc "0.5e-9 + $i * 1e-9")
        FIT_F+=("$(ring_freq "fit_$tag" "$(calc "$t0 + 0.3e-9")" "$(calc "$t0 + 1e-9")")")
    done
}

fit_ring() { # sets BAND, FTAB (pwl pairs), VLOCK, KVCO (Hz/V), CODE
    local b=0 bit f tgt trial
    tgt=$(calc "$NDIV * $FREF / 1e9")
    declare -gA FVM=()
    for bit in 8 4 2 1; do
        trial=$((b | bit))
        f=$(ring_point "$trial" "$VM" "sar$trial")
        [ -n "$f" ] || die "no frequency measured for band $trial"
        FVM[$trial]=$f
        if awk "BEGIN { exit !($f <= $tgt) }"; then b=$trial; fi
    done
    if [ -z "${FVM[$b]:-}" ]; then
        FVM[$b]=$(ring_point "$b" "$VM" "sar$b")
    fi
    if [ "$b" -lt 15 ]; then
        local n=$((b + 1))
        [ -n "${FVM[$n]:-}" ] || FVM[$n]=$(ring_point "$n" "$VM" "sar$n")
        if awk "BEGIN { exit !(${FVM[$n]} - $tgt < $tgt - ${FVM[$b]}) }"; then b=$n; fi
    fi
    BAND=$b
    local v1 v3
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
# over about 3 ps (docs/notes/loop-step-windows.md), and 2 ps everywhere makes 0.5 us cost an hour.
# Between edges nothing in the settling run moves fast, so the largest step is 50 ps, and a bench
# source Vbrk (into its own resistor, connected to nothing else) puts breakpoints every 4 ps in a
# window around each reference edge, rising and falling, where the fb edges of the settling run lie
# (500 ps wide for the first 20 cycles, 250 ps once the phase step has been taken up).
brk_lines() { # brk_lines T0 PERIOD CYCLES
    # windows from 150 ps before to 350 ps after each edge for the first 20 cycles (the phase step
    # and its overshoot), then from 100 ps before to 150 ps after
    awk -v t0="$1" -v tp="$2" -v n="$3" 'BEGIN {
        printf "Vbrk brk 0 pwl(0 0\n"; k = 0
        for (c = 0; c < n; c++) for (w = 0; w < 2; w++) {
            a = t0 + c * tp + w * tp / 2 - (c < 20 ? 150e-12 : 100e-12); b = a + (c < 20 ? 500e-12 : 250e-12)
            for (t = a; t < b; t += 4e-12) if (t > 0) printf "+ %.6e %g\n", t, (k++ % 2) * 1e-3
        }
        printf "+ )\nRbrk brk 0 1k\n" }'
}

# The cell names of the settling run: transistors, or the bench's stand-ins (development aid).
cellname() { if standin "$1"; then echo "${1}_bhv"; else echo "$1"; fi; }

settle_run() {
    local deck=$W/settle.sp tau0
    # fb starts 200 ps after the reference edge (the phase step): the ideal fref clock of the
    # behavioural divider has its rising edges at k Tref - tau, the reference at 1 ns + k Tref.
    tau0=$(calc "-(1.01e-9 + 200e-12) * 1e9")
    {
        deck_head "loop settle: N $NDIV, band $BAND, code $CODE"
        local c
        for c in cp lpf; do
            if standin "$c"; then echo ".include $ROOT/benches/standin/${c}_bhv.sp"; fi
        done
        sed "s/FVCO/pwl(v(vctrl), $FTAB)/" "$ROOT/benches/standin/vcodiv_bhv.sp" >"$W/vcodiv_fit.sp"
        echo ".include $W/vcodiv_fit.sp"
        echo ".param NDIV=$NDIV FREF=$FREF"
        echo "Vdd vdd 0 {vdd}"
        echo "Vref refs 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)"
        echo "Rref refs refin 500"
        echo "Xrefbuf refin ref vdd 0 refbuf"
        # the pump is enabled at 0.5 ns, as the sequencer releases it after the presets
        echo "Venb enb 0 {vdd}"
        echo "Ven en 0 pwl(0 0 0.5n 0 0.52n {vdd})"
        echo "Xpfd ref fb en up upb dn dnb wide vdd 0 pfd"
        if standin cp; then
            echo "Xcp up upb dn dnb vctrl vdd 0 cp_bhv code=$CODE"
        else
            pin_sources code "$CODE" 6
            echo "Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp"
        fi
        echo "Xlpf vctrl 0 0 vdd 0 $(cellname lpf)"
        echo "Xbias enb ibias iunit bias_ok vdd 0 bias"
        echo "NMdb ibias ibias 0 0 nmos_lvt l=40n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}"
        echo "Xvd vctrl fb vdd 0 vcodiv_bhv"
        brk_lines 1e-9 "$TREF" 126
        echo ".ic v(vctrl)=$VLOCK v(xlpf.$LPF_RC)=$VLOCK v(xvd.tau)=$tau0"
        echo ".option method=trap"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran 2p 501n 0 50p"
        echo "wrdata $W/settle.dat v(ref) v(fb) v(vctrl)"
        echo ".endc"
        echo ".end"
    } >"$deck"
    run_spice "$deck"
    "$MEAS" phase "$W/settle.dat" "v(ref)" "v(fb)" --level "$HALF" --last 10 --until 500e-9 >"$W/settle.meas" \
        || die "the settling run could not be measured"
    sed -n 's/^lock_err_ps = /lock_err_ps = /p' "$W/settle.meas"
}

# ---------------------------------------------------------------- 3. cycles
# Every block on transistors (spice/pll.sp), the eight phases each loaded by four lane samplers on
# the lanes' own supply (outside the IP), the reference through 500 ohm with 20 ps edges.
# The whole loop has no DC operating point that ngspice can find: the divider's dynamic nodes are
# held only by off devices (docs/notes/div-op-floating.md). So the start is made in two steps: an
# operating point of the loop with the divider's clock pin in its place (clk_load), the ring held
# in one state and the filter at the lock voltage, written as .ic lines (wrnodev); then the
# transient from those node voltages (uic), the divider's nodes from 0 V with rstb low for 3 ns.
# cycles_deck TAG TSTOP TEN REFPWL [op]: writes the deck; TEN is when en_pump rises.
cycles_deck() {
    local tag=$1 tstop=$2 ten=$3 refpwl=$4 mode=${5:-tran} deck=$W/$1.sp k j
    {
        deck_head "loop $tag: all blocks on transistors, N $NDIV, band $BAND, code $CODE" presc45 divider pll
        if [ "$mode" = op ]; then
            # the operating point's loop: the divider's clock pin load in the divider's place
            sed -i 's/^Xdiv dclk .*/Xdivload dclk vdd vss clk_load\nRfbop fb vss 1k\nRpcop pclk vss 1k/' "$W/parent_pll.sp"
        fi
        echo "Vdd vdd 0 {vdd}"
        echo "Vln vln 0 {vdd}"
        echo "Vref refs 0 pwl($refpwl)"
        echo "Rref refs refin 500"
        echo "Venb en_bias 0 {vdd}"
        echo "Venp en_pump 0 pwl(0 0 $ten 0 $(calc "$ten + 20e-12") {vdd})"
        echo "Vrst rstb 0 pwl(0 0 3n 0 3.02n {vdd})"
        pin_sources band "$BAND" 4
        pin_sources code "$CODE" 6
        pin_sources p "$PCNT" 3
        pin_sources s "$SCNT" 2
        echo "Xpll refin en_bias en_pump 0 0 0 band3 band2 band1 band0 code5 code4 code3 code2 code1 code0"
        echo "+ p2 p1 p0 s1 s0 rstb out0 out1 out2 out3 out4 out5 out6 out7 fb pclk wide bias_ok vctrl vdd 0 pll"
        for k in 0 1 2 3 4 5 6 7; do
            for j in 0 1 2 3; do echo "Xs$k$j out$k vln 0 sampler_load"; done
        done
        echo ".option method=trap"
        if [ "$mode" = op ]; then
            # the ring held in one state of its cycle (CML levels), the filter at the lock voltage
            local hi lo
            hi=$VDD
            lo=$(calc "$VDD - 0.37")
            echo ".ic v(vctrl)=$VLOCK v(xpll.xlpf.$LPF_RC)=$VLOCK"
            echo ".ic v(xpll.ph0)=$hi v(xpll.ph1)=$hi v(xpll.ph2)=$lo v(xpll.ph3)=$lo"
            echo ".ic v(xpll.ph4)=$lo v(xpll.ph5)=$lo v(xpll.ph6)=$hi v(xpll.ph7)=$hi"
            # (a DC analysis ignores .ic: the node voltages are those of the transient's initial
            # solution, which holds the .ic nodes, taken one step later)
            echo ".control"
            echo "tran 0.1p 0.2p"
            echo "wrnodev $W/cycles_op.ic"
            echo ".endc"
        else
            echo ".include $W/cycles_op.ic"
            echo ".control"
            echo "set wr_singlescale"
            echo "set wr_vecnames"
            echo "tran 1p $tstop 0 2p uic"
            echo "wrdata $W/$tag.dat v(refin) v(xpll.ref) v(fb) v(out0) v(vctrl) v(xpll.xlpf.$LPF_RC) i(vdd)"
            echo ".endc"
        fi
        echo ".end"
    } >"$deck"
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

cycles_run() {
    # Run A: free-running ring and divider (pump disabled, reference away), to find the divider's
    # phase; run B: the same start, the reference aligned to it, pump enabled, then the shifts.
    local ta=9e-9 pwl_a fb_a tstart k t shift
    pwl_a=$(ref_pwl 2.5e-9 6.5e-9)
    cycles_deck cycles_op 0 1 "$pwl_a" op
    run_spice "$W/cycles_op.sp"
    [ -s "$W/cycles_op.ic" ] || die "the operating point of the cycles run wrote no node voltages"
    cycles_deck cyclesA "$ta" 1 "$pwl_a"
    run_spice "$W/cyclesA.sp"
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
    # Reference edges at the pfd's input: k = 0 aligned with run A's last fb edge; 1..5 15 ps late,
    # 6..10 15 ps early, 11..14 aligned (the locked cycles of the spur).
    local edges=()
    for k in $(seq 0 14); do
        shift=0
        [ "$k" -ge 1 ] && [ "$k" -le 5 ] && shift=15e-12
        [ "$k" -ge 6 ] && [ "$k" -le 10 ] && shift=-15e-12
        edges+=("$(calc "$fb_a + $k * $tref_b - $drb * 1e-12 + $shift")")
    done
    if [ -n "${LOOP_FULL:-}" ]; then
        full_run "$fb_a" "$drb" "$tref_b"
        return
    fi
    tstart=$(calc "$fb_a - 1e-9")
    local tb
    tb=$(calc "$fb_a + 14.5 * $tref_b")
    cycles_deck cyclesB "$tb" "$tstart" "$(ref_pwl "${edges[@]}")"
    run_spice "$W/cyclesB.sp"
    echo "cycles: ring $fa GHz (reference period $tref_b s), first aligned edge $fb_a, refbuf delay ${drb} ps, end $tb" >>"$W/loop.txt"
    local w1 w2 w3
    w1=$(calc "$fb_a - $tref_b / 2")
    w2=$(calc "$fb_a + 5.5 * $tref_b")
    w3=$(calc "$fb_a + 10.5 * $tref_b")
    "$MEAS" count "$W/cyclesB.dat" "v(out0)" "v(fb)" --level "$HALF" --n "$NDIV" --from "$w1" --to "$w3" --min 10 --until "$tb" \
        | sed -n 's/^count_err = /count_err = /p'
    "$MEAS" sign "$W/cyclesB.dat" "v(vctrl)" "v(xpll.xlpf.$LPF_RC)" --c2 "$(calc "0.35e-12 * $SIGNOFF_CS")" --c1 "$(calc "7e-12 * $SIGNOFF_CS")" \
        --late-from "$w1" --late-to "$w2" --early-from "$w2" --early-to "$w3" --until "$tb" | sed -n 's/^sign_ok = /sign_ok = /p'
    "$MEAS" spur "$W/cyclesB.dat" "v(vctrl)" --fref "$(calc "1 / $tref_b")" --kvco "$KVCO" --from "$w3" --to "$tb" \
        | sed -n 's/^spur_dbc = /spur_dbc = /p'
    "$MEAS" mean "$W/cyclesB.dat" "i(vdd)" --scale "$(calc "-1e3 * $VDD")" --name power_mw --from "$w1" --to "$tb" \
        | sed -n 's/^power_mw = /power_mw = /p'
}

# The all-transistor settling run (make loop-full, LOOP_FULL=1; hours a corner, never in CI): the
# cycles deck from run A's start, the reference (period as run B's) 200 ps ahead of the divider's edges (the phase
# step), the pump enabled 1 ns before the first of them, 0.5 us; lock_err_ps as the settling run's.
full_run() {
    local fb_a=$1 drb=$2 edges=() k tb
    for k in $(seq 0 125); do edges+=("$(calc "$fb_a + $k * $3 - $drb * 1e-12 - 200e-12")"); done
    tb=$(calc "$fb_a + 125.5 * $3")
    cycles_deck full "$tb" "$(calc "$fb_a - 1e-9")" "$(ref_pwl "${edges[@]}")"
    run_spice "$W/full.sp"
    "$MEAS" phase "$W/full.dat" "v(xpll.ref)" "v(fb)" --level "$HALF" --last 10 --until "$tb" \
        | sed -n 's/^lock_err_ps = /lock_err_ps = /p'
}

# ---------------------------------------------------------------- main
main() {
    : >"$W/loop.txt"
    fit_ring
    echo "band = $BAND"
    echo "trim_code = $CODE"
    echo "trim_clipped = $CLIPPED"
    [ -n "${LOOP_FULL:-}" ] || settle_run
    cycles_run
}

[ -n "${LOOP_SOURCE_ONLY:-}" ] || main "$@"
