* loop replay-lpf: the loop filter's admittance and its released leakage
*
* For the loop model's replay (the fourth step of the loop bench, benches/loop.sh): the filter cell
* released (both presets low), vctrl forced at VM by Vx. The leakage into vctrl at VM (LEAK in the
* log; positive raises vctrl) from the operating point, and the admittance of vctrl to ground from
* 10 kHz to 1 GHz (replay_lpf_y.txt: frequency, real and imaginary part), which the bench fits to
* Y = s C2 + s C1 / (1 + s R C1).
* By hand: header.inc (corner and cells) and an empty values.inc, then
* `ngspice -b benches/decks/loop-replay-lpf.sp`.
.include header.inc
.include values.inc

Vdd vdd 0 {vdd}
Xlpf vctrl 0 0 vdd 0 lpf
Vx vctrl 0 dc {0.5*vdd} ac 1

.control
set wr_singlescale
* released: leakage into vctrl at VM (positive raises vctrl: it flows into Vx's + node)
op
let leak = i(vx)
echo "LEAK $&leak"
* admittance of vctrl to ground: Y = -i(vx) for 1 V
ac dec 20 1e4 1e9
let yr = real(-i(vx))
let yi = imag(-i(vx))
wrdata replay_lpf_y.txt yr yi
echo "DECKEND 1"
.endc
.end
