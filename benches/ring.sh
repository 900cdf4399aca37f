#!/bin/bash
# Bench ring: the vco loaded as in the loop, its band map and its gain (definitions: ring.*).
#
# The ring (spice/vco.sp) drives 8 phase buffers (phbuf k: inp = ph k, inn = ph k+4), each loaded
# by 4 sampler_load, and the 4 divider-tap buffers (tap j: inp = ph j, inn = ph j+4), each loaded by
# one clk_load; bias sources the ring's 20 uA (its iunit output into a diode as the pump's). vctrl
# and the band pins are driven through 500 ohm with 20 ps edges.
# One transient walks all 16 bands, band by band in serpentine order, through four vctrl points
# each: VL, VM - dv, VM + dv, VH (dv = 0.05 VDD). Each point settles for TSET, then the period is
# measured as twice the spacing of two consecutive crossings of ph0 with ph4 (the differential
# zero crossings). f(VM) is the mean of f(VM - dv) and f(VM + dv) (the band map is smooth there:
# the two differ by about 6 %, so the mean is off f(VM) by under 0.1 %); kvco_bK is their
# difference over 2 dv, the local slope at VM.
# Prints: fmin_ghz, fmax_ghz, overlap_min_pct, kvco_bK_ghz_per_v (K = 0..15), ring_power_mw (the
# vco alone, at the band whose f(VM) is nearest 4.75 GHz, mean over its two VM points),
# phbuf_power_uw (one lane buffer with its four loads' clock charge, same points), and the band,
# f(VM) and kvco of that band (band475, f475_ghz, kvco475_ghz_per_v).
# ngspice's output goes to ring.log; figures are computed in the deck (ngspice control language)
# and copied out, so the bench prints only what the simulation measured.

source "$(dirname "$0")/lib.sh"

for v in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER; do
    [ -n "${!v:-}" ] || die "$v is not set: run this bench through signoff"
done
[ -f "$SIGNOFF_HEADER" ] || die "no header file $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || die "no netlist file $SIGNOFF_NETLIST"
cd "$SIGNOFF_DIR"

# schedule (ps): a start of TSTART, then NPT points; a point of band b settles for TSET, then
# measures for TM(b) = 620 ps / (1 + 0.06 b), one period of the slowest ring that band can be at
# any corner with a margin (band 0 to 1.6 GHz, band 15 to 3.4 GHz; the slow-cold map is about
# 1.9 and 4.2 GHz at VL). A crossing outside its point's window is an error.
TSTART=800
TSET=200
NB=16
NP=4
NPT=$((NB * NP))
declare -a T0S TMS
t=$TSTART
for ((i = 0; i < NPT; i++)); do
    b=$((i / NP))
    T0S[$i]=$t
    TMS[$i]=$((620 * 100 / (100 + 6 * b)))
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
.option method=trap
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
    echo "tran 1p ${TSTOP}p 0 3p"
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
print_figures ring.log $((NB + 8)) FIG
