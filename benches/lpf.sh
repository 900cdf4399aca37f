#!/usr/bin/env bash
# Bench lpf: preset settling of the loop filter (design review DR-5).
#
# pre1:0 are driven from bench sources through inverters (20 ps edges) and step
# VL -> VH -> VL -> VM -> VH -> VM -> VL, 200 ns each. For every step, the error is
# abs(v(vctrl) 10 ns after the step - v(vctrl) at the end of that preset, 190 ns after it), i.e.
# against the tap's settled value. The pump's residual current: when the netlist holds cp and bias
# (cells of this bench), a disabled pump (bias en low, code 63, up and dn low) hangs on vctrl;
# otherwise none (figure pump_attached says which).
# Figures (schematic):
#   settle_mv      greatest of those errors over the six steps
#   vl_pct, vm_pct, vh_pct   settled vctrl at each preset, % of VDD (the ladder with its switches)
#   pump_attached            1 if the disabled pump was on vctrl, else 0
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR

if grep -q -i '^\.subckt cp ' "$SIGNOFF_NETLIST" && grep -q -i '^\.subckt bias ' "$SIGNOFF_NETLIST"; then
    PUMP=1
else
    PUMP=0
fi
# steps: time (ns) and the preset word after it
STEPS="200 11 400 01 600 10 800 11 1000 10 1200 01"
pre_pwl() { # pre_pwl BIT: the source that drives the inverter of pre BIT (inverted level)
    local b=$1 set=($STEPS) i t w lv prev out
    prev=$((b == 1 ? 0 : 1))     # start at 01 (VL)
    out="0 $((1 - prev))"
    for ((i = 0; i < ${#set[@]}; i += 2)); do
        t=${set[i]}
        w=${set[i + 1]}
        lv=${w:$((1 - b)):1}
        if [ "$lv" != "$prev" ]; then
            out="$out ${t}n $((1 - prev)) ${t}.02n $((1 - lv))"
        fi
        prev=$lv
    done
    echo "$out" | sed -e 's/ 1\b/ {vdd}/g'
}

# Time steps: the ASAP7 models stall ngspice's step control at the preset edges at 0 C when the
# step is over a few ps (docs/notes/lpf-preset-edge-collapse.md). The largest step is 50 ps; a
# bench source Vbrk (into its own resistor, tied to nothing else) puts breakpoints every 2 ps from
# 20 ps before to 600 ps after each preset edge (the select buffers' edges take ~150 ps).
brk_lines() {
    local t
    echo "Vbrk brk 0 pwl(0 0"
    for t in $(echo "$STEPS" | tr ' ' '\n' | sed -n '1~2p') 1400; do
        awk -v e="${t}e-9" -v k=0 'BEGIN { for (x = e - 20e-12; x < e + 600e-12 && x < 1400e-9; x += 2e-12)
            printf "+ %.6e %g\n", x, (k++ % 2) * 1e-3 }'
    done
    echo "+ )"
    echo "Rbrk brk 0 1k"
}

# write_deck START [op]: START "op" begins the transient at its own operating point. At 0 C with
# the disabled pump attached the transient's operating point can fail ("transient op failed", tt and
# ff) where a plain op of the same netlist converges: "opic" (the first retry) runs that op in a
# deck of its own (second argument op), writes its node voltages as .ic lines (wrnodev) and starts
# the transient from them (uic); "uic" (the last retry) starts with vctrl and rc at the VL tap
# voltage and every other node at 0 V, the supply on at t = 0. The first preset step is at 200 ns.
write_deck() {
    local start=$1 mode=${2:-tran} uic=""
    [ "$start" = op ] || uic=uic
{
    deck_head "lpf preset settling: VL VH VL VM VH VM VL, 200 ns each, then released"
    cat <<EOF2
Vdd vdd 0 {vdd}
Xlpf vctrl pre1 pre0 vdd 0 lpf
* pre through inverters; released (00) at 1400 ns
Vp1s p1s 0 pwl($(pre_pwl 1) 1400n {vdd} 1400.02n {vdd})
Vp0s p0s 0 pwl($(pre_pwl 0) 1400n 0 1400.02n {vdd})
Np1p pre1 p1s vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np1n pre1 p1s 0 0 nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np0p pre0 p0s vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np0n pre0 p0s 0 0 nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
EOF2
    if [ $PUMP = 1 ]; then
        cat <<'EOF2'
Xb 0 ibias iunit bias_ok vdd 0 bias
Nvd ibias ibias 0 0 nmos_lvt l=40n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}
Xcp 0 vdd 0 vdd vdd vdd vdd vdd vdd vdd iunit vctrl vdd 0 cp
EOF2
    fi
    brk_lines
    if [ "$start" = uic ]; then
        echo ".ic v(vctrl)={0.3*vdd} v(xlpf.rc)={0.3*vdd}"
    elif [ "$start" = opic ] && [ "$mode" = tran ]; then
        echo ".include $W/lpf_op.ic"
    else
        echo "* the operating point starts at the VL preset (at ff 0 C it does not converge from zero)"
        echo ".nodeset v(vctrl)={0.3*vdd}"
    fi
    if [ "$mode" = op ]; then
        printf '.option method=trap\n.control\nop\nwrnodev %s\n.endc\n.end\n' "$W/lpf_op.ic"
        return
    fi
    cat <<EOF2
.option method=trap
.control
tran 5p 1400n 0 0.05n $uic
let tend = time[length(time) - 1]
if tend lt 1399.9e-9
  echo "bench error: the transient stopped early"
  quit 1
end
let worst = 0
EOF2
    set -- $STEPS
    while [ $# -gt 0 ]; do
        t=$1
        echo "meas tran a$t find v(vctrl) at=$((t + 10))n"
        echo "meas tran b$t find v(vctrl) at=$((t + 190))n"
        echo "let e = abs(a$t - b$t)"
        echo "if e gt worst"
        echo "  let worst = e"
        echo "end"
        shift 2
    done
    cat <<'EOF2'
let vdd0 = v(vdd)[length(time) - 1]
let vl = b1200 / vdd0 * 100
let vm = b1000 / vdd0 * 100
let vh = b800 / vdd0 * 100
let smv = worst * 1e3
echo "figure settle_mv = $&smv"
echo "figure vl_pct = $&vl"
echo "figure vm_pct = $&vm"
echo "figure vh_pct = $&vh"
.endc
.end
EOF2
}
}

deck=$W/lpf_settle.sp
log=${deck%.sp}.log
for start in op opic uic; do
    if [ $start = opic ]; then
        rm -f "$W/lpf_op.ic"
        write_deck opic op >"$W/lpf_op.sp"
        try_spice "$W/lpf_op.sp" && [ -s "$W/lpf_op.ic" ] || continue
    fi
    write_deck $start >"$deck"
    try_spice "$deck" && break
    mv "${deck%.sp}.fail.log" "${deck%.sp}.$start.fail.log"
    [ $start = uic ] && die "ngspice failed on $deck from the operating point and from uic (see ${log%.log}.*.fail.log)"
done
print_figures "$log" 4
echo "pump_attached = $PUMP"
