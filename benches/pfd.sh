#!/usr/bin/env bash
# Bench pfd: reset pulse, wide flag and enable of the PFD (design review DR-3).
#
# ref: a 250 MHz source (20 ps edges) through 500 ohm and refbuf; fb: the same kind of source
# through 500 ohm and a second refbuf (an equal gate), shifted by the phase error. up, upb, dn,
# dnb are loaded by gates equal to the cp's steering switches (spice/cp.sp: PMOS nfin 12 on up and
# upb, NMOS nfin 8 on dn and dnb). Three reference cycles a case (edges at 1, 5, 9 ns; the third
# gives the same widths as the sixth to 0.1 fs at tt 0 C), largest step 2 ps (5 ps moved the widths
# by +0.5..0.8 ps, 10 ps by +3.5 ps); figures from the third cycle (schematic):
#   reset_min_ps the narrower of the up and the dn pulse at 0 ps error (50 % crossings) (design
#                review R-8: a dead zone on one side must not hide behind the other)
#   reset_max_ps the wider of the two
#   wide_zero    1 if wide is high at 0 ps error, else 0
#   wide_pos40   1 if wide is high with ref 40 ps ahead of fb, else 0
#   wide_neg40   1 if wide is high with ref 40 ps behind fb, else 0
#   en_off       1 if up and dn stay below 10 % of VDD while en is low with a 1 ns phase error
#   up_leads     1 if up is the wider pulse with ref ahead (sign check), else 0
# wide is read 1 ns before the end, a cycle after its last update (falling ref edge).
# The run's CPU and wall time go to pfd.txt in the run folder (design review R-12, R-17).
# pulse widths use ngspice .meas (trig/targ): the measurement tool has no pulse-width subcommand.
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
deck=$W/pfd_cases.sp
{
    deck_head "pfd: 0, +40 ps, -40 ps error, and en low with 1 ns error"
    cat <<'EOF'
.param err=0 enl=1
Vdd vdd 0 {vdd}
Ven en 0 {enl*vdd}
Vr rs 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Vf fs 0 pulse(0 {vdd} {1n+err} 20p 20p 1.98n 4n)
Rr rs rin 500
Rf fs fin 500
Xrb rin ref vdd 0 refbuf
Xfb fin fb vdd 0 refbuf
Xp ref fb en up upb dn dnb wide vdd 0 pfd
* loads: the cp's steering-switch gates
Nlu vc up vc vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}
Nlub vc upb vc vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}
Nld vc dn vc 0 nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}
Nldb vc dnb vc 0 nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}
Vvc vc 0 {0.5*vdd}
.option method=trap
.control
let half = 0
let lo = 0
foreach case 0 40p -40p 1n
  if $case eq 1n
    alterparam enl=0
  end
  alterparam err=$case
  reset
  tran 1p 13n 0 2p
  let tend = time[length(time) - 1]
  if tend lt 12.999e-9
    echo "bench error: the transient of case $case stopped early"
    quit 1
  end
  let half = 0.5 * v(vdd)[length(time) - 1]
  let lo = 0.1 * v(vdd)[length(time) - 1]
  meas tran wide_v find v(wide) at=12n
  if $case eq 0
    meas tran wup trig v(up) val=$&half rise=1 td=8.5n targ v(up) val=$&half fall=1 td=8.5n
    meas tran wdn trig v(dn) val=$&half rise=1 td=8.5n targ v(dn) val=$&half fall=1 td=8.5n
    let rmin = wup * 1e12
    let rmax = wdn * 1e12
    if wdn lt wup
      let rmin = wdn * 1e12
      let rmax = wup * 1e12
    end
    echo "figure reset_min_ps = $&rmin"
    echo "figure reset_max_ps = $&rmax"
    let wz = wide_v gt half
    echo "figure wide_zero = $&wz"
  end
  if $case eq 40p
    meas tran wup4 trig v(up) val=$&half rise=1 td=8.5n targ v(up) val=$&half fall=1 td=8.5n
    meas tran wdn4 trig v(dn) val=$&half rise=1 td=8.5n targ v(dn) val=$&half fall=1 td=8.5n
    let wp = wide_v gt half
    echo "figure wide_pos40 = $&wp"
    let ul = wup4 gt wdn4
    echo "figure up_leads = $&ul"
  end
  if $case eq -40p
    let wn = wide_v gt half
    echo "figure wide_neg40 = $&wn"
  end
  if $case eq 1n
    meas tran upmax max v(up) from=2n to=13n
    meas tran dnmax max v(dn) from=2n to=13n
    let eo = (upmax lt lo) and (dnmax lt lo)
    echo "figure en_off = $&eo"
  end
end
.endc
.end
EOF
} >"$deck"
TIMEFORMAT="pfd_cases: %U s user CPU, %R s wall"
{ time run_spice "$deck" 2>&3; } 3>&2 2>"$W/pfd.txt"
log=${deck%.sp}.log
print_figures "$log" 7
