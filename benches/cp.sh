#!/usr/bin/env bash
# Bench cp: the charge pump with its bias (definitions: cp.track_err_mv; design review DR-10).
#
# Run "track": bias feeds the pump's iunit pin; vctrl is a loop-filter-like node (C2 0.35 pF shunt,
# R 12 k in series with C1 7 pF) held at VL, VM or VH by a 20 kohm source impedance from a level
# source; the pump is driven by bench pulses through inverters (each of up, upb, dn, dnb has its own
# inverter, complementary drives, so the pairs cross together). Every 4 ns cycle both steer for
# 100 ps and one of them 50 ps longer (up first, then dn first, alternating), as a PFD's pulses
# near lock: all four steering states occur. The code steps 20..63 inside one transient, three
# cycles a code; the first cycle after each step is left for the DAC gate lines to settle.
#   track_err_mv       greatest abs(v(dump) - v(vctrl)) over the last two cycles of every code,
#                      at VL, VM and VH (schematic)
# Run "dc": vctrl forced by a source at VM, code 40, up alone then dn alone steering (op):
#   icp_ua_code40      (Iup + Idn) / 2 into vctrl (schematic)
#   updn_mismatch_pct  abs(Iup - Idn) / icp x 100 at VM (schematic)
#   updn_mismatch_window_pct  the same, greatest of VL, VM, VH (schematic)
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR

# Development aid: CP_CODE_FIRST / CP_CODE_LAST narrow the code sweep (signoff never sets them).
CODE_FIRST=${CP_CODE_FIRST:-20}
CODE_LAST=${CP_CODE_LAST:-63}
TCYC=4e-9
NCYC=3          # cycles a code
T0=20e-9        # settling before the first code
calc() { awk "BEGIN { printf \"%.10g\", $* }"; } # parameter arithmetic of the bench (not figures)
NCODE=$((CODE_LAST - CODE_FIRST + 1))
TEND=$(calc "$T0 + $NCODE * $NCYC * $TCYC")

# Drives: PWL text for the code bits and the steering pulses (levels as the words 0 / vdd).
# (The levels are written as words here, not edited into the text afterwards: a time such as
# 1.64e-07 must not be taken for a level.)
pwl_bit() { # pwl_bit BIT: the code bit over the run, stepping at T0 + i*NCYC*TCYC
    local b=$1 i c t lv prev="" out="" word=(0 "{vdd}")
    for ((i = 0; i < NCODE; i++)); do
        c=$((CODE_FIRST + i))
        lv=$(((c >> b) & 1))
        if [ $i = 0 ]; then
            out="0 ${word[lv]}"
        elif [ "$lv" != "$prev" ]; then
            t=$(calc "$T0 + $i * $NCYC * $TCYC")
            out="$out $(calc "$t - 10e-12") ${word[prev]} $t ${word[lv]}"
        fi
        prev=$lv
    done
    echo "$out"
}
pwl_pulse() { # pwl_pulse FIRST_LONG INVERT: pulses each cycle; FIRST_LONG 1 = 150 ps on even cycles
    local first=$1 inv=$2 k n t0 a b lo hi out
    n=$(calc "int($TEND / $TCYC)")
    if [ "$inv" = 1 ]; then lo="{vdd}"; hi=0; else lo=0; hi="{vdd}"; fi
    out="0 $lo"
    for ((k = 0; k < n; k++)); do
        t0=$(calc "$k * $TCYC + 1e-9")
        if [ $((k % 2)) = "$first" ]; then a=$t0; else a=$(calc "$t0 + 50e-12"); fi
        b=$(calc "$t0 + 150e-12")
        out="$out $a $lo $(calc "$a + 20e-12") $hi $b $hi $(calc "$b + 20e-12") $lo"
    done
    echo "$out"
}

# Time steps: the ASAP7 models stall ngspice's step control at the steering edges when the step is
# over about 3 ps (ff 0 C: 20, 10 and 4 ps failed, 2 ps ran; docs/notes/cp-step-stall.md), and 2 ps
# everywhere makes the run slow. Between the edges nothing moves fast, so the largest step is 20 ps,
# and a bench source Vbrk (into its own resistor, tied to nothing else) puts breakpoints every 2 ps
# in a window from 20 ps before to 300 ps after each cycle's first steering edge (the pulses end
# 170 ps after it) and around each code step.
brk_lines() {
    awk -v tcyc="$TCYC" -v tend="$TEND" -v t0="$T0" -v ncode="$NCODE" -v ncyc="$NCYC" 'BEGIN {
        printf "Vbrk brk 0 pwl(0 0\n"; k = 0
        for (c = 0; c * tcyc + 1e-9 < tend; c++) {
            e = c * tcyc + 1e-9
            # a code step 1 ns before this cycle: open the window 1.04 ns early
            a = e - 20e-12
            for (i = 1; i < ncode; i++) if (abs(t0 + i * ncyc * tcyc - e + 1e-9) < 1e-12) a = e - 1.04e-9
            for (t = a; t < e + 300e-12 && t < tend; t += 2e-12) {
                # between the code step window (ends 0.7 ns before e) and the steering window: none
                if (t > e - 0.7e-9 && t < e - 20e-12) continue
                printf "+ %.6e %g\n", t, (k++ % 2) * 1e-3
            }
        }
        printf "+ )\nRbrk brk 0 1k\n" }
        function abs(x) { return x < 0 ? -x : x }'
}

common_netlist() {
    cat <<EOF
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xb en ibias iunit bias_ok vdd 0 bias
Nvd ibias ibias 0 0 nmos_lvt l=40n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
EOF
}
inverters() { # the bench's drivers: one inverter each (as the pfd's output stage), from sources *s
    local n
    for n in up upb dn dnb; do
        echo "N${n}p $n ${n}s vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}"
        echo "N${n}n $n ${n}s 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}"
    done
}

# ---------------- run "track" ----------------
deck=$W/cp_track.sp
{
    deck_head "cp tracking: vctrl held at VL, VM, VH, codes $CODE_FIRST..$CODE_LAST stepped, pump steering"
    common_netlist
    inverters
    # up = inv(ups): ups is low while up steers; the complementary source drives upb's inverter
    echo "Vups ups 0 pwl($(pwl_pulse 0 1))"
    echo "Vupbs upbs 0 pwl($(pwl_pulse 0 0))"
    echo "Vdns dns 0 pwl($(pwl_pulse 1 1))"
    echo "Vdnbs dnbs 0 pwl($(pwl_pulse 1 0))"
    for b in 5 4 3 2 1 0; do echo "Vc$b code$b 0 pwl($(pwl_bit $b))"; done
    brk_lines
    cat <<EOF
.param lev=0.5
Vlev lev 0 {lev*vdd}
Rhold lev vctrl 20k
C2 vctrl 0 0.35p
R1 vctrl rc 12k
C1 rc 0 7p
.option method=trap
.control
let worst = 0
foreach lv 0.30 0.50 0.70
  alterparam lev=\$lv
  reset
  tran 2p $TEND 0 20p
  let tend = time[length(time) - 1]
  if tend lt $TEND - 1e-12
    echo "bench error: the transient at level \$lv stopped early"
    quit 1
  end
  let err = abs(v(xcp.dump) - v(vctrl))
EOF
    for ((i = 0; i < NCODE; i++)); do
        ta=$(calc "$T0 + ($i * $NCYC + 1) * $TCYC")
        tb=$(calc "$T0 + ($i + 1) * $NCYC * $TCYC")
        echo "  meas tran e$i max err from=$ta to=$tb"
        echo "  if e$i gt worst"
        echo "    let worst = e$i"
        echo "  end"
    done
    cat <<EOF
  let wmv = worst * 1e3
  echo "level \$lv worst so far \$&wmv"
end
let track = worst * 1e3
echo "figure track_err_mv = \$&track"
.endc
.end
EOF
} >"$deck"
run_spice "$deck"
tlog=${deck%.sp}.log

# ---------------- run "dc" ----------------
deck=$W/cp_dc.sp
{
    deck_head "cp currents: vctrl forced at VL, VM, VH, code 40, up alone then dn alone"
    common_netlist
    inverters
    cat <<EOF
.param su=1 sd=1 lev=0.5
Vups ups 0 {su*vdd}
Vupbs upbs 0 {(1-su)*vdd}
Vdns dns 0 {sd*vdd}
Vdnbs dnbs 0 {(1-sd)*vdd}
Vc5 code5 0 {vdd}
Vc4 code4 0 0
Vc3 code3 0 {vdd}
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Vct vctrl 0 {lev*vdd}
.control
let mm = 0
let m = 0
let iup = 0
let idn = 0
let icp = 0
foreach lv 0.30 0.70 0.50
  alterparam lev=\$lv
  alterparam su=0
  alterparam sd=1
  reset
  op
  let iup = i(vct)
  alterparam su=1
  alterparam sd=0
  reset
  op
  let idn = -i(vct)
  let icp = (iup + idn) / 2
  let m = abs(iup - idn) / icp * 100
  if m gt mm
    let mm = m
  end
  echo "level \$lv iup \$&iup idn \$&idn"
end
let icpua = icp * 1e6
echo "figure icp_ua_code40 = \$&icpua"
echo "figure updn_mismatch_pct = \$&m"
echo "figure updn_mismatch_window_pct = \$&mm"
.endc
.end
EOF
} >"$deck"
run_spice "$deck"
dlog=${deck%.sp}.log

print_figures "$tlog" 1
print_figures "$dlog" 3
