#!/usr/bin/env bash
# Bench lpf: preset settling and released leakage of the loop filter (design review DR-5, R-5, R-10).
#
# Loads (design review R-10): vctrl carries the pump with its bias on (en high, so the clamps work),
# idle as while a preset is on (the pfd's en low holds up and dn low: both currents go to the dump
# node), code 40, and the vco's vctrl input: its V-to-I stage (Mv, Rdeg, Mpa, Mpb, Mnb, their wire
# loads and Cw_vctrl) and its bias diode Mdb, which bias's ibias feeds, copied at run time from the vco
# cell of the netlist that signoff gives (as in the cp bench; the ring itself is not simulated).
#
# Run "settle": pre1:0 are driven from bench sources through inverters (20 ps edges) and step
# VL -> VH -> VL -> VM -> VH -> VM -> VL, 100 ns each. For every step, the error is
# abs(v(vctrl) 10 ns after the step - v(vctrl) 90 ns after it, at the end of that preset), i.e.
# against the tap's settled value (the taps settle with a time constant of ~2 ns).
#   settle_mv      greatest of those errors over the six steps (schematic)
#   vl_pct, vm_pct, vh_pct   settled vctrl at each preset, % of VDD (the ladder with its switches)
# Run "leak": the filter alone on vctrl, forced by a source at VL, VM, VH (a DC sweep), presets
# released (00); the loads stay off this node: their own currents would count as the filter's.
#   leak_na        greatest abs current into vctrl (definitions: lpf.leak_na) (schematic)
# Each run's CPU and wall time go to lpf.txt in the run folder (design review R-12, R-17: 1.5
# CPU-minutes a point).
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR

for c in lpf cp bias vco; do
    grep -q -i "^\.subckt $c " "$SIGNOFF_NETLIST" || die "the netlist has no cell $c (this bench loads the filter with cp, bias and vco)"
done

# steps: time (ns) and the preset word after it
STEPS="100 11 200 01 300 10 400 11 500 10 600 01"
TEND=700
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

# write_deck START [op]: START "op" begins the transient at its own operating point. Should the
# transient's operating point fail ("transient op failed", as at 0 C with the disabled pump in an
# earlier version; docs/notes/lpf-preset-edge-collapse.md) where a plain op of the same netlist
# converges: "opic" (the first retry) runs that op in a deck of its own (second argument op), writes
# its node voltages as .ic lines (wrnodev) and starts the transient from them (uic); "uic" (the last
# retry) starts with vctrl and rc at the VL tap voltage and every other node at 0 V.
# Time steps (design review R-12): the largest step is 200 ps; the sources' edges (PWL corners) set
# their own steps through the preset edges.
write_deck() {
    local start=$1 mode=${2:-tran} uic=""
    [ "$start" = op ] || uic=uic
{
    deck_head "lpf preset settling: VL VH VL VM VH VM VL, 100 ns each, pump (biased, idle) and vco input on vctrl"
    vco_input
    cat <<EOF2
Vdd vdd 0 {vdd}
Xlpf vctrl pre1 pre0 vdd 0 lpf
* pre through inverters
Vp1s p1s 0 pwl($(pre_pwl 1))
Vp0s p0s 0 pwl($(pre_pwl 0))
Np1p pre1 p1s vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np1n pre1 p1s 0 0 nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np0p pre0 p0s vdd vdd pmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
Np0n pre0 p0s 0 0 nmos_lvt l=20n nfin=2 asej={2*sdj_a} adej={2*sdj_a} psej={2*sdj_p} pdej={2*sdj_p}
* the pump, biased, idle (up, dn low), code 40 = 101000; the vco's input on vctrl and on bias's ibias
Xb vdd ibias iunit bias_ok vdd 0 bias
Xcp 0 vdd 0 vdd vdd 0 vdd 0 0 0 iunit vctrl vdd 0 cp
Xvi vctrl ibias vdd 0 vco_in
EOF2
    if [ "$start" = uic ]; then
        echo ".ic v(vctrl)={0.3*vdd} v(xlpf.rc)={0.3*vdd}"
    elif [ "$start" = opic ] && [ "$mode" = tran ]; then
        echo ".include $W/lpf_op.ic"
    else
        echo "* the operating point starts at the VL preset"
        echo ".nodeset v(vctrl)={0.3*vdd}"
    fi
    if [ "$mode" = op ]; then
        printf '.option method=trap\n.control\nop\nwrnodev %s\n.endc\n.end\n' "$W/lpf_op.ic"
        return
    fi
    cat <<EOF2
.option method=trap
.control
tran 5p ${TEND}n 0 200p $uic
rusage time
let tend = time[length(time) - 1]
if tend lt ${TEND}e-9 - 1e-13
  echo "bench error: the transient stopped early"
  quit 1
end
let worst = 0
EOF2
    set -- $STEPS
    while [ $# -gt 0 ]; do
        t=$1
        echo "meas tran a$t find v(vctrl) at=$((t + 10))n"
        echo "meas tran b$t find v(vctrl) at=$((t + 90))n"
        echo "let e = abs(a$t - b$t)"
        echo "if e gt worst"
        echo "  let worst = e"
        echo "end"
        shift 2
    done
    cat <<'EOF2'
let vdd0 = v(vdd)[length(time) - 1]
let vl = b600 / vdd0 * 100
let vm = b500 / vdd0 * 100
let vh = b400 / vdd0 * 100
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
: >"$W/lpf.txt"
TIMEFORMAT="lpf_settle: %U s user CPU, %R s wall"
{ time for start in op opic uic; do
    if [ $start = opic ]; then
        rm -f "$W/lpf_op.ic"
        write_deck opic op >"$W/lpf_op.sp"
        try_spice "$W/lpf_op.sp" && [ -s "$W/lpf_op.ic" ] || continue
    fi
    write_deck $start >"$deck"
    try_spice "$deck" && break
    mv "${deck%.sp}.fail.log" "${deck%.sp}.$start.fail.log"
    [ $start = uic ] && die "ngspice failed on $deck from the operating point and from uic (see ${log%.log}.*.fail.log)"
done 2>&3; } 3>&2 2>>"$W/lpf.txt"

# ---------------- run "leak" ----------------
ldeck=$W/lpf_leak.sp
{
    deck_head "lpf released leakage: vctrl forced at VL, VM, VH, presets off"
    cat <<'EOF2'
Vdd vdd 0 {vdd}
Xlpf vctrl 0 0 vdd 0 lpf
Vlvl lvl 0 0
Blv lv 0 v = (0.30 + 0.20 * v(lvl)) * vdd
* Vct (0 V, in series) reads the current into vctrl
Vct lv vctrl 0
.control
dc vlvl 0 2 1
rusage time
let il = i(vct)
let n = length(il)
if n ne 3
  echo "bench error: the sweep gave $&n points, not 3"
  quit 1
end
echo "leak at VL, VM, VH (A into vctrl): $&il"
let lna = vecmax(abs(il)) * 1e9
echo "figure leak_na = $&lna"
.endc
.end
EOF2
} >"$ldeck"
TIMEFORMAT="lpf_leak: %U s user CPU, %R s wall"
{ time run_spice "$ldeck" 2>&3; } 3>&2 2>>"$W/lpf.txt"
llog=${ldeck%.sp}.log

print_figures "$log" 4
print_figures "$llog" 1
