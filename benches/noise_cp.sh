#!/bin/bash
# Noise of the pump for the jitter budget (an estimate). Run like a bench, in a corner's folder
# (SIGNOFF_HEADER; the cells cp and bias in SIGNOFF_NETLIST; SIGNOFF_DIR, SIGNOFF_VDD):
#   bash benches/noise_cp.sh [CODE]     (default 40: Icp about 20 uA)
# The pump at CODE, its iunit fed by bias, with up and dn both high (both currents steered into
# vctrl, as during the PFD's reset pulse in lock) and with both low (steered to the dump); vctrl
# held at VM through a noiseless 1 ohm resistor. .noise gives the short-circuit noise current into
# vctrl, 10 kHz..10 GHz, in cp_on.txt and cp_off.txt (frequency, S_i in A^2/Hz), and the pump's DC
# current into vctrl in each state in noise_cp.log. benches/jitter/budget reads cp_on.txt.

source "$(dirname "$0")/lib.sh"
for v in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
    [ -n "${!v:-}" ] || die "$v is not set"
done
CODE=${1:-40}
cd "$SIGNOFF_DIR"
declare -a cb
for b in 5 4 3 2 1 0; do cb[$b]=$(((CODE >> b) & 1)); done
{
    deck_head "noise: pump output noise current, code $CODE"
    cat <<EOF
Vdd vdd 0 {vdd}
Xbias vdd ibias iunit bias_ok vdd 0 bias
Nib ibias ibias 0 0 nmos_lvt l=40n nfin=16 asej={16*sdj_a} adej={16*sdj_a} psej={16*sdj_p} pdej={16*sdj_p}
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vc5 code5 0 {${cb[5]}*vdd}
Vc4 code4 0 {${cb[4]}*vdd}
Vc3 code3 0 {${cb[3]}*vdd}
Vc2 code2 0 {${cb[2]}*vdd}
Vc1 code1 0 {${cb[1]}*vdd}
Vc0 code0 0 {${cb[0]}*vdd}
Xcp up upb dn dnb code5 code4 code3 code2 code1 code0 iunit vctrl vdd 0 cp
Vvm vm 0 dc {0.5*vdd} ac 1
Rm vm vctrl 1 noisy=0
.control
op
let ion = v(vm)-v(vctrl)
echo "CPDC on \$&ion"
noise v(vctrl) Vvm dec 10 1e4 1e10
setplot noise1
let si = onoise_spectrum*onoise_spectrum
wrdata cp_on.txt si
destroy all
alter Vup dc = 0
alter Vupb dc = $SIGNOFF_VDD
alter Vdn dc = 0
alter Vdnb dc = $SIGNOFF_VDD
op
let ioff = v(vm)-v(vctrl)
echo "CPDC off \$&ioff"
noise v(vctrl) Vvm dec 10 1e4 1e10
setplot noise1
let si = onoise_spectrum*onoise_spectrum
wrdata cp_off.txt si
.endc
.end
EOF
} >noise_cp.sp
run_spice noise_cp.sp
[ -s cp_on.txt ] && [ -s cp_off.txt ] || die "noise_cp: no spectra"
echo "noise_cp: wrote cp_on.txt and cp_off.txt in $SIGNOFF_DIR"
