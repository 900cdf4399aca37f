#!/usr/bin/env bash
# Bench model: the loop model at the corner that signoff gives (architecture, Model; definitions:
# model.*). It measures every block the model needs at this corner through $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST, writes them to $SIGNOFF_DIR/model_params.txt in the model's parameters format
# (the project's interfaces, "Model parameters file"), runs `build/bin/pllmodel corner` on that file
# and prints the model's figures. Every number in the file is from a block simulation of this run
# (schematic), except noise.ref (the specification's floor), noise.div and noise.buf (the
# architecture's allocations, not measured; said so in the file).
#
# Runs, one ngspice at a time (decks in $SIGNOFF_DIR):
#   ring_tT.sp   the ring loaded as in the loop (benches/ring_dut.sp: 8 lane buffers with their
#                sampler loads, 8 divider taps, bias), every band at each vctrl of RING_VFR, at the
#                corner's temperature T and at the other end(s) of 0..105 C. Another temperature is
#                run from a copy of the corner's header with its .temp line changed (header_tT.spice):
#                process, supply, rs, cs and cw stay the corner's. One transient a temperature: the
#                deck's control loop sets the band and vctrl sources, lets them settle, then stops the
#                transient at three consecutive zero crossings of ph0 - ph4: f = 1 / (t3 - t1), one
#                full period counted from crossings, never a window of seconds.
#   cp.sp        the pump (spice/cp.sp) fed by bias, its up, upb, dn, dnb driven through inverters
#                at full CMOS levels (as the pfd drives them), vctrl forced: DC sweeps with up alone,
#                dn alone and neither steering, at codes 20, 40, 63. Iup = I(up) - I(neither),
#                Idn = I(neither) - I(dn), so the clamp and leakage cancel. The clamp: code 63 with
#                dn (up) held, the vctrl at which the clamp's pull-up (pull-down) balances it: where
#                a stuck pump parks vctrl.
#   pfd.sp       the pfd with both inputs through refbuf from 500 ohm, 20 ps sources (2 ns period),
#                loaded by the pump's steering gates (as benches/pfd.sh): the reset pulse (mean of up
#                and dn, 50 % crossings) at zero error, then one cycle a step of +2..+40 ps and
#                -2..-40 ps of error: wide as latched at each falling reference edge;
#                pfd.wide_window is the least error on that 2 ps grid that sets it, the smaller of
#                the two signs. A run that stalls is run again at 4, then 2 ps steps.
#   lpf.sp       the lpf cell alone, presets released: AC admittance of vctrl to ground with vctrl
#                at VM, fitted to Y = s C2 + s C1 / (1 + s R C1) (C2 at 1 GHz, R and C1 from
#                1 / (Y - s C2) near the zero, iterated); the fit's worst error over 10 kHz..1 GHz
#                goes to the file as a comment. The released leakage at VM (op) and, with each
#                preset on, the tap's open-circuit voltage and source resistance (two op points).
#   bias.sp      bias with copies of the vco's input diode on ibias and the pump's on iunit (each
#                taken from the netlist), supply on, en stepped high (100 ps through 500 ohm):
#                bias_ok's last 50 % rise after en's; a run that stalls is run again at 10 ps steps.
#   isf.sp, psd.sp, cpnoise.sp   the jitter estimate's sources, as the jitter budget measured them
#                (an estimate): the ring in lock (its tail filter in, bfast low) at the band nearest
#                4.75 GHz at VM: impulse sensitivity from NK charge kicks (the transient paused at
#                each crossing and kick), .noise at each kick's bias point (the tail-filter resistor
#                Rtf's share separated by its own noise generator); the pump's .noise with both
#                currents steered into vctrl at code 40.
# Then `pllmodel corner model_params.txt` prints the figures; this bench passes on exactly
# bw_min_mhz bw_max_mhz pm_min_deg lock_time_us rj_ps drift_pct kvco_drift_pct drift_fail, each
# only if the model printed it, and exits non-zero if any is missing.
#
# Accuracy of the ring table (tt, 25 C, bands 0, 8, 15 against a 21-point sweep of 0.25..0.75 VDD;
# docs/notes/model-bench-measurements.md): through the model's monotone cubic the six points give f
# within 0.08 % and the local gain within 7.7 % (worst near VL, where the gain is least); a point
# lags its settled value by up to 0.2 % (band 15); 5 ps steps read f 0.12 % low against 1 ps.
# Cost (signoff sim, one core, CPU, 2026-12-22): ss 12 min, ff 13 min, tt 17 min (three ring
# tables of about 4 min each; the ring's kicks and .noise and the pump's .noise 3.5 min; the rest
# about 2 min, the bias's 10 ps retry included).
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
VDD=$SIGNOFF_VDD
TC=$SIGNOFF_TEMP
PARAMS=$W/model_params.txt
MODEL="$ROOT/build/bin/pllmodel"
calc() { awk "BEGIN { printf \"%.10g\", $* }"; } # parameter arithmetic of the bench (not figures)

# pin_diode CELL PIN NAME NODE: the diode-connected input device on PIN of CELL as the netlist has
# it (drain and gate on PIN, source and bulk on vss), as a top-level device NAME on NODE: the load
# that a block sees from its next stage (bias's ibias into the vco's Mdb, iunit into the pump's
# Mref), whatever its size in the tree being run
pin_diode() {
    awk -v cell="$1" -v pin="$2" -v name="$3" -v node="$4" '
        tolower($1) == ".subckt" { in_c = ($2 == cell); next }
        tolower($1) == ".ends" { in_c = 0; next }
        in_c && $2 == pin && $3 == pin && $4 == "vss" && $5 == "vss" {
            line = name " " node " " node " 0 0"
            for (i = 6; i <= NF && $i != "$"; i++) line = line " " $i
            print line; n++
        }
        END { exit (n != 1) }' "$SIGNOFF_NETLIST" || die "no single diode on $1's $2 pin in the netlist"
}

# vctrl points of the ring's table, in units of VDD: VL..VH (the model extrapolates linearly to the
# clamp). Gray order of the bands: one band line changes at a time, so each band step settles from
# the smallest disturbance.
RING_VFR=(0.30 0.35 0.45 0.55 0.65 0.70)
GRAY=(0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8)
RING_TSET=0.5e-9   # settling after a band step: under 0.05 % left (one band line at a time, Gray order)
RING_DV=60e-12     # settling after a vctrl step before the first counted crossing
CP_VFR=(0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75)
NK=12              # ring kicks for the impulse sensitivity (and bias points of its .noise)
DQ=2e-15           # charge of a kick (about 4 % of a phase node's swing charge)
ISF_STEP=5p        # largest time step of the kick run
NOISE_CODE=40

LOAD_IBIAS=$(pin_diode vco ibias Nvd ibias) || exit 1
LOAD_IUNIT=$(pin_diode cp iunit Ncd iunit) || exit 1

# ---------------------------------------------------------------- temperatures
# the far end of 0..105 C; at a corner inside the range (tt, 25 C) both ends
int_temp() { awk -v t="$1" 'BEGIN { printf "%d", (t < 0 ? t - 0.5 : t + 0.5) }'; }
TCI=$(int_temp "$TC")
if [ "$TCI" = 0 ]; then
    TFAR=105; TFAR2=""
elif [ "$TCI" = 105 ]; then
    TFAR=0; TFAR2=""
elif awk "BEGIN { exit !($TC < 52.5) }"; then
    TFAR=105; TFAR2=0
else
    TFAR=0; TFAR2=105
fi
[ "$(grep -c -i '^\.temp ' "$SIGNOFF_HEADER")" = 1 ] || die "the header $SIGNOFF_HEADER has not exactly one .temp line"

# header_at T: the corner's header with its temperature changed to T (process, supply and the
# corner's parameters unchanged); the corner's own header at its own temperature
header_at() {
    local t=$1
    if [ "$t" = "$TCI" ]; then echo "$SIGNOFF_HEADER"; return; fi
    {
        echo "* the header of corner $SIGNOFF_CORNER with .temp $t in place of its own $TC (model bench: the ring at the far end of 0..105 C)"
        sed -E "s/^\.temp .*/.temp $t/I" "$SIGNOFF_HEADER"
    } >"$W/header_t$t.spice"
    echo "$W/header_t$t.spice"
}

# run_stopped DECK: as run_spice, for a deck whose control loop pauses the transient with `stop`:
# ngspice reports each pause as an interrupt, which is not a failure; anything else in the log is.
# ngspice's stderr goes to its own file (DECK.err): written unbuffered, it would split the deck's
# buffered echo lines in the log.
run_stopped() {
    local deck=$1 log=${1%.sp}.log
    if ngspice -b "$deck" >"$log" 2>"${deck%.sp}.err"; then
        cat "$log" "${deck%.sp}.err" | grep -v -E 'simulation interrupted|pause requested|condition met' >"$log.chk" || true
        if ! spice_failed "$log.chk" && ngspice_ok_end "$log"; then return 0; fi
    fi
    cat "$log" "${deck%.sp}.err" >"${deck%.sp}.fail.log"
    return 1
}
ngspice_ok_end() { grep -q '^DECKEND ' "$1"; }

# ---------------------------------------------------------------- ring
# ring_deck T HEADER STEP: the ring's table at temperature T, largest time step STEP
ring_deck() {
    local t=$1 hdr=$2 step=$3 v
    local vl=""
    for v in "${RING_VFR[@]}"; do vl="$vl $v"; done
    cat <<EOF
* model: ring f(vctrl) of every band at $t C, loaded as in the loop (benches/ring_dut.sp)
.include $hdr
.include $SIGNOFF_NETLIST
.include $ROOT/benches/ring_dut.sp
Vring vddr 0 {vdd}
Vbuf vddb 0 {vdd}
Vdd vdd 0 {vdd}
* vctrl and the band pins: DC sources that the control loop alters, through 500 ohm with 20 fF at
* each pin (edges of about 20 ps)
Vvc vcs 0 dc {${RING_VFR[0]}*vdd}
Rvc vcs vctrl 500
Cvc vctrl 0 {20f*cs}
Vb3 b3s 0 dc 0
Vb2 b2s 0 dc 0
Vb1 b1s 0 dc 0
Vb0 b0s 0 dc 0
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
.control
save v(ph0) v(ph4)
* 0.8 ns for the ring to start, then band by band (vctrl in serpentine order: ascending in even
* steps of the band sequence, descending in odd ones, so a band step never moves vctrl); every
* vector is made once the transient's plot is the current one
stop when time > 0.8n
tran 1p 1u 0 $step
delete all
compose bseq values ${GRAY[*]}
compose vfr values$vl
let nb = length(bseq)
let nv = length(vfr)
let vdd0 = $VDD
let fres = vector(nb*nv)*0
let bres = vector(nb*nv)*0
let vres = vector(nb*nv)*0
let ib = 0
let ip = 0
while ib < nb
  let b = bseq[ib]
  let b3 = floor(b/8)
  let b2 = floor((b - 8*b3)/4)
  let b1 = floor((b - 8*b3 - 4*b2)/2)
  let b0 = b - 8*b3 - 4*b2 - 2*b1
  let x = b3*vdd0
  alter vb3 dc = \$&x
  let x = b2*vdd0
  alter vb2 dc = \$&x
  let x = b1*vdd0
  alter vb1 dc = \$&x
  let x = b0*vdd0
  alter vb0 dc = \$&x
  if ib > 0
    let tw = time[length(time)-1] + $RING_TSET
    stop when time > \$&tw
    resume
    delete all
  end
  let j = 0
  while j < nv
    let jj = j
    if ib % 2
      let jj = nv - 1 - j
    end
    let x = vfr[jj]*vdd0
    alter vvc dc = \$&x
    let tw = time[length(time)-1] + $RING_DV
    stop when time > \$&tw
    resume
    delete all
    * three zero crossings of ph0 - ph4 (either sign first): stop just past each, interpolate it
    let k = 0
    while k < 3
      let n = length(time)
      if v(ph0)[n-1] > v(ph4)[n-1]
        stop when v(ph0) < v(ph4)
      else
        stop when v(ph0) > v(ph4)
      end
      resume
      delete all
      let n = length(time)
      let da = v(ph0)[n-2] - v(ph4)[n-2]
      let db = v(ph0)[n-1] - v(ph4)[n-1]
      let tc = time[n-2] - da*(time[n-1] - time[n-2])/(db - da)
      if k = 0
        let t1 = tc
      end
      let k = k + 1
    end
    let fres[ip] = 1/(tc - t1)
    let bres[ip] = b
    let vres[ip] = vfr[jj]
    let ip = ip + 1
    let j = j + 1
  end
  let ib = ib + 1
end
let tend = time[length(time)-1]
let i = 0
while i < ip
  let b = bres[i]
  let v = vres[i]
  let f = fres[i]
  echo "RING \$&b \$&v \$&f"
  let i = i + 1
end
echo "DECKEND \$&tend"
.endc
.end
EOF
}

# measure_ring T: writes ring_tT.txt (band vfr f lines), retrying a stalled run at finer steps
measure_ring() {
    local t=$1 hdr step deck=$W/ring_t$1.sp
    hdr=$(header_at "$t")
    for step in 5p 2p 1p; do
        ring_deck "$t" "$hdr" "$step" >"$deck"
        if run_stopped "$deck"; then
            grep '^RING ' "${deck%.sp}.log" | awk '{ print $2, $3, $4 }' >"$W/ring_t$t.txt"
            [ "$(awk '$3 > 0' "$W/ring_t$t.txt" | wc -l)" = $((16 * ${#RING_VFR[@]})) ] ||
                die "ring at $t C: $(wc -l <"$W/ring_t$t.txt") of $((16 * ${#RING_VFR[@]})) points measured (see ${deck%.sp}.log)"
            return 0
        fi
    done
    die "ngspice failed on $deck at every step (see ${deck%.sp}.fail.log)"
}

# ring_rows T: the parameter lines ring.f.tT.bB from ring_tT.txt (frequencies in vctrl order)
ring_rows() {
    local t=$1 b v line
    for ((b = 0; b < 16; b++)); do
        line="ring.f.t$t.b$b ="
        for v in "${RING_VFR[@]}"; do
            line="$line $(awk -v b=$b -v v="$v" '$1 == b && ($2 - v) ^ 2 < 1e-10 { printf "%.7g", $3; n++ } END { if (n != 1) exit 1 }' "$W/ring_t$t.txt")" ||
                die "ring at $t C: no single point for band $b at $v VDD"
        done
        echo "$line"
    done
}

# ---------------------------------------------------------------- pump
CP_CODES=(20 40 63)
cp_deck() {
    local c st bb xu xd lo hi
    deck_head "model: pump currents against vctrl at codes ${CP_CODES[*]}, and the clamp"
    cat <<EOF
Vdd vdd 0 {vdd}
* bias feeds iunit (as in the loop); ibias into a copy of the vco's input diode
Xb vdd ibias iunit bias_ok vdd 0 bias
$LOAD_IBIAS
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
* up, upb, dn, dnb at full CMOS levels, each from an inverter (as the pfd's output stage)
Nupp up ups vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupn up ups 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupbp upb upbs vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nupbn upb upbs 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnp dn dns vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnn dn dns 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnbp dnb dnbs vdd vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Ndnbn dnb dnbs 0 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Vups ups 0 dc {vdd}
Vupbs upbs 0 dc 0
Vdns dns 0 dc {vdd}
Vdnbs dnbs 0 dc 0
Vc5 code5 0 dc 0
Vc4 code4 0 dc 0
Vc3 code3 0 dc 0
Vc2 code2 0 dc 0
Vc1 code1 0 dc 0
Vc0 code0 0 dc 0
Vct vctrl 0 dc {0.5*vdd}
.control
set wr_singlescale
EOF
    lo=$(calc "${CP_VFR[0]} * $VDD")
    hi=$(calc "${CP_VFR[${#CP_VFR[@]} - 1]} * $VDD")
    # each code, then states 0 (neither steering), 1 (up alone), 2 (dn alone): one DC sweep each,
    # at the CP_VFR points (equally spaced)
    for c in "${CP_CODES[@]}"; do
        for bb in 5 4 3 2 1 0; do echo "alter vc$bb dc = $(((c >> bb) & 1 ? 1 : 0))" | sed "s/= 1$/= $VDD/"; done
        for st in 0 1 2; do
            xu=$VDD; xd=$VDD
            [ $st = 1 ] && xu=0
            [ $st = 2 ] && xd=0
            echo "alter vups dc = $xu"
            echo "alter vupbs dc = $(calc "$VDD - $xu")"
            echo "alter vdns dc = $xd"
            echo "alter vdnbs dc = $(calc "$VDD - $xd")"
            echo "dc vct $lo $hi $(calc "($hi - $lo) / (${#CP_VFR[@]} - 1)")"
            echo "wrdata $W/cp_c${c}_s$st.txt i(vct)"
        done
    done
    cat <<EOF
* the clamp at code 63: dn held (then up held), vctrl swept over 0.15..0.35 (0.65..0.85) VDD
alter vups dc = $VDD
alter vupbs dc = 0
alter vdns dc = 0
alter vdnbs dc = $VDD
dc vct $(calc "0.15 * $VDD") $(calc "0.35 * $VDD") 0.5m
meas dc clo when i(vct)=0 cross=1
echo "CLAMP lo \$&clo"
alter vups dc = 0
alter vupbs dc = $VDD
alter vdns dc = $VDD
alter vdnbs dc = 0
dc vct $(calc "0.65 * $VDD") $(calc "0.85 * $VDD") 0.5m
meas dc chi when i(vct)=0 cross=1
echo "CLAMP hi \$&chi"
echo "DECKEND 1"
.endc
.end
EOF
}

# ---------------------------------------------------------------- pfd
PFD_NSTEP=20     # error steps of 2 ps on each side
pfd_deck() {
    local step=$1 k e t pwl="0 0" errs=() tend
    # a 2 ns reference period (the detector's timing inside a cycle is what is measured: its reset
    # and its wide latch, cleared and set within 0.3 ns of the edges, are the same as at 4 ns; half
    # the run time); cycles 0..3 at zero error (the reset pulse is read in cycle 3), then +2..+40
    # ps, then two cycles at zero, then -2..-40 ps; fb rises at 1 ns + 2 ns k + e_k, 20 ps edges
    errs=(0 0 0 0)
    for ((k = 1; k <= PFD_NSTEP; k++)); do errs+=("$((2 * k))"); done
    errs+=(0 0)
    for ((k = 1; k <= PFD_NSTEP; k++)); do errs+=("-$((2 * k))"); done
    for ((k = 0; k < ${#errs[@]}; k++)); do
        e=${errs[k]}
        t=$((1000 + 2000 * k + e))   # ps
        pwl="$pwl ${t}p 0 $((t + 20))p {vdd} $((t + 1000))p {vdd} $((t + 1020))p 0"
    done
    tend=$((2 * ${#errs[@]} + 1))
    deck_head "model: pfd reset pulse at zero error and the least error that sets wide"
    cat <<EOF
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vr rs 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)
Vf fs 0 pwl($pwl)
* 500 ohm sources with 20 fF of wiring at each pin (without it ngspice's step control stalls on the
* bare gate node at steps over 5 ps)
Rr rs rin 500
Rf fs fin 500
Crin rin 0 {20f*cs}
Cfin fin 0 {20f*cs}
Xrb rin ref vdd 0 refbuf
Xfb fin fb vdd 0 refbuf
Xp ref fb en up upb dn dnb wide vdd 0 pfd
* loads: the pump's steering-switch gates
Nlu vc up vc vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nlub vc upb vc vdd pmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nld vc dn vc 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Nldb vc dnb vc 0 nmos_lvt l=20n nfin=4 asej={4*sdj_a} adej={4*sdj_a} psej={4*sdj_p} pdej={4*sdj_p}
Vvc vc 0 {0.5*vdd}
.option method=trap
.control
tran 1p ${tend}n 0 $step
let tend = time[length(time) - 1]
if tend lt ${tend}e-9 - 1e-12
  echo "bench error: the transient stopped early"
  quit 1
end
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran wup trig v(up) val=\$&half rise=1 td=6.5n targ v(up) val=\$&half fall=1 td=6.5n
meas tran wdn trig v(dn) val=\$&half rise=1 td=6.5n targ v(dn) val=\$&half fall=1 td=6.5n
echo "RESET \$&wup \$&wdn"
EOF
    # wide of cycle k, latched at its falling reference edge (2 ns + 2 ns k), read 0.5 ns later
    for ((k = 4; k < ${#errs[@]}; k++)); do
        echo "meas tran w$k find v(wide) at=$((2 * k + 2)).5n"
        echo "let wv = w$k"
        echo "echo \"WIDE ${errs[k]} \$&wv \$&half\""
    done
    echo 'echo "DECKEND 1"'
    echo ".endc"
    echo ".end"
}

# ---------------------------------------------------------------- lpf
lpf_deck() {
    local m p1 p0 lv va vb
    deck_head "model: loop filter admittance, released leakage, preset taps"
    cat <<EOF
Vdd vdd 0 {vdd}
Xlpf vctrl pre1 pre0 vdd 0 lpf
Vp1 pre1 0 dc 0
Vp0 pre0 0 dc 0
Vx vctrl 0 dc {0.5*vdd} ac 1
* a test current into the R-C1 node rc (the lpf's internal node, reached by its flattened name)
Irc 0 xlpf.rc dc 0
.control
set wr_singlescale
* released: leakage into vctrl at VM (positive raises vctrl: it flows into Vx's + node)
op
let leak = i(vx)
echo "LEAK \$&leak"
* admittance of vctrl to ground: Y = -i(vx) for 1 V
ac dec 20 1e4 1e9
let yr = real(-i(vx))
let yi = imag(-i(vx))
wrdata $W/lpf_y.txt yr yi
EOF
    # presets on: vctrl forced 10 mV either side of the tap's nominal level: VL (01), VM (10), VH (11)
    for m in "0 1 0.30" "1 0 0.50" "1 1 0.70"; do
        set -- $m
        p1=$1; p0=$2; lv=$3
        va=$(calc "$lv * $VDD - 0.01")
        vb=$(calc "$lv * $VDD + 0.01")
        cat <<EOF
alter vp1 dc = $(calc "$p1 * $VDD")
alter vp0 dc = $(calc "$p0 * $VDD")
alter vx dc = $va
op
let ia = i(vx)
let ra = v(xlpf.rc)
echo "TAPA $lv $va \$&ia \$&ra"
alter vx dc = $vb
op
let ib = i(vx)
let rb = v(xlpf.rc)
echo "TAPB $lv $vb \$&ib \$&rb"
alter irc dc = 10u
op
let rz = v(xlpf.rc)
echo "TAPC $lv \$&rz"
alter irc dc = 0
EOF
    done
    cat <<EOF
echo "DECKEND 1"
.endc
.end
EOF
}

# ---------------------------------------------------------------- bias
bias_deck() {
    local step=$1
    deck_head "model: bias_ok delay after enable"
    cat <<EOF
Vdd vdd 0 {vdd}
* en from the logic: a 100 ps edge through 500 ohm with 20 fF at the pin
Ven ens 0 pwl(0 0 20n 0 20.1n {vdd})
Ren ens en 500
Cen en 0 {20f*cs}
Xb en ibias iunit bias_ok vdd 0 bias
* ibias into a copy of the vco's input diode, iunit into a copy of the pump's
$LOAD_IBIAS
$LOAD_IUNIT
Cok bias_ok 0 1f
.option method=trap
.control
tran 1p 520n 0 $step
let tend = time[length(time) - 1]
if tend lt 519.9e-9
  echo "bench error: the transient stopped early"
  quit 1
end
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran vok find v(bias_ok) at=515n
if vok lt half
  echo "bench error: bias_ok is low 495 ns after en rose"
  quit 1
end
meas tran ten when v(en)=\$&half rise=1
meas tran tok when v(bias_ok)=\$&half rise=last
echo "BIAS \$&ten \$&tok \$&vok \$&half"
echo "DECKEND 1"
.endc
.end
EOF
}

# ---------------------------------------------------------------- noise
# the ring as ring_dut loads it, with the tail filter in (bfast low), as in lock
lock_dut() {
    awk '$1 == ".subckt" && $2 == "ring_dut" { $2 = "ring_lock_dut"; n1++ }
         toupper($1) == "XVCO" { if ($8 != "vdd") bad = 1; $8 = "vss"; n2++ }
         { print }
         END { if (n1 != 1 || n2 != 1 || bad) exit 1 }' "$ROOT/benches/ring_dut.sp" >"$W/ring_lock_dut.sp" ||
        die "benches/ring_dut.sp: not one ring_dut with one Xvco whose bfast pin is vdd"
    awk '$1 == ".subckt" && $2 == "vco" { n++; if ($9 != "bfast") bad = 1 } END { exit !(n == 1 && !bad) }' "$SIGNOFF_NETLIST" ||
        die "the netlist has not one vco whose seventh port is bfast"
}

# noise_dut VFR BAND: the lock dut at vctrl = VFR VDD and BAND
noise_dut() {
    local vfr=$1 band=$2
    cat <<EOF
.include $W/ring_lock_dut.sp
Vring vddr 0 {vdd}
Vbuf vddb 0 {vdd}
Vdd vdd 0 {vdd}
Vvc vcs 0 {$vfr*vdd}
Rvc vcs vctrl 500
Cvc vctrl 0 {20f*cs}
Vb3 band3 0 {$(((band >> 3) & 1))*vdd}
Vb2 band2 0 {$(((band >> 2) & 1))*vdd}
Vb1 band1 0 {$(((band >> 1) & 1))*vdd}
Vb0 band0 0 {$((band & 1))*vdd}
Xdut vctrl band3 band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vddr vddb vdd 0 ring_lock_dut
.option method=trap
EOF
}

# isf_deck VFR BAND: the ring's period from six cycles of ph0 - ph4, then NK kicks into ph0, kick k
# at phase (k + 1/2)/NK of a cycle after a rising crossing eb of ph0 - ph4: a current of DQ/4 ps for
# about 4 ps (its charge taken from the actual pulse); the rising crossing ea three periods after
# eb gives h(tau) = -2 pi ((ea - eb) - 3 T) / T / q. The transient is paused (stop) at each crossing
# and at each end of a kick, so every time comes from the run itself; the eight phases at the start
# of each kick are the cycle's bias points for the .noise runs
isf_deck() {
    local vfr=$1 band=$2 step=$3
    deck_head "model: impulse sensitivity of the ring in lock, $NK kicks of $DQ C into ph0 (estimate)"
    noise_dut "$vfr" "$band"
    cat <<EOF
Ikick 0 ph0 dc 0
.ic v(ph0)={vdd} v(ph4)={0.6*vdd}
.control
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
stop when time > 0.8n
tran 1p 1u 0 $step
delete all
let nk = $NK
let dq = $DQ
let ia = dq/4e-12
* rising crossings of ph0 - ph4: wait for ph0 < ph4, then stop just past ph0 > ph4 and interpolate
let nr = 0
let tr = vector(7)*0
while nr < 7
  stop when v(ph0) < v(ph4)
  resume
  delete all
  stop when v(ph0) > v(ph4)
  resume
  delete all
  let n = length(time)
  let da = v(ph0)[n-2] - v(ph4)[n-2]
  let db = v(ph0)[n-1] - v(ph4)[n-1]
  let tr[nr] = time[n-2] - da*(time[n-1] - time[n-2])/(db - da)
  let nr = nr + 1
end
let tp = (tr[6] - tr[0])/6
let eb = tr[6]
echo "ISFT \$&tp"
let kk = 0
while kk < nk
  let tk = eb + (kk + 0.5)/nk*tp
  stop when time > \$&tk
  resume
  delete all
  let n = length(time)
  let ts = time[n-1]
  let v0 = v(ph0)[n-1]
  let v1 = v(ph1)[n-1]
  let v2 = v(ph2)[n-1]
  let v3 = v(ph3)[n-1]
  let v4 = v(ph4)[n-1]
  let v5 = v(ph5)[n-1]
  let v6 = v(ph6)[n-1]
  let v7 = v(ph7)[n-1]
  alter ikick dc = \$&ia
  let te = ts + 4e-12
  stop when time > \$&te
  resume
  delete all
  alter ikick dc = 0
  let te = time[length(time)-1]
  let q = ia*(te - ts)
  let nr = 0
  while nr < 3
    stop when v(ph0) < v(ph4)
    resume
    delete all
    stop when v(ph0) > v(ph4)
    resume
    delete all
    let nr = nr + 1
  end
  let n = length(time)
  let da = v(ph0)[n-2] - v(ph4)[n-2]
  let db = v(ph0)[n-1] - v(ph4)[n-1]
  let ea = time[n-2] - da*(time[n-1] - time[n-2])/(db - da)
  let tau = (ts - eb)/tp
  let h = -2*pi*((ea - eb) - 3*tp)/tp/q
  echo "ISF \$&kk \$&tau \$&h \$&v0 \$&v1 \$&v2 \$&v3 \$&v4 \$&v5 \$&v6 \$&v7"
  let eb = ea
  let kk = kk + 1
end
echo "DECKEND 1"
.endc
.end
EOF
}

# psd_deck VFR BAND: at each bias point of isf.pts, the phases held through noiseless 1 ohm:
# .noise of the short-circuit current into ph0, and the share of the tail-filter resistor
psd_deck() {
    local vfr=$1 band=$2 p
    deck_head "model: noise current into ph0 at the cycle's bias points (estimate)"
    noise_dut "$vfr" "$band"
    for p in 0 1 2 3 4 5 6 7; do
        if ((p == 0)); then echo "Vf$p f$p 0 dc 0.5 ac 1"; else echo "Vf$p f$p 0 dc 0.5"; fi
        echo "Rf$p f$p ph$p 1 noisy=0"
    done
    echo ".control"
    echo "set wr_singlescale"
    while read -r _ k _ _ v0 v1 v2 v3 v4 v5 v6 v7; do
        local vals=("$v0" "$v1" "$v2" "$v3" "$v4" "$v5" "$v6" "$v7")
        for p in 0 1 2 3 4 5 6 7; do echo "alter vf$p dc = ${vals[$p]}"; done
        cat <<EOF
noise v(ph0) vf0 dec 3 1e4 1e10 1
setplot noise1
let si = onoise_spectrum*onoise_spectrum
let sr = onoise_r.xdut.xvco.rtf*onoise_r.xdut.xvco.rtf
wrdata $W/psd_$k.txt si sr
destroy all
EOF
    done <"$W/isf.pts"
    echo 'echo "DECKEND 1"'
    echo ".endc"
    echo ".end"
}

cpnoise_deck() {
    local c=$NOISE_CODE b
    deck_head "model: pump noise current into vctrl at code $c, both currents steered into vctrl (estimate)"
    cat <<EOF
Vdd vdd 0 {vdd}
Xbias vdd ibias iunit bias_ok vdd 0 bias
$LOAD_IBIAS
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
EOF
    for b in 5 4 3 2 1 0; do echo "Vc$b code$b 0 {$(((c >> b) & 1))*vdd}"; done
    cat <<EOF
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
Vvm vm 0 dc {0.5*vdd} ac 1
Rm vm vctrl 1 noisy=0
.control
set wr_singlescale
noise v(vctrl) vvm dec 5 1e4 1e9
setplot noise1
let si = onoise_spectrum*onoise_spectrum
wrdata $W/cp_noise.txt si
echo "DECKEND 1"
.endc
.end
EOF
}

# ================================================================ runs
# run_deck NAME GENERATOR [ARGS]: writes $W/NAME.sp, runs it, checks its end marker
run_deck() {
    local name=$1
    shift
    "$@" >"$W/$name.sp"
    run_spice "$W/$name.sp"
    ngspice_ok_end "$W/$name.log" || die "$name: the deck did not reach its end (see $W/$name.log)"
}

cd "$W"
TEMPS=("$TCI" "$TFAR")
[ -n "$TFAR2" ] && TEMPS+=("$TFAR2")
# the short block runs first (a block that cannot be measured ends the bench early), then the ring
run_deck cp cp_deck
# pfd: at 10 ps steps, then (a stalled run) at 4 and 2 ps
for step in 10p 4p 2p; do
    pfd_deck $step >"$W/pfd.sp"
    if try_spice "$W/pfd.sp" && ngspice_ok_end "$W/pfd.log"; then break; fi
    mv "$W/pfd.log" "$W/pfd.$step.log"
    [ $step = 2p ] && die "ngspice failed on $W/pfd.sp at every step (see $W/pfd.*.log)"
done
run_deck lpf lpf_deck
# bias: at 0.1 ns steps, then (a stalled run) at 10 ps
bias_deck 0.1n >"$W/bias.sp"
if ! try_spice "$W/bias.sp" || ! ngspice_ok_end "$W/bias.log"; then
    mv "$W/bias.log" "$W/bias.coarse.log"
    run_deck bias bias_deck 10p
fi
for t in "${TEMPS[@]}"; do measure_ring "$t"; done

# ---- the band nearest 4.75 GHz at VM at the corner's temperature, and its vctrl for 4.75 GHz
# (linear between the table's points; VM if no point pair brackets it)
read -r NB NVFR < <(awk '
    function fat(b, x,   i) {      # f of band b at vctrl fraction x, linear between the points
        for (i = 0; i + 1 < nv; i++) if (x >= vs[i] && x <= vs[i + 1])
            return f[b "," vs[i]] + (x - vs[i]) * (f[b "," vs[i + 1]] - f[b "," vs[i]]) / (vs[i + 1] - vs[i])
        return -1
    }
    { f[$1 "," $2 + 0] = $3; if (!(($2 + 0) in seen)) { seen[$2 + 0] = 1; vs[nv++] = $2 + 0 } }
    END {
        for (i = 1; i < nv; i++) for (j = i; j > 0 && vs[j - 1] > vs[j]; j--) { x = vs[j]; vs[j] = vs[j - 1]; vs[j - 1] = x }
        best = -1
        for (b = 0; b < 16; b++) { d = fat(b, 0.5) - 4.75e9; if (d < 0) d = -d; if (best < 0 || d < bd) { best = b; bd = d } }
        x = -1
        for (i = 0; i + 1 < nv; i++) {
            fa = f[best "," vs[i]]; fb = f[best "," vs[i + 1]]
            if (4.75e9 >= fa && 4.75e9 <= fb) x = vs[i] + (4.75e9 - fa) * (vs[i + 1] - vs[i]) / (fb - fa)
        }
        if (x < 0) x = 0.5
        printf "%d %.4f\n", best, x
    }' "$W/ring_t$TCI.txt")
[ -n "${NB:-}" ] || die "no band for the noise run"
lock_dut
for step in $ISF_STEP 2p; do
    isf_deck "$NVFR" "$NB" $step >"$W/isf.sp"
    run_stopped "$W/isf.sp" && break
    mv "$W/isf.fail.log" "$W/isf.$step.fail.log"
    [ $step = 2p ] && die "ngspice failed on $W/isf.sp at every step (see $W/isf.*.fail.log)"
done
grep '^ISF ' "$W/isf.log" >"$W/isf.pts"
[ "$(wc -l <"$W/isf.pts")" = "$NK" ] || die "isf: $(wc -l <"$W/isf.pts") of $NK kicks measured"
TP=$(sed -n 's/^ISFT //p' "$W/isf.log")
[ -n "$TP" ] || die "isf: no period"
run_deck psd psd_deck "$NVFR" "$NB"
run_deck cpnoise cpnoise_deck

# ================================================================ the parameters file
ring_vctrl() { local v out=""; for v in "${RING_VFR[@]}"; do out="$out $(calc "$v * $VDD")"; done; echo "${out# }"; }

cp_rows() {
    local c lo hi
    for c in "${CP_CODES[@]}"; do
        for st in 0 1 2; do [ -s "$W/cp_c${c}_s$st.txt" ] || die "cp: no sweep of code $c, state $st"; done
    done
    awk -v n="${#CP_VFR[@]}" '{ v[NR] = $1 } END { if (NR != n) exit 1; l = "cp.vctrl ="; for (k = 1; k <= NR; k++) l = l sprintf(" %.6g", v[k]); print l }' \
        "$W/cp_c${CP_CODES[0]}_s0.txt" || die "cp: the sweep has not ${#CP_VFR[@]} points"
    for c in "${CP_CODES[@]}"; do
        # Iup = I(up alone) - I(neither), Idn = I(neither) - I(dn alone); i(vct) is the current into vctrl
        paste "$W/cp_c${c}_s0.txt" "$W/cp_c${c}_s1.txt" "$W/cp_c${c}_s2.txt" | awk -v c="$c" -v n="${#CP_VFR[@]}" '
            NF == 6 && $1 == $3 && $1 == $5 { up = up sprintf(" %.6g", $4 - $2); dn = dn sprintf(" %.6g", $2 - $6); k++ }
            END { if (k != n) exit 1; print "cp.iup.c" c " =" up; print "cp.idn.c" c " =" dn }' ||
            die "cp: the sweeps of code $c do not line up"
    done
    lo=$(sed -n 's/^CLAMP lo //p' "$W/cp.log")
    hi=$(sed -n 's/^CLAMP hi //p' "$W/cp.log")
    [ -n "$lo" ] && [ -n "$hi" ] || die "cp: no clamp level (see $W/cp.log)"
    echo "cp.clamp_lo = $lo"
    echo "cp.clamp_hi = $hi"
}

pfd_rows() {
    awk '
        $1 == "RESET" { r = ($2 + $3) / 2; ru = $2; rd = $3; nr++ }
        $1 == "WIDE" { e = $2; hi = ($3 > $4); if (hi) { if (e > 0 && (p == "" || e < p)) p = e; if (e < 0 && (m == "" || -e < m)) m = -e } }
        END {
            if (nr != 1 || !(r > 0)) exit 1
            if (p == "" || m == "") exit 2
            w = (p < m ? p : m)
            printf "pfd.reset = %.6g\n", r
            printf "# pfd reset pulses at zero error: up %.4g ps, dn %.4g ps; wide set from +%d ps and -%d ps (2 ps grid)\n", ru * 1e12, rd * 1e12, p, m
            printf "pfd.wide_window = %.6g\n", w * 1e-12
        }' "$W/pfd.log" || die "pfd: no reset pulse, or wide never set within 40 ps (see $W/pfd.log)"
}

lpf_rows() {
    { grep -E '^LEAK ' "$W/lpf.log"; paste -d ' ' <(grep '^TAPA ' "$W/lpf.log") <(grep '^TAPB ' "$W/lpf.log") <(grep '^TAPC ' "$W/lpf.log") |
        awk '$2 == $7 && $2 == $12 { print "TAP", $3, $4, $5, $8, $9, $10, $13 }'; awk '{ print "Y", $1, $2, $3 }' "$W/lpf_y.txt"; } | awk '
        function cabs(a, b) { return sqrt(a * a + b * b) }
        function near(fx,   k, bst) { bst = 1; for (k = 1; k <= n; k++) if ((log(f[k] / fx)) ^ 2 < (log(f[bst] / fx)) ^ 2) bst = k; return bst }
        $1 == "LEAK" { leak = $2; nl++ }
        $1 == "Y" { n++; f[n] = $2; yr[n] = $3; yi[n] = $4 }
        # TAP va ia rca vb ib rcb rcb2: the current into vctrl is (Voc - V) / Rv; 10 uA into the R-C1
        # node rc moves it by 10 uA x (Rrc || R), Rrc its source resistance from the tap, R to the
        # forced vctrl
        $1 == "TAP" { t++; rv[t] = -($5 - $2) / ($6 - $3); voc[t] = $2 + $3 * rv[t]; zz[t] = ($8 - $7) / 10e-6 }
        END {
            if (nl != 1 || n < 20 || t != 3) exit 1
            pi = 3.14159265358979
            # C2 from the top frequency; R and C1 from 1/(Y - s C2) = R + 1/(s C1) at the point nearest
            # the zero 1/(2 pi R C1) (2 MHz to begin); C2 corrected by C1/(1 + (w R C1)^2); three rounds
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
            # the fit against every point: |Y_fit - Y| / |Y|
            err = 0
            for (k = 1; k <= n; k++) {
                w = 2 * pi * f[k]; d = 1 + (w * r1 * c1) ^ 2
                fr = w * w * r1 * c1 * c1 / d; fi = w * c2 + w * c1 / d
                e = cabs(fr - yr[k], fi - yi[k]) / cabs(yr[k], yi[k]); if (e > err) err = e
            }
            printf "# lpf: AC admittance of vctrl with the presets released, fitted to Y = s C2 + s C1/(1 + s R C1):\n"
            printf "# worst error %.3g %% over %g..%g Hz\n", err * 100, f[1], f[n]
            printf "lpf.r = %.6g\nlpf.c1 = %.6g\nlpf.c2 = %.6g\n", r1, c1, c2
            printf "lpf.leak = %.6g\n", leak
            for (k = 1; k <= 3; k++) { if (!(zz[k] > 0 && zz[k] < r1)) exit 3; rr[k] = 1 / (1 / zz[k] - 1 / r1) }
            printf "# preset taps: open-circuit level, source resistance into vctrl, into the R-C1 node:\n"
            printf "#   VL %.5g V %.4g ohm %.4g ohm; VM %.5g V %.4g ohm %.4g ohm; VH %.5g V %.4g ohm %.4g ohm\n", voc[1], rv[1], rr[1], voc[2], rv[2], rr[2], voc[3], rv[3], rr[3]
            printf "# ladder_r: the greatest into the R-C1 node, whose C1 sets the preset settling\n"
            rm = rr[1]; for (k = 2; k <= 3; k++) if (rr[k] > rm) rm = rr[k]
            printf "lpf.ladder_r = %.6g\n", rm
            printf "lpf.tap_vl = %.6g\nlpf.tap_vm = %.6g\nlpf.tap_vh = %.6g\n", voc[1], voc[2], voc[3]
        }' || die "lpf: the admittance, leakage or taps are missing or do not fit (see $W/lpf.log)"
}

bias_rows() {
    awk '$1 == "BIAS" { if (!($4 > $5) || !($3 > $2)) exit 1; printf "bias.start = %.6g\n", $3 - $2; n++ } END { if (n != 1) exit 1 }' "$W/bias.log" ||
        die "bias: bias_ok did not rise after en (see $W/bias.log)"
}

# noise rows: the ring's free-running phase noise from the ISF and the node noise (jitter budget,
# Method): L(f) = [M <h^2 S_w> + Mc <h sqrt(S_slow(f))>^2] / (2 (2 pi f)^2), M = 8 nodes with
# independent white noise S_w (S_i at f0), Mc = 64: the slow part (flicker and the bias line) taken
# as common to all eight nodes; noise.ring without Rtf's generator, noise.tail Rtf's alone
noise_rows() {
    local k
    for ((k = 0; k < NK; k++)); do [ -s "$W/psd_$k.txt" ] || die "noise: no spectrum at bias point $k"; done
    # lines: PSD k f S_total S_rtf
    for ((k = 0; k < NK; k++)); do awk -v k=$k '{ print "PSD", k, $1, $2, $3 }' "$W/psd_$k.txt"; done | awk -v f0="$(calc "1 / $TP")" -v ptsf="$W/isf.pts" '
        function lg(x) { return log(x > 1e-300 ? x : 1e-300) }
        function interp(k, fx, c,   i, a) {       # log-log in column c (1 total, 2 Rtf) of point k
            if (fx <= F[k, 1]) return V[c, k, 1]
            for (i = 2; i <= nf[k]; i++) if (fx <= F[k, i]) {
                a = (lg(fx) - lg(F[k, i - 1])) / (lg(F[k, i]) - lg(F[k, i - 1]))
                return exp(lg(V[c, k, i - 1]) + a * (lg(V[c, k, i]) - lg(V[c, k, i - 1])))
            }
            return V[c, k, nf[k]]
        }
        BEGIN { while ((getline l < ptsf) > 0) { split(l, a, " "); h[a[2]] = a[4]; np++ } }
        $1 == "PSD" { k = $2; nf[k]++; F[k, nf[k]] = $3; V[1, k, nf[k]] = $4; V[2, k, nf[k]] = $5 }
        END {
            if (np < 8) exit 1
            for (k = 0; k < np; k++) { if (nf[k] < 10) exit 2; sw[k] = interp(k, f0, 1) }
            pi = 3.14159265358979
            nfo = split("1e4 3e4 1e5 3e5 1e6 3e6 1e7 3e7 1e8 3e8 1e9", fo, " ")
            lr = "noise.ring ="; lt = "noise.tail ="
            for (j = 1; j <= nfo; j++) {
                w2 = (2 * pi * fo[j]) ^ 2; white = 0; slow = 0; tail = 0
                for (k = 0; k < np; k++) {
                    st = interp(k, fo[j], 1); sr = interp(k, fo[j], 2)
                    white += h[k] ^ 2 * sw[k]
                    x = st - sr - sw[k]; if (x < 0) x = 0
                    slow += h[k] * sqrt(x)
                    tail += h[k] * sqrt(sr)
                }
                white /= np; slow /= np; tail /= np
                lring = (8 * white + 64 * slow ^ 2) / (2 * w2)
                ltail = 64 * tail ^ 2 / (2 * w2)
                lr = lr sprintf(" %.2f", 10 * lg(lring) / log(10))
                lt = lt sprintf(" %.2f", 10 * lg(ltail) / log(10))
            }
            printf "noise.fo = %.7g\n", f0
            l = "noise.foff ="; for (j = 1; j <= nfo; j++) l = l " " fo[j]; print l
            print lr; print lt
        }' || die "noise: the ring's spectra are missing or short (see $W/psd.log)"
    awk '{ f = f " " $1; s = s sprintf(" %.4g", $2); n++ }
         END { if (n < 10) exit 1; print "noise.cp.f =" f; print "noise.cp.s =" s }' "$W/cp_noise.txt" ||
        die "noise: the pump's spectrum is missing (see $W/cpnoise.log)"
    echo "noise.cp.code = $NOISE_CODE"
}

{
    echo "# Loop model parameters of corner $SIGNOFF_CORNER ($SIGNOFF_PROCESS, $VDD V, $TC C), measured by the model"
    echo "# bench (benches/model.sh) in ngspice on the schematics of this tree: generated, do not edit."
    echo "corner = $SIGNOFF_CORNER"
    echo "vdd = $VDD"
    echo "fref = 250e6"
    echo "temp = $TCI"
    echo "temp_far = $TFAR"
    [ -n "$TFAR2" ] && echo "temp_far2 = $TFAR2"
    echo "# ring: the loop's load (benches/ring_dut.sp), one full period from zero crossings of ph0 - ph4"
    echo "ring.vctrl = $(ring_vctrl)"
    for t in "${TEMPS[@]}"; do ring_rows "$t"; done
    echo "# pump: Iup, Idn (A, both positive) against vctrl; clamp: where code 63 held parks vctrl"
    cp_rows
    pfd_rows
    lpf_rows
    bias_rows
    echo "# random-jitter sources (estimates): ring and tail-filter resistor from ISF x .noise at band $NB,"
    echo "# vctrl $(calc "$NVFR * $VDD") V; pump .noise with both currents into vctrl"
    noise_rows
    echo "# reference floor: the specification's -150 dBc/Hz"
    echo "noise.ref = -150"
    echo "# divider, PFD, refbuf: NOT measured: the architecture's allocation of 0.4 ps as a floor at the"
    echo "# reference input; phase buffers: NOT measured: the allocation of 0.3 ps"
    echo "noise.div = -138"
    echo "noise.buf = 0.3e-12"
} >"$PARAMS"

# ================================================================ the model
[ -x "$MODEL" ] || die "the loop model $MODEL is not built (run make): $PARAMS is written, no figure"
MRC=0
"$MODEL" corner "$PARAMS" >"$W/pllmodel.out" 2>"$W/pllmodel.err" || MRC=$?
missing=0
for name in bw_min_mhz bw_max_mhz pm_min_deg lock_time_us rj_ps drift_pct kvco_drift_pct drift_fail; do
    line=$(grep -E "^$name = -?[0-9][0-9.eE+-]*$" "$W/pllmodel.out" || true)
    if [ -n "$line" ] && [ "$(printf '%s\n' "$line" | wc -l)" = 1 ]; then
        echo "$line"
    else
        echo "bench error: the model printed no single figure $name (see $W/pllmodel.out, $W/pllmodel.err)" >&2
        missing=1
    fi
done
[ "$MRC" = 0 ] || die "pllmodel exited $MRC (see $W/pllmodel.err)"
[ "$missing" = 0 ] || exit 1
