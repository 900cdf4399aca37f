* model-lpf: the loop filter's admittance, its released leakage and its preset taps
*
* The lpf cell (spice/lpf.sp) alone, vctrl forced by Vx. Presets released: the leakage into vctrl at
* VM (op; positive raises vctrl): LEAK line; the AC admittance of vctrl to ground, Y = -i(vx) for
* 1 V, 20 points a decade over 10 kHz..1 GHz, to lpf_y.txt (Re, Im), which the model bench fits to
* Y = s C2 + s C1 / (1 + s R C1). With each preset on (VL 01, VM 10, VH 11), vctrl forced 10 mV
* either side of the tap's nominal level: the current and the R-C1 node rc (two op points, TAPA and
* TAPB lines: the tap's open-circuit voltage and source resistance into vctrl), and rc with 10 uA
* driven into it (TAPC: the source resistance into the R-C1 node; the test current goes into the
* lpf's internal node by its flattened name xlpf.rc, vctrl held). Used by benches/model.sh.
* By hand, in a run folder: header.inc (.include of signoff's corner header and of the cells) and
* values.inc (no per-run values: a comment line), then ngspice -b benches/decks/model-lpf.sp.
.include header.inc
.include values.inc
.csparam vdd0={vdd}
Vdd vdd 0 {vdd}
Xlpf vctrl pre1 pre0 vdd 0 lpf
Vp1 pre1 0 dc 0
Vp0 pre0 0 dc 0
Vx vctrl 0 dc {0.5*vdd} ac 1
Irc 0 xlpf.rc dc 0
.control
set wr_singlescale
* the taps' levels, 10 mV either side of VL, VM, VH (made before any analysis: in the const plot,
* seen from every plot)
let val = 0.30*vdd0 - 0.01
let vbl = 0.30*vdd0 + 0.01
let vam = 0.50*vdd0 - 0.01
let vbm = 0.50*vdd0 + 0.01
let vah = 0.70*vdd0 - 0.01
let vbh = 0.70*vdd0 + 0.01
* released: leakage into vctrl at VM (positive raises vctrl: it flows into Vx's + node)
op
let leak = i(vx)
echo "LEAK $&leak"
ac dec 20 1e4 1e9
let yr = real(-i(vx))
let yi = imag(-i(vx))
wrdata lpf_y.txt yr yi
* preset 0.30 VDD
alter vp1 dc = 0
alter vp0 dc = $&vdd0
alter vx dc = $&val
op
let ia = i(vx)
let ra = v(xlpf.rc)
echo "TAPA 0.30 $&val $&ia $&ra"
alter vx dc = $&vbl
op
let ib = i(vx)
let rb = v(xlpf.rc)
echo "TAPB 0.30 $&vbl $&ib $&rb"
alter irc dc = 10u
op
let rz = v(xlpf.rc)
echo "TAPC 0.30 $&rz"
alter irc dc = 0
* preset 0.50 VDD
alter vp1 dc = $&vdd0
alter vp0 dc = 0
alter vx dc = $&vam
op
let ia = i(vx)
let ra = v(xlpf.rc)
echo "TAPA 0.50 $&vam $&ia $&ra"
alter vx dc = $&vbm
op
let ib = i(vx)
let rb = v(xlpf.rc)
echo "TAPB 0.50 $&vbm $&ib $&rb"
alter irc dc = 10u
op
let rz = v(xlpf.rc)
echo "TAPC 0.50 $&rz"
alter irc dc = 0
* preset 0.70 VDD
alter vp1 dc = $&vdd0
alter vp0 dc = $&vdd0
alter vx dc = $&vah
op
let ia = i(vx)
let ra = v(xlpf.rc)
echo "TAPA 0.70 $&vah $&ia $&ra"
alter vx dc = $&vbh
op
let ib = i(vx)
let rb = v(xlpf.rc)
echo "TAPB 0.70 $&vbh $&ib $&rb"
alter irc dc = 10u
op
let rz = v(xlpf.rc)
echo "TAPC 0.70 $&rz"
alter irc dc = 0
echo "DECKEND 1"
.endc
.end
