#!/bin/bash
# Bench ring: the vco loaded as in the loop, its band map and its gain (definitions: ring.*), and its
# tail-gate filter (design review R-6, R-16).
#
# The ring (spice/vco.sp) loaded as benches/ring_dut.sp has it: 8 phase buffers (phbuf k: inp =
# ph k, inn = ph k+4), each loaded by 4 sampler_load, and the divider-tap buffers, each loaded by
# one clk_load; bias sources the ring's bias current (its iunit output into a diode as the pump's).
# vctrl and the band pins are driven through 500 ohm with 20 ps edges.
# One transient walks all 16 bands, band by band in serpentine order, through four vctrl points
# each: VL, VM - dv, VM + dv, VH (dv = 0.05 VDD). Each point settles for TSET, then the period is
# measured as twice the spacing of two consecutive crossings of ph0 with ph4 (the differential
# zero crossings). f(VM) is the mean of f(VM - dv) and f(VM + dv) (the band map is smooth there:
# the two differ by about 10 %, so the mean is off f(VM) by about 0.1 %); kvco_bK is their
# difference over 2 dv, the local slope at VM.
# Prints: fmin_ghz, fmax_ghz, overlap_min_pct, kvco_bK_ghz_per_v (K = 0..15), ring_power_mw (the
# vco alone, at the band whose f(VM) is nearest 4.75 GHz, mean over its two VM points),
# phbuf_power_uw (one lane buffer with its four loads' clock charge, same points), the band,
# f(VM) and kvco of that band (band475, f475_ghz, kvco475_ghz_per_v); tune_min_pct (least over
# bands of (f(VH) - f(VL)) / (2 f(VM)) x 100, R-3), step_max_pct (greatest over bands k = 0..14 of
# (f(VM, k+1) / f(VM, k) - 1) x 100, R-14), fvm_b8_ghz (f(VM) of band 8: the drift at a fixed band
# is the half-spread of this figure between the 0 C and 105 C runs of a corner, R-1), tail_min_v
# (least over the 64 points of stage 0's tail node, averaged over the measured period, R-3).
# Then the tail-gate filter, on the vco with bias alone, bfast low, vctrl at VM, not oscillating
# (the ring's balanced operating point; small-signal, so an estimate of the oscillating ring's):
#   ctf_pf            the capacitance of the tails' gate line ibf to vss at its operating voltage:
#                     Im(Y)/(2 pi f) at 1 MHz of the line's admittance Y (R-16: at least 2 pF):
#                     the filter capacitor Ctf (x cs) with the tails' gates and Mbyp's junction, the
#                     whole capacitance that Rtf's noise current meets above the pole
#   filt_pole_khz     the line's pole with bfast low, Re(Y) / (2 pi C) (R-16: 0.1 MHz)
#   tailfilt_drop_mv  v(ibias) - v(ibf): the drop across Rtf of the current that the line leaks
#                     (gate and junction leakage of the tails' gates and of Mbyp)
#   ibf_settle_ns     bfast high: 4.6 C / Re(Y), the time a step on the line takes to settle to 1 %
#                     through the bypass (small-signal; the line must settle within the bias wait,
#                     bias_ok and at least 0.2 us, bfast high; the band does not move the line)
# ngspice's output goes to ring.log and ring_filt.log; figures are computed in the decks (ngspice
# control language) and copied out, so the bench prints only what the simulation measured.

source "$(dirname "$0")/lib.sh"

for v in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER; do
    [ -n "${!v:-}" ] || die "$v is not set: run this bench through signoff"
done
[ -f "$SIGNOFF_HEADER" ] || die "no header file $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || die "no netlist file $SIGNOFF_NETLIST"
cd "$SIGNOFF_DIR"

# schedule (ps): a start of TSTART, then NPT points; a point of band b settles for TSET (about five
# time constants, by hand, of the replica's vbp line, the slowest node a vctrl or band step moves),
# then measures for TM = 480 ps / (1 + 0.035 b) x (1, 0.87, 0.80, 0.74) at (VL, VM - dv, VM + dv, VH),
# one period of the slowest ring that band can be at that vctrl at any corner with a margin (band 0
# down to 2.2 GHz at VL, band 15 down to 3.4 GHz; the slowest map, ss at 105 C, is about 2.4 and
# 3.6 GHz at VL, and f(VH) / f(VL) is at least 1.3). A crossing outside its window is an error.
# The time step is at most 3 ps: 50 steps a period at 6.7 GHz (the fastest point, ff band 15 at
# VH); 2 ps moved f by under 0.1 %. KLU as the solver (the same figures, about 10 % less CPU).
TSTART=500
TSET=150
NB=16
NP=4
NPT=$((NB * NP))
declare -a T0S TMS
t=$TSTART
WV=(100 87 80 74)
for ((i = 0; i < NPT; i++)); do
    b=$((i / NP))
    j=$((i % NP))
    if ((b % 2)); then idx=$((NP - 1 - j)); else idx=$j; fi
    T0S[$i]=$t
    TMS[$i]=$((480 * 10 * WV[idx] / (1000 + 35 * b)))
    t=$((t + TSET + TMS[i]))
done
TSTOP=$t

deck=ring.sp
{
    deck_head "ring: vco with its phase buffers, sampler and divider-tap loads, and bias"
    echo ".include $ROOT/benches/ring_dut.sp"
    cat <<'EOF'
.param vl={0.30*vdd} vh={0.70*vdd} vm={0.50*vdd} dv={0.05*vdd}
* supplies: the ring, the eight lane buffers, and the rest (taps, loads, bias)
Vring vddr 0 {vdd}
Vbuf vddb 0 {vdd}
Vdd vdd 0 {vdd}
* the ring with its buffers, their loads and bias (benches/ring_dut.sp)
* vctrl and the band pins: 500 ohm sources with 20 fF of wiring at each pin (20 ps edges; the
* 10 ps pole keeps the integrator off the PWL corners: a bare gate pin stalled ff at 0 C)
Rvc vcs vctrl 500
Cvc vctrl 0 {20f*cs}
Rb3 b3s band3 500
Rb2 b2s band2 500
Rb1 b1s band1 500
Rb0 b0s band0 500
Cb3 band3 0 {20f*cs}
Cb2 band2 0 {20f*cs}
Cb1 band1 0 {20f*cs}
Cb0 band0 0 {20f*cs}
Xdut vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr vddb vdd 0 ring_dut
* start: the two sides of stage 0 apart (the ring also starts alone, from noise; this saves time)
.ic v(ph0)={vdd} v(ph4)={0.6*vdd}
.option method=trap klu
EOF
    # vctrl and band schedules (serpentine: odd bands walk VH..VL)
    vlist=("vl" "vm-dv" "vm+dv" "vh")
    pv="Vvc vcs 0 pwl(0 {vl}"
    declare -a pb=("" "" "" "")
    for b in 3 2 1 0; do pb[$b]="Vb$b b${b}s 0 pwl(0 0"; done
    prev_v="vl"
    prev_code=0
    for ((i = 0; i < NPT; i++)); do
        band=$((i / NP))
        j=$((i % NP))
        if ((band % 2)); then idx=$((NP - 1 - j)); else idx=$j; fi
        t0=${T0S[$i]}
        if ((i > 0)); then
            v=${vlist[$idx]}
            if [ "$v" != "$prev_v" ]; then
                pv="$pv $((t0 - 20))p {$prev_v} ${t0}p {$v}"
                prev_v=$v
            fi
            if ((band != prev_code)); then
                for b in 3 2 1 0; do
                    ob=$(((prev_code >> b) & 1))
                    nb=$(((band >> b) & 1))
                    if ((ob != nb)); then
                        pb[$b]="${pb[$b]} $((t0 - 20))p {$ob*vdd} ${t0}p {$nb*vdd}"
                    fi
                done
                prev_code=$band
            fi
        fi
    done
    echo "$pv)"
    for b in 3 2 1 0; do echo "${pb[$b]})"; done
    echo ".control"
    echo "tran 3p ${TSTOP}p 0 3p"
    echo "let tend = time[length(time)-1]"
    echo "if tend < ${TSTOP}e-12*0.999999"
    echo "  echo \"error: the transient stopped short\""
    echo "end"
    echo "let fl = vector($NB)*0"
    echo "let fa = vector($NB)*0"
    echo "let fb = vector($NB)*0"
    echo "let fh = vector($NB)*0"
    echo "let pr = vector($NB)*0"
    echo "let pq = vector($NB)*0"
    echo "let tailmin = 1"
    for ((i = 0; i < NPT; i++)); do
        band=$((i / NP))
        j=$((i % NP))
        if ((band % 2)); then idx=$((NP - 1 - j)); else idx=$j; fi
        t0=${T0S[$i]}
        tm=$((t0 + TSET))
        te=$((tm + TMS[i] - 20))
        echo "meas tran c1 when v(ph0)=v(ph4) cross=1 td=${tm}p"
        echo "meas tran c2 when v(ph0)=v(ph4) cross=2 td=${tm}p"
        echo "if c2 > ${te}e-12"
        echo "  echo \"error: point $i left its window\""
        echo "end"
        case $idx in
            0) vec=fl ;;
            1) vec=fa ;;
            2) vec=fb ;;
            3) vec=fh ;;
        esac
        echo "let ${vec}[$band] = 0.5/(c2-c1)"
        echo "meas tran vt avg v(xdut.xvco.t0) from=c1 to=c2"
        echo "if vt < tailmin"
        echo "  let tailmin = vt"
        echo "end"
        if ((idx == 1 || idx == 2)); then
            echo "meas tran ir avg i(vring) from=${tm}p to=${te}p"
            echo "meas tran iq avg i(vbuf) from=${tm}p to=${te}p"
            echo "let pr[$band] = pr[$band] - 0.5*ir*$SIGNOFF_VDD"
            echo "let pq[$band] = pq[$band] - 0.5*iq*$SIGNOFF_VDD/8"
        fi
    done
    cat <<EOF
let dvv = 0.1*$SIGNOFF_VDD
let fm = 0.5*(fa+fb)
let kv = (fb-fa)/dvv
let fmin = vecmin(fl)
let fmax = vecmax(fh)
* overlap: each band with the band next above it in f(VM)
let ovmin = 1e9
let i = 0
while i < $NB
  let jn = -1
  let fn = 1e30
  let j = 0
  while j < $NB
    if fm[j] > fm[i]
      if fm[j] < fn
        let fn = fm[j]
        let jn = j
      end
    end
    let j = j + 1
  end
  if jn >= 0
    let lo = fl[i]
    if fl[jn] > lo
      let lo = fl[jn]
    end
    let hi = fh[i]
    if fh[jn] < hi
      let hi = fh[jn]
    end
    let sp = fh[i] - fl[i]
    if fh[jn] - fl[jn] < sp
      let sp = fh[jn] - fl[jn]
    end
    let ov = 100*(hi - lo)/sp
    if ov < ovmin
      let ovmin = ov
    end
  end
  let i = i + 1
end
* the band nearest 4.75 GHz at VM
let bn = 0
let dn = 1e30
let i = 0
while i < $NB
  let d = abs(fm[i] - 4.75e9)
  if d < dn
    let dn = d
    let bn = i
  end
  let i = i + 1
end
let fminm = fmin/1e9
let fmaxm = fmax/1e9
echo "FIG fmin_ghz = \$&fminm"
echo "FIG fmax_ghz = \$&fmaxm"
echo "FIG overlap_min_pct = \$&ovmin"
* tuning and band step (R-3, R-14)
let tunes = 100*(fh-fl)/(2*fm)
let tunemin = vecmin(tunes)
let stepmax = -1e9
let i = 0
while i < $NB - 1
  let st = 100*(fm[i+1]/fm[i] - 1)
  if st > stepmax
    let stepmax = st
  end
  let i = i + 1
end
let fvm8 = fm[8]/1e9
echo "FIG tune_min_pct = \$&tunemin"
echo "FIG step_max_pct = \$&stepmax"
echo "FIG fvm_b8_ghz = \$&fvm8"
echo "FIG tail_min_v = \$&tailmin"
EOF
    for ((b = 0; b < NB; b++)); do
        echo "let kv$b = kv[$b]/1e9"
        echo "echo \"FIG kvco_b${b}_ghz_per_v = \$&kv$b\""
    done
    cat <<EOF
let prn = pr[bn]*1e3
let pqn = pq[bn]*1e6
let fbn = fm[bn]/1e9
let kbn = kv[bn]/1e9
echo "FIG ring_power_mw = \$&prn"
echo "FIG phbuf_power_uw = \$&pqn"
echo "FIG band475 = \$&bn"
echo "FIG f475_ghz = \$&fbn"
echo "FIG kvco475_ghz_per_v = \$&kbn"
* the band map, for the datasheet's table and plot (not figures)
let i = 0
while i < $NB
  let ii = i
  let a1 = fl[i]/1e9
  let a2 = fa[i]/1e9
  let a3 = fm[i]/1e9
  let a4 = fb[i]/1e9
  let a5 = fh[i]/1e9
  echo "MAP \$&ii \$&a1 \$&a2 \$&a3 \$&a4 \$&a5"
  let i = i + 1
end
.endc
.end
EOF
} >"$deck"

run_spice "$deck"
grep -q '^FIG fmin_ghz = [0-9]' ring.log || die "ring: no band map in ring.log"
grep '^MAP ' ring.log | sed 's/^MAP //' >ring.map
print_figures ring.log $((NB + 12)) FIG

# the tail-gate filter: vco and bias alone, not oscillating; 1 A of AC into ibf reads its admittance
deck=ring_filt.sp
{
    deck_head "ring: the tails' gate line ibf and its low-pass (R-6, R-16)"
    cat <<EOF
Vdd vdd 0 {vdd}
Vvc vctrl 0 {0.5*vdd}
Vbf bfast 0 0
Xbias vdd ibias iunit bias_ok vdd 0 bias
Niu iunit iunit 0 0 nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}
Xvco vctrl 0 0 0 0 ibias bfast ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vco
Iac 0 xvco.ibf dc 0 ac 1
.control
op
let drop = (v(ibias) - v(xvco.ibf))*1e3
echo "FIG tailfilt_drop_mv = \$&drop"
ac lin 1 1e6 1e6
let y = 1/v(xvco.ibf)
let cl = imag(y)/(2*pi*1e6)
let gl = real(y)
let cpf = cl*1e12
let pole = gl/(2*pi*cl)/1e3
echo "FIG ctf_pf = \$&cpf"
echo "FIG filt_pole_khz = \$&pole"
alter Vbf dc = $SIGNOFF_VDD
ac lin 1 1e6 1e6
let y = 1/v(xvco.ibf)
let cb = imag(y)/(2*pi*1e6)
let gb = real(y)
let tset = 4.6*cb/gb*1e9
echo "FIG ibf_settle_ns = \$&tset"
.endc
.end
EOF
} >"$deck"
run_spice "$deck"
print_figures ring_filt.log 4 FIG
