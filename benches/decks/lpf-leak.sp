* lpf: released leakage, vctrl forced at VL, VM, VH, presets off
*
* The second deck of the lpf bench (benches/lpf.sh): the filter alone on vctrl, forced by a source
* at lev0, lev0 + levstep and lev0 + 2 levstep of VDD (VL, VM, VH; a DC sweep of three points),
* presets released (00); the loads stay off this node: their own currents would count as the
* filter's. Prints "figure leak_na = VALUE": the greatest abs current into vctrl (definitions:
* lpf.leak_na).
* By hand, in a folder of its own: header.inc (the corner's header and the cells) and values.inc,
* for example
*     .param lev0=0.30 levstep=0.20
* then `ngspice -b benches/decks/lpf-leak.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Xlpf vctrl 0 0 vdd 0 lpf
Vlvl lvl 0 0
Blv lv 0 v = (lev0 + levstep * v(lvl)) * vdd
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
