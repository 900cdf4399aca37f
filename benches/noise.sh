#!/bin/bash
# Noise of the ring for the jitter budget (an estimate: ngspice has no periodic noise analysis and
# its devices are silent in transient). Run like a bench, in a corner's folder:
#   bash benches/noise.sh [BAND] [VCTRL_OVER_VDD]      (defaults: 6 and 0.5)
# with SIGNOFF_HEADER, SIGNOFF_NETLIST (cells vco phbuf sampler_load clk_load bias), SIGNOFF_DIR,
# SIGNOFF_VDD set as signoff sets them. Three decks in $SIGNOFF_DIR, all on the loaded ring of
# benches/ring_dut.sp:
#   noise_period.sp  the period T at the band and vctrl asked for
#   noise_isf.sp     one transient with NK small charge kicks (DQ each, fixed times) into ph0,
#                    one every 4 cycles, stepping T/NK further into the cycle each time; the shift
#                    of ph0's differential edge 3 cycles on gives the impulse sensitivity
#                    h(tau) = dphi/dq (rad/C) at NK phases of one cycle; the deck also records
#                    the eight phase voltages just before each kick (the cycle's bias points)
#   noise_psd.sp     at each bias point, the eight phase nodes held at their recorded voltages
#                    through noiseless 1 ohm resistors, .op and .noise: the short-circuit noise
#                    current into ph0 from every device of the ring, bias and loads, 10 kHz..10 GHz
# Writes noise_isf.pts (ISF k tau/T h v(ph0..ph7)) and psd_K.txt (frequency, S_i in A^2/Hz) and
# prints nothing that looks like a figure: benches/jitter/budget reads them.

source "$(dirname "$0")/lib.sh"
for v in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
    [ -n "${!v:-}" ] || die "$v is not set"
done
BAND=${1:-6}
VFR=${2:-0.5}
NK=32
DQ=0.5e-15
cd "$SIGNOFF_DIR"

b3=$(((BAND >> 3) & 1)); b2=$(((BAND >> 2) & 1)); b1=$(((BAND >> 1) & 1)); b0=$((BAND & 1))

dut() { # the loaded ring at the band and vctrl asked for
    cat <<EOF
.include $ROOT/benches/ring_dut.sp
Vring vddr 0 {vdd}
Vbuf vddb 0 {vdd}
Vdd vdd 0 {vdd}
Vvc vcs 0 {$VFR*vdd}
Rvc vcs vctrl 500
Vb3 band3 0 {$b3*vdd}
Vb2 band2 0 {$b2*vdd}
Vb1 band1 0 {$b1*vdd}
Vb0 band0 0 {$b0*vdd}
Xdut vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr vddb vdd 0 ring_dut
.option method=trap
EOF
}

# 1. the period
{
    deck_head "noise: period of the loaded ring, band $BAND, vctrl $VFR VDD"
    dut
    cat <<'EOF'
.ic v(ph0)={vdd} v(ph4)={0.6*vdd}
.control
tran 1p 4n 0 1p
meas tran e1 when v(ph0)=v(ph4) rise=1 td=2n
meas tran e9 when v(ph0)=v(ph4) rise=9 td=2n
let tp = (e9-e1)/8
echo "PERIOD $&tp"
.endc
.end
EOF
} >noise_period.sp
run_spice noise_period.sp
T=$(sed -n 's/^PERIOD //p' noise_period.log)
[ -n "$T" ] || die "noise: no period"

# 2. the impulse sensitivity: kicks at T0 + k (4 T + T/NK), k = 0..NK-1
T0=3e-9
{
    deck_head "noise: impulse sensitivity of the loaded ring, $NK kicks of $DQ C into ph0"
    dut
    printf "Ikick 0 ph0 pwl(0 0"
    for ((k = 0; k < NK; k++)); do
        # a triangle 4 ps wide holding DQ: peak DQ/2ps
        printf " {%s+%d*(4*%s+%s/%d)} 0" "$T0" "$k" "$T" "$T" "$NK"
        printf " {%s+%d*(4*%s+%s/%d)+2p} {%s/2p}" "$T0" "$k" "$T" "$T" "$NK" "$DQ"
        printf " {%s+%d*(4*%s+%s/%d)+4p} 0" "$T0" "$k" "$T" "$T" "$NK"
    done
    echo ")"
    tstop=$(echo "$T0 + $NK*4.1*$T + 2e-9" | bc -l 2>/dev/null || echo 0)
    cat <<EOF
.ic v(ph0)={vdd} v(ph4)={0.6*vdd}
.control
tran 1p $tstop 0 1p
let tend = time[length(time)-1]
if tend < $tstop*0.999999
  echo "error: the transient stopped short"
end
meas tran e1 when v(ph0)=v(ph4) rise=1 td=1.5n
meas tran e9 when v(ph0)=v(ph4) rise=9 td=1.5n
let tp = (e9-e1)/8
echo "ISFT \$&tp"
EOF
    for ((k = 0; k < NK; k++)); do
        tk=$(echo "$T0 + $k*(4*$T + $T/$NK)" | bc -l)
        tb=$(echo "$tk - $T" | bc -l)
        ts=$(echo "$tk - 1e-13" | bc -l)
        cat <<EOF
meas tran eb when v(ph0)=v(ph4) rise=1 td=$tb
meas tran ea when v(ph0)=v(ph4) rise=4 td=$tb
let tau = ($tk - eb)/tp
let h = -2*pi*((ea-eb) - 3*tp)/tp/$DQ
EOF
        for p in 0 1 2 3 4 5 6 7; do
            echo "meas tran v$p find v(ph$p) at=$ts"
        done
        echo "echo \"ISF $k \$&tau \$&h \$&v0 \$&v1 \$&v2 \$&v3 \$&v4 \$&v5 \$&v6 \$&v7\""
    done
    echo ".endc"
    echo ".end"
} >noise_isf.sp
run_spice noise_isf.sp
grep '^ISF ' noise_isf.log >noise_isf.pts
[ "$(wc -l <noise_isf.pts)" -eq "$NK" ] || die "noise: $(wc -l <noise_isf.pts) kicks measured of $NK"

# 3. the noise at each bias point: phases held through noiseless 1 ohm, .noise into ph0
{
    deck_head "noise: short-circuit noise current into ph0 at the cycle's bias points"
    dut | sed 's/^\.ic.*//'
    for p in 0 1 2 3 4 5 6 7; do
        echo "Vf$p f$p 0 dc 0.5"
        echo "Rf$p f$p ph$p 1 noisy=0"
    done
    echo ".control"
    while read -r _ k tau h v0 v1 v2 v3 v4 v5 v6 v7; do
        vals=("$v0" "$v1" "$v2" "$v3" "$v4" "$v5" "$v6" "$v7")
        for p in 0 1 2 3 4 5 6 7; do echo "alter Vf$p dc = ${vals[$p]}"; done
        cat <<EOF
noise v(ph0) Vf0 dec 10 1e4 1e10
let si = onoise_spectrum*onoise_spectrum
wrdata psd_$k.txt si
destroy all
EOF
    done <noise_isf.pts
    echo ".endc"
    echo ".end"
} >noise_psd.sp
run_spice noise_psd.sp
while read -r _ kk _; do
    [ -s psd_$kk.txt ] || die "noise: no spectrum at point $kk"
done <noise_isf.pts
echo "noise: wrote noise_isf.pts and psd_K.txt in $SIGNOFF_DIR (period $T s, $NK points)"
