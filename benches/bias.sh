#!/usr/bin/env bash
# Bench bias: start-up of the bias block into its real loads (definitions: bias.start_ns; design review
# DR-11, R-9).
#
# Loads, as in the loop: ibias feeds the vco's input as spice/vco.sp has it (the diode Mdb, the
# tail-gate filter Rtf, Ctf (a capacitor) and its bypass Mbyp, and the gates of the tails' fixed
# shares Mtf0..3 and Mrtf, their drains held at 0.2 V), copied at run time from spice/vco.sp, with
# bfast high as the logic holds it through start-up; the ring itself is left out (it would need a
# 2 ps step over 2 us). iunit feeds the real pump (spice/cp.sp) at code 40, up and dn off, vctrl held
# at VM.
# Run 1: the supply ramps from 0 to VDD in 1 us with en high (en follows the supply through 500 ohm
# and falls at 1.7 us with a 20 ps edge).
# Run 2: the same supply ramp with en high and the bias core held dead (its gate lines vbn at vss
# and x2 at vdd, each through 1 kohm), so that no current starts: bias_ok must read low all along
# (R-9: no leakage-set ready). ibias into the vco's input as in run 1, iunit into 10 kohm (the
# pump is left out: a dead bias feeds it nothing, and an operating point of this state did not
# converge at 0 C).
# Figures (schematic, at the corner that signoff gives):
#   start_ns      bias_ok's last rising 50 % crossing minus the time the supply reaches 90 % (0.9 us);
#                 0 if bias_ok was already high then and stayed high
#   ibias_ua      current delivered into the vco's input at 1.5 us
#   iunit_ua      current delivered into the pump's iunit at 1.5 us
#   iunit_err_pct iunit_ua against its design value 0.6 VDD / (90 kohm x rs), in %
#   ibias_off_na  mean current into the vco's input 200..300 ns after en falls: en low turns all off
#   settle_ns     the last time either delivered current is outside 5 % of its value at 1.5 us,
#                 minus 0.9 us
#   ok_lead_ns    settle_ns minus bias_ok's first rising 50 % crossing (of the present supply) after
#                 0.9 us; positive when bias_ok rose while a current was still outside 5 %
#   ok_early      1 if bias_ok was high (over 50 % of the present supply, supply over 0.3 V) at any
#                 time before both currents were within 5 % of final, else 0
#   ok_when_dead  1 if bias_ok is over half the present supply at any time in run 2 with the supply
#                 over 0.3 V (core dead, en high), else 0
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
[ -n "${SIGNOFF_RS:-}" ] || die "SIGNOFF_RS is not set: run this bench through signoff"
W=$SIGNOFF_DIR

# the vco's input devices, copied from the vco as it stands (device lines renamed as signoff does)
vin=$W/vco_input.sp
{
    echo "* the vco's input: diode, tail-gate filter, bypass and the tails' fixed-share gates (from spice/vco.sp)"
    echo ".subckt vco_input ibias bfast tl vdd vss"
    grep -E '^(Mdb|Rtf|Ctf|Mbyp|Cibf|Cw_ibias) ' "$ROOT/spice/vco.sp" | sed -E 's/^M/NM/; s/ \$ .*$//'
    grep -E '^(Mtf[0-3]|Mrtf) ' "$ROOT/spice/vco.sp" | sed -E 's/^M/NM/; s/ \$ .*$//' |
        awk '{ $2 = "tl"; print }'
    echo ".ends vco_input"
} >"$vin"
for d in NMdb Rtf Ctf NMbyp NMtf0 NMtf1 NMtf2 NMtf3 NMrtf; do
    grep -q "^$d " "$vin" || die "bias: the vco input device ${d#N} is not in spice/vco.sp"
done

loads() {
    cat <<EOF
.include $vin
Vmib ibias ibm 0
Xvin ibm vdd tl vdd 0 vco_input
Etl tl 0 vdd 0 0.3
Vmiu iunit ium 0
Evc vctrl 0 vdd 0 0.5
Xcp 0 vdd 0 vdd vdd 0 vdd 0 0 0 ium vctrl vdd 0 cp
Cok bias_ok 0 1f
EOF
}

deck=$W/bias_start.sp
{
    deck_head "bias start-up into the vco's input and the pump: 1 us supply ramp, en high, then en low"
    cat <<'EOF2'
Vsup vdd 0 pwl(0 0 1u {vdd} 3u {vdd})
Ven ens 0 pwl(0 0 1u {vdd} 1.7u {vdd} 1.70002u 0)
Ren ens en 500
Xb en ibias iunit bias_ok vdd 0 bias
EOF2
    loads
    cat <<EOF2
.option method=trap
.control
tran 0.1n 2.0u 0 0.05n
let tend = time[length(time) - 1]
if tend lt 1.999e-6
  echo "bench error: the transient stopped early"
  quit 1
end
meas tran vok find v(bias_ok) at=1.69u
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran trise when v(bias_ok)=\$&half rise=last
meas tran ib find i(vmib) at=1.5u
meas tran iu find i(vmiu) at=1.5u
meas tran iboff avg i(vmib) from=1.9u to=2.0u
if vok lt 0.9 * v(vdd)[length(time) - 1]
  echo "bench error: bias_ok is not high before en falls"
  quit 1
end
let start = (trise - 0.9e-6) * 1e9
if start lt 0
  let start = 0
end
* settling of the delivered currents: the last time before 1.6 us that either is 5 % off its value at 1.5 us
let eb = abs(i(vmib) / ib - 1) - 0.05
let eu = abs(i(vmiu) / iu - 1) - 0.05
let ew = eb
let k = 0
while k < length(time)
  if eu[k] > ew[k]
    let ew[k] = eu[k]
  end
  let k = k + 1
end
let tset = 0
let k = 0
while k < length(time)
  if time[k] lt 1.6e-6
    if ew[k] gt 0
      let tset = time[k]
    end
  end
  let k = k + 1
end
* bias_ok high (over half the present supply, the supply over 0.3 V) before tset
let early = 0
let k = 0
while k < length(time)
  if time[k] lt tset
    if v(vdd)[k] gt 0.3
      if v(bias_ok)[k] gt 0.5 * v(vdd)[k]
        let early = 1
      end
    end
  end
  let k = k + 1
end
let okh = v(bias_ok) - 0.5 * v(vdd)
meas tran tok when okh=0 rise=1 td=0.9u
let settle = (tset - 0.9e-6) * 1e9
let lead = (tset - tok) * 1e9
let ibua = ib * 1e6
let iuua = iu * 1e6
let iuerr = 100 * (iu / (0.6 * $SIGNOFF_VDD / (90e3 * $SIGNOFF_RS)) - 1)
let offna = iboff * 1e9
echo "figure start_ns = \$&start"
echo "figure ibias_ua = \$&ibua"
echo "figure iunit_ua = \$&iuua"
echo "figure iunit_err_pct = \$&iuerr"
echo "figure ibias_off_na = \$&offna"
echo "figure settle_ns = \$&settle"
echo "figure ok_lead_ns = \$&lead"
echo "figure ok_early = \$&early"
.endc
.end
EOF2
} >"$deck"
run_spice "$deck"

dead=$W/bias_dead.sp
{
    deck_head "bias with its core held dead on a 1 us supply ramp, en high: bias_ok must read low"
    cat <<EOF2
.include $vin
Vsup vdd 0 pwl(0 0 1u {vdd} 1.4u {vdd})
Ren vdd en 500
Xb en ibias iunit bias_ok vdd 0 bias
Vkn kn 0 0
Rkn kn xb.vbn 1k
Rkp vdd xb.x2 1k
Vmib ibias ibm 0
Xvin ibm vdd tl vdd 0 vco_input
Etl tl 0 vdd 0 0.3
Vmiu iunit ium 0
Riu ium 0 10k
Cok bias_ok 0 1f
.option method=trap
.control
tran 0.1n 1.4u 0 0.05n
let tend = time[length(time) - 1]
if tend lt 1.399e-6
  echo "bench error: the transient stopped early"
  quit 1
end
let okd = 0
let k = 0
while k < length(time)
  if v(vdd)[k] gt 0.3
    if v(bias_ok)[k] gt 0.5 * v(vdd)[k]
      let okd = 1
    end
  end
  let k = k + 1
end
meas tran ibd find i(vmib) at=1.3u
meas tran iud find i(vmiu) at=1.3u
let ibdn = ibd * 1e9
let iudn = iud * 1e9
echo "figure ok_when_dead = \$&okd"
echo "dead: ibias \$&ibdn nA, iunit \$&iudn nA at 1.3 us"
.endc
.end
EOF2
} >"$dead"
run_spice "$dead"
print_figures "${deck%.sp}.log" 8
print_figures "${dead%.sp}.log" 1
