#!/bin/bash
# Noise of the ring for the jitter budget (an estimate: ngspice has no periodic noise analysis and
# its devices are silent in transient). Run like a bench, in a corner's folder:
#   bash benches/noise.sh [BAND] [F0]      (defaults: 11 and 4.75e9)
# with SIGNOFF_HEADER, SIGNOFF_NETLIST (cells vco phbuf sampler_load clk_load bias), SIGNOFF_DIR,
# SIGNOFF_VDD set as signoff sets them. Three decks in $SIGNOFF_DIR, all on the loaded ring of
# benches/ring_dut.sp with the vco's bfast low (the tail-gate filter in, as in lock; ring_dut itself
# holds it bypassed, so the decks use a copy with the vco's bfast pin on vss):
#   noise_period.sp  f at 0.4, 0.5, 0.6 VDD in the band asked for, and the vctrl for F0
#   noise_isf.sp     one transient with NK small charge kicks (DQ each, fixed times) into ph0,
#                    one every 4 cycles, stepping T/NK further into the cycle each time; the shift
#                    of ph0's differential edge 3 cycles on gives the impulse sensitivity
#                    h(tau) = dphi/dq (rad/C) at NK phases of one cycle; the deck also records
#                    the eight phase voltages just before each kick (the cycle's bias points)
#   noise_psd.sp     at each bias point, the eight phase nodes held at their recorded voltages
#                    through noiseless 1 ohm resistors, .op and .noise: the short-circuit noise
#                    current into ph0 from every device of the ring, bias and loads, 10 kHz..10 GHz,
#                    and the part of it from the filter resistor Rtf alone (R-16)
# Writes noise_isf.pts (ISF k tau/T h v(ph0..ph7)), psd_K.txt (frequency, S_i in A^2/Hz) and
# psd_rtf_K.txt (the same for Rtf) and prints nothing that looks like a figure: benches/jitter/budget
# reads them.

source "$(dirname "$0")/lib.sh"
for v in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
    [ -n "${!v:-}" ] || die "$v is not set"
done
BAND=${1:-11}
F0=${2:-4.75e9}
NK=32
DQ=0.5e-15
cd "$SIGNOFF_DIR"

b3=$(((BAND >> 3) & 1)); b2=$(((BAND >> 2) & 1)); b1=$(((BAND >> 1) & 1)); b0=$((BAND & 1))

# the loaded ring with the vco's bfast on vss (filter in)
sed -E 's/^(Xvco .* ibias) vdd (ph0 )/\1 vss \2/' "$ROOT/benches/ring_dut.sp" >ring_dut_lock.sp
grep -q '^Xvco .* ibias vss ph0 ' ring_dut_lock.sp || die "noise: no vco bfast pin to set in benches/ring_dut.sp"

dut() { # the loaded ring at the band asked for and vctrl = VFR VDD
    cat <<EOF
.include $SIGNOFF_DIR/ring_dut_lock.sp
Vring vddr 0 {vdd}
Vbuf vddb 0 {vdd}
Vdd vdd 0 {vdd}
Vvc vcs 0 {$VFR*vdd}
Rvc vcs vctrl 500
Cvc vctrl 0 {20f*cs}
Vb3 band3 0 {$b3*vdd}
Vb2 band2 0 {$b2*vdd}
Vb1 band1 0 {$b1*vdd}
Vb0 band0 0 {$b0*vdd}
Xdut vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr vddb vdd 0 ring_dut
.option method=trap
EOF
}

# PSD_ONLY=1 redoes step 3 alone in a folder where steps 1 and 2 ran (same band and F0)
if [ "${PSD_ONLY:-0}" = 1 ]; then
    read -r _ VFR _ < <(grep '^VFR ' noise_period.log) || die "noise: no earlier vctrl search here"
    grep '^ISF ' noise_isf.log >noise_isf.pts
else
# 1. vctrl for F0 in the band asked for: f at 0.40, 0.50 and 0.60 VDD in one transient, then the
# piecewise-linear vctrl for F0 (computed in the deck); the ISF deck measures its own period
VFR=0.5
{
    deck_head "noise: vctrl for $F0 Hz in band $BAND of the loaded ring"
    dut | sed "s/^Vvc vcs 0 .*/Vvc vcs 0 pwl(0 {0.4*vdd} 3.48n {0.4*vdd} 3.5n {0.5*vdd} 4.98n {0.5*vdd} 5n {0.6*vdd})/"
    cat <<EOF
.ic v(ph0)={vdd} v(ph4)={0.6*vdd}
.control
tran 1p 6.5n 0 2p
meas tran a1 when v(ph0)=v(ph4) rise=1 td=2.2n
meas tran a2 when v(ph0)=v(ph4) rise=3 td=2.2n
meas tran b1 when v(ph0)=v(ph4) rise=1 td=3.7n
meas tran b2 when v(ph0)=v(ph4) rise=3 td=3.7n
meas tran c1 when v(ph0)=v(ph4) rise=1 td=5.2n
meas tran c2 when v(ph0)=v(ph4) rise=3 td=5.2n
let fa = 2/(a2-a1)
let fb = 2/(b2-b1)
let fc = 2/(c2-c1)
let vt = -1
if $F0 >= fa
  if $F0 <= fb
    let vt = 0.4 + 0.1*($F0-fa)/(fb-fa)
  end
end
if $F0 > fb
  if $F0 <= fc
    let vt = 0.5 + 0.1*($F0-fb)/(fc-fb)
  end
end
echo "VFR \$&vt \$&fa \$&fb \$&fc"
.endc
.end
EOF
} >noise_period.sp
run_spice noise_period.sp
read -r _ VFR FA FB FC < <(grep '^VFR ' noise_period.log) || die "noise: no vctrl search result"
case $VFR in -*) die "noise: $F0 Hz is not inside band $BAND between 0.4 and 0.6 VDD ($FA $FB $FC)" ;; esac

# 2. the impulse sensitivity: kick k at 3.6 ns + k (4 T + T/NK), k = 0..NK-1, T = 1/F0; each kick a
# triangle 4 ps wide holding DQ. The phase of each kick and the shift are taken from the run.
{
    deck_head "noise: impulse sensitivity of the loaded ring, $NK kicks of $DQ C into ph0"
    dut | sed "s/^Vvc vcs 0 .*/Vvc vcs 0 {$VFR*vdd}/"
    echo ".param tper={1/$F0} tk0=3.6n"
    printf "Ikick 0 ph0 pwl(0 0"
    for ((k = 0; k < NK; k++)); do
        printf " {tk0+%d*(4*tper+tper/%d)} 0" "$k" "$NK"
        printf " {tk0+%d*(4*tper+tper/%d)+2p} {%s/2p}" "$k" "$NK" "$DQ"
        printf " {tk0+%d*(4*tper+tper/%d)+4p} 0" "$k" "$NK"
    done
    echo ")"
    cat <<EOF
.ic v(ph0)={vdd} v(ph4)={0.6*vdd}
.control
let tper = 1/$F0
let tstop = 3.6e-9 + $NK*(4*tper + tper/$NK) + 1e-9
tran 1p \$&tstop 0 1p
let tend = time[length(time)-1]
if tend < tstop*0.999999
  echo "error: the transient stopped short"
end
meas tran e1 when v(ph0)=v(ph4) rise=1 td=1.6n
meas tran e9 when v(ph0)=v(ph4) rise=9 td=1.6n
let tp = (e9-e1)/8
echo "ISFT \$&tp"
EOF
    for ((k = 0; k < NK; k++)); do
        cat <<EOF
let tk = 3.6e-9 + $k*(4*tper + tper/$NK)
let tb = tk - tp
let ts = tk - 1e-13
meas tran eb when v(ph0)=v(ph4) rise=1 td=\$&tb
meas tran ea when v(ph0)=v(ph4) rise=4 td=\$&tb
let tau = (tk - eb)/tp
let h = -2*pi*((ea-eb) - 3*tp)/tp/$DQ
EOF
        for p in 0 1 2 3 4 5 6 7; do
            echo "meas tran v$p find v(ph$p) at=\$&ts"
        done
        echo "echo \"ISF $k \$&tau \$&h \$&v0 \$&v1 \$&v2 \$&v3 \$&v4 \$&v5 \$&v6 \$&v7\""
    done
    echo ".endc"
    echo ".end"
} >noise_isf.sp
run_spice noise_isf.sp
grep '^ISF ' noise_isf.log >noise_isf.pts
[ "$(wc -l <noise_isf.pts)" -eq "$NK" ] || die "noise: $(wc -l <noise_isf.pts) kicks measured of $NK"

fi

# 3. the noise at each bias point: phases held through noiseless 1 ohm, .noise into ph0
{
    deck_head "noise: short-circuit noise current into ph0 at the cycle's bias points"
    dut | sed 's/^\.ic.*//'
    for p in 0 1 2 3 4 5 6 7; do
        if ((p == 0)); then echo "Vf$p f$p 0 dc 0.5 ac 1"; else echo "Vf$p f$p 0 dc 0.5"; fi
        echo "Rf$p f$p ph$p 1 noisy=0"
    done
    echo ".control"
    while read -r _ k tau h v0 v1 v2 v3 v4 v5 v6 v7; do
        vals=("$v0" "$v1" "$v2" "$v3" "$v4" "$v5" "$v6" "$v7")
        for p in 0 1 2 3 4 5 6 7; do echo "alter Vf$p dc = ${vals[$p]}"; done
        cat <<EOF
noise v(ph0) Vf0 dec 10 1e4 1e10 1
setplot noise1
let si = onoise_spectrum*onoise_spectrum
let srt = onoise_r.xdut.xvco.rtf*onoise_r.xdut.xvco.rtf
wrdata psd_$k.txt si
wrdata psd_rtf_$k.txt srt
destroy all
EOF
    done <noise_isf.pts
    echo ".endc"
    echo ".end"
} >noise_psd.sp
run_spice noise_psd.sp
while read -r _ kk _; do
    [ -s psd_$kk.txt ] || die "noise: no spectrum at point $kk"
    [ -s psd_rtf_$kk.txt ] || die "noise: no Rtf spectrum at point $kk"
done <noise_isf.pts
echo "noise: wrote noise_isf.pts and psd_K.txt in $SIGNOFF_DIR (vctrl $VFR VDD, $NK points)"
