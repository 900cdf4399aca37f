#!/usr/bin/env bash
# Bench bias: start-up of the beta-multiplier bias (definitions: bias.start_ns; design review DR-11).
#
# The supply ramps from 0 to VDD in 1 us with en high (en follows the supply through 500 ohm and
# falls at 1.7 us with a 20 ps edge); ibias feeds a diode NMOS standing in for the vco's mirror
# input (nfin 8, l 40n: 0.3..0.45 V at 20 uA) and iunit feeds the cp's iunit diode (nfin 10, l 80n,
# as in spice/cp.sp).
# Figures (schematic, at the corner that signoff gives):
#   start_ns      bias_ok's last rising 50 % crossing minus the time the supply reaches 90 % (0.9 us);
#                 0 if bias_ok was already high then and stayed high
#   ibias_ua      current into the vco diode at 1.5 us
#   iunit_ua      current into the cp diode at 1.5 us
#   ibias_off_na  mean current into the vco diode 200..300 ns after en falls: en low turns all off
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
deck=$W/bias_start.sp
{
    deck_head "bias start-up: 1 us supply ramp, en high, then en low"
    cat <<'EOF2'
Vsup vdd 0 pwl(0 0 1u {vdd} 3u {vdd})
Ven ens 0 pwl(0 0 1u {vdd} 1.7u {vdd} 1.70002u 0)
Ren ens en 500
Xb en ibias iunit bias_ok vdd 0 bias
Vmib ibias ibm 0
Nvd ibm ibm 0 0 nmos_lvt l=40n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}
Vmiu iunit ium 0
Ncd ium ium 0 0 nmos_lvt l=80n nfin=10 asej={10*sdj_a} adej={10*sdj_a} psej={10*sdj_p} pdej={10*sdj_p}
Cok bias_ok 0 1f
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
meas tran trise when v(bias_ok)=$&half rise=last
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
let ibua = ib * 1e6
let iuua = iu * 1e6
let offna = iboff * 1e9
echo "figure start_ns = $&start"
echo "figure ibias_ua = $&ibua"
echo "figure iunit_ua = $&iuua"
echo "figure ibias_off_na = $&offna"
.endc
.end
EOF2
} >"$deck"
run_spice "$deck"
log=${deck%.sp}.log
print_figures "$log" 4
