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
# Development aid: LOOP_STANDIN="pfd cp lpf refbuf bias" replaces those blocks in the settling run by
# the behavioural stand-ins of benches/standin/ (how the loop was first closed). signoff never sets it.

source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
VDD=$SIGNOFF_VDD
STANDIN=${LOOP_STANDIN:-}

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
# dcount = count(VH) - count(VL) of pclk over 128 reference cycles with S = 0). K0 sets fc = 8.2 MHz at
# the typical corner; it is a constant of the logic, the same at every corner.
K0=${LOOP_K0:-300}

bits() { # bits VALUE WIDTH: the binary digits, most significant first, as 0/1 words
    local v=$1 w=$2 i out=""
    for ((i = w - 1; i >= 0; i--)); do out="$out $(((v >> i) & 1))"; done
    echo $out
}
level() { if [ "$1" = 1 ]; then echo "{vdd}"; else echo 0; fi; }

# ---------------------------------------------------------------- 1. fit
# The ring as the loop loads it (benches/ringcore.sp): bias, vco, 8 phbuf with 4 sampler loads
# each, 4 divider taps with clk_load. Frequency at the CMOS output of phase buffer 0.
# ring_deck TAG BAND VPWL TSTOP: vctrl is driven through 1 kohm from the bench's PWL source.
ring_deck() {
    local tag=$1 band=$2 vpwl=$3 tstop=$4 b
    b=($(bits "$band" 4))
    {
        deck_head "loop fit: ring at band $band"
        echo ".include $ROOT/benches/ringcore.sp"
        echo "Vdd vdd 0 {vdd}"
        echo "Vc vcs 0 pwl($vpwl)"
        echo "Rc vcs vctrl 1k"
        echo "Vb3 band3 0 $(level ${b[0]})"
        echo "Vb2 band2 0 $(level ${b[1]})"
        echo "Vb1 band1 0 $(level ${b[2]})"
        echo "Vb0 band0 0 $(level ${b[3]})"
        echo "Xring vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ringcore"
        echo ".ic v(ph0)=0 v(ph4)={vdd}"
        echo ".option method=trap"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran 4p $tstop 0 4p"
        echo "wrdata $W/$tag.dat v(xring.out0)"
        echo ".endc"
        echo ".end"
    } >"$W/$tag.sp"
    run_spice "$W/$tag.sp"
}

ring_freq() { # ring_freq TAG FROM TO -> f in GHz over the window
    "$MEAS" freq "$W/$1.dat" "v(xring.out0)" --level "$HALF" --from "$2" --to "$3" --min-cycles 2 --until "$3" \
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
    [ "$CODE" -lt 20 ] && CODE=20
    [ "$CODE" -gt 63 ] && CODE=63
    echo "fit: band $BAND vlock $VLOCK kvco $KVCO code $CODE table $FTAB" >>"$W/loop.txt"
}

# ---------------------------------------------------------------- 2. settle
# The cell names of the settling run: transistors, or the bench's stand-ins (development aid).
cellname() { if standin "$1"; then echo "${1}_bhv"; else echo "$1"; fi; }

settle_run() {
    local deck=$W/settle.sp tau0 cb
    # fb starts 200 ps after the reference edge (the phase step): the ideal fref clock of the
    # behavioural divider has its rising edges at k Tref - tau, the reference at 1 ns + k Tref.
    tau0=$(calc "-(1.01e-9 + 200e-12) * 1e9")
    cb=($(bits "$CODE" 6))
    {
        deck_head "loop settle: N $NDIV, band $BAND, code $CODE"
        local c
        for c in pfd cp lpf refbuf bias; do
            standin "$c" && echo ".include $ROOT/benches/standin/${c}_bhv.sp"
        done
        sed "s/FVCO/pwl(v(vctrl), $FTAB)/" "$ROOT/benches/standin/vcodiv_bhv.sp" >"$W/vcodiv_fit.sp"
        echo ".include $W/vcodiv_fit.sp"
        echo ".param NDIV=$NDIV FREF=$FREF"
        echo "Vdd vdd 0 {vdd}"
        echo "Vref refs 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)"
        echo "Rref refs refin 500"
        echo "Xrefbuf refin ref vdd 0 $(cellname refbuf)"
        # the pump is enabled at 0.5 ns, as the sequencer releases it after the presets
        echo "Venb enb 0 {vdd}"
        echo "Ven en 0 pwl(0 0 0.5n 0 0.52n {vdd})"
        echo "Xpfd ref fb en up upb dn dnb wide vdd 0 $(cellname pfd)"
        if standin cp; then
            echo "Xcp up upb dn dnb vctrl vdd 0 cp_bhv code=$CODE"
        else
            echo "Vc5 code5 0 $(level ${cb[0]})"
            echo "Vc4 code4 0 $(level ${cb[1]})"
            echo "Vc3 code3 0 $(level ${cb[2]})"
            echo "Vc2 code2 0 $(level ${cb[3]})"
            echo "Vc1 code1 0 $(level ${cb[4]})"
            echo "Vc0 code0 0 $(level ${cb[5]})"
            echo "Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp"
        fi
        echo "Xlpf vctrl 0 0 vdd 0 $(cellname lpf)"
        echo "Xbias enb ibias iunit bias_ok vdd 0 $(cellname bias)"
        echo "$IBIAS_LOAD"
        echo "Xvd vctrl fb vdd 0 vcodiv_bhv"
        echo ".ic v(vctrl)=$VLOCK v(xlpf.$LPF_RC)=$VLOCK v(xvd.tau)=$tau0"
        echo ".option method=trap"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran 5p 501n"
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
# cycles_deck TAG TSTOP TEN REFPWL: writes the deck; TEN is when en_pump rises.
cycles_deck() {
    local tag=$1 tstop=$2 ten=$3 refpwl=$4 deck=$W/$1.sp k j
    local cb pb sb bb
    cb=($(bits "$CODE" 6))
    bb=($(bits "$BAND" 4))
    pb=($(bits "$PCNT" 3))
    sb=($(bits "$SCNT" 2))
    {
        deck_head "loop $tag: all blocks on transistors, N $NDIV, band $BAND, code $CODE" presc45 divider pll
        echo "Vdd vdd 0 {vdd}"
        echo "Vln vln 0 {vdd}"
        echo "Vref refs 0 pwl($refpwl)"
        echo "Rref refs refin 500"
        echo "Venb en_bias 0 {vdd}"
        echo "Venp en_pump 0 pwl(0 0 $ten 0 $(calc "$ten + 20e-12") {vdd})"
        echo "Vrst rstb 0 pwl(0 0 1n 0 1.02n {vdd})"
        echo "Vb3 band3 0 $(level ${bb[0]})"
        echo "Vb2 band2 0 $(level ${bb[1]})"
        echo "Vb1 band1 0 $(level ${bb[2]})"
        echo "Vb0 band0 0 $(level ${bb[3]})"
        for k in 0 1 2 3 4 5; do echo "Vc$((5 - k)) code$((5 - k)) 0 $(level ${cb[$k]})"; done
        echo "Vp2 p2 0 $(level ${pb[0]})"
        echo "Vp1 p1 0 $(level ${pb[1]})"
        echo "Vp0 p0 0 $(level ${pb[2]})"
        echo "Vs1 s1 0 $(level ${sb[0]})"
        echo "Vs0 s0 0 $(level ${sb[1]})"
        echo "Xpll refin en_bias en_pump 0 0 band3 band2 band1 band0 code5 code4 code3 code2 code1 code0"
        echo "+ p2 p1 p0 s1 s0 rstb out0 out1 out2 out3 out4 out5 out6 out7 fb pclk wide bias_ok vctrl vdd 0 pll"
        for k in 0 1 2 3 4 5 6 7; do
            for j in 0 1 2 3; do echo "Xs$k$j out$k vln 0 sampler_load"; done
        done
        echo ".ic v(vctrl)=$VLOCK v(xpll.xlpf.$LPF_RC)=$VLOCK v(xpll.ph0)=0 v(xpll.ph4)={vdd}"
        echo ".option method=trap"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran 1p $tstop 0 2p"
        echo "wrdata $W/$tag.dat v(refin) v(xpll.ref) v(fb) v(out0) v(vctrl) v(xpll.xlpf.$LPF_RC) i(vdd)"
        echo ".endc"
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
    local ta=12e-9 pwl_a fb_a tstart k t shift
    pwl_a=$(ref_pwl 2.5e-9 6.5e-9 10.5e-9)
    cycles_deck cyclesA "$ta" 1 "$pwl_a"
    run_spice "$W/cyclesA.sp"
    fb_a=$("$MEAS" edges "$W/cyclesA.dat" "v(fb)" --level "$HALF" --from 4e-9 --min 1 --until "$ta" | tail -n 1 | sed 's/^edge = //')
    [ -n "$fb_a" ] || die "run A gave no fb edge"
    local drb
    drb=$("$MEAS" phase "$W/cyclesA.dat" "v(refin)" "v(xpll.ref)" --level "$HALF" --last 2 | sed -n 's/^mean_err_ps = //p')
    [ -n "$drb" ] || die "run A gave no refbuf delay"
    # Reference edges at the pfd's input: k = 0 aligned with run A's last fb edge; 1..5 15 ps late,
    # 6..10 15 ps early, 11..14 aligned (the locked cycles of the spur).
    local edges=()
    for k in $(seq 0 14); do
        shift=0
        [ "$k" -ge 1 ] && [ "$k" -le 5 ] && shift=15e-12
        [ "$k" -ge 6 ] && [ "$k" -le 10 ] && shift=-15e-12
        edges+=("$(calc "$fb_a + $k * $TREF - $drb * 1e-12 + $shift")")
    done
    tstart=$(calc "$fb_a - 1e-9")
    local tb
    tb=$(calc "$fb_a + 14.5 * $TREF")
    cycles_deck cyclesB "$tb" "$tstart" "$(ref_pwl "${edges[@]}")"
    run_spice "$W/cyclesB.sp"
    echo "cycles: fb_a $fb_a refbuf delay ${drb} ps, end $tb" >>"$W/loop.txt"
    local w1 w2 w3
    w1=$(calc "$fb_a - $TREF / 2")
    w2=$(calc "$fb_a + 5.5 * $TREF")
    w3=$(calc "$fb_a + 10.5 * $TREF")
    "$MEAS" count "$W/cyclesB.dat" "v(out0)" "v(fb)" --level "$HALF" --n "$NDIV" --from "$w1" --to "$w3" --min 10 --until "$tb" \
        | sed -n 's/^count_err = /count_err = /p'
    "$MEAS" sign "$W/cyclesB.dat" "v(vctrl)" "v(xpll.xlpf.$LPF_RC)" --c2 "$(calc "0.35e-12 * $SIGNOFF_CS")" --c1 "$(calc "7e-12 * $SIGNOFF_CS")" \
        --late-from "$w1" --late-to "$w2" --early-from "$w2" --early-to "$w3" --until "$tb" | sed -n 's/^sign_ok = /sign_ok = /p'
    "$MEAS" spur "$W/cyclesB.dat" "v(vctrl)" --fref "$FREF" --kvco "$KVCO" --from "$w3" --to "$tb" \
        | sed -n 's/^spur_dbc = /spur_dbc = /p'
    "$MEAS" mean "$W/cyclesB.dat" "i(vdd)" --scale "$(calc "-1e3 * $VDD")" --name power_mw --from "$w1" --to "$tb" \
        | sed -n 's/^power_mw = /power_mw = /p'
}

# ---------------------------------------------------------------- main
main() {
    : >"$W/loop.txt"
    fit_ring
    settle_run
    cycles_run
}

[ -n "${LOOP_SOURCE_ONLY:-}" ] || main "$@"
