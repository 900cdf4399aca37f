* pfd-frac: the fractional wide window, the least error of either sign that sets wide with frac_en high
* By hand, in a folder with header.inc and values.inc (`.param tmax=2p`): ngspice -b benches/decks/pfd-frac.sp
.include header.inc
.include values.inc

.param err=40p
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfrac frac_en 0 {vdd}
* both inputs rise together at 0.3 ns (a zero-error cycle clears the state of the operating point)
* and fall at 0.6 ns (clears the latch); the trial's rise at 1.2 ns, latched by the fall at 3.2 ns
Vr rs 0 pwl(0 0 0.3n 0 0.32n {vdd} 0.6n {vdd} 0.62n 0 1.2n 0 1.22n {vdd} 3.2n {vdd} 3.22n 0)
Vf fs 0 pwl(0 0 0.3n 0 0.32n {vdd} 0.6n {vdd} 0.62n 0 {1.2n+err} 0 {1.22n+err} {vdd} {3.2n+err} {vdd} {3.22n+err} 0)
Rr rs rin 500
Rf fs fin 500
Xrb rin ref vdd 0 refbuf
Xfb fin fb vdd 0 refbuf
Xp ref fb en frac_en up upb dn dnb wide vdd 0 pfd

* loads: the cp's steering-switch gates
Nlu vc up vc vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}
Nlub vc upb vc vdd pmos_lvt l=20n nfin=12 asej={12*sdj_a} adej={12*sdj_a} psej={12*sdj_p} pdej={12*sdj_p}
Nld vc dn vc 0 nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}
Nldb vc dnb vc 0 nmos_lvt l=20n nfin=8 asej={8*sdj_a} adej={8*sdj_a} psej={8*sdj_p} pdej={8*sdj_p}
Vvc vc 0 {0.5*vdd}
.option method=trap
.csparam tmax={tmax}

.control
let tstop = 3.8e-9
let tread = 3.7e-9
let lowest = 40
let highest = 140
let signs = vector(2)
let signs[0] = 1
let signs[1] = -1
let windows = vector(2)
let wideset = 0
let tend = 0
let maxstep = 0
let side = 0
while side < 2
  let errsign = signs[side]
  let lo = lowest
  let hi = highest
  let trial = 0
  let searching = 1
  while searching
    * the two ends first, then bisection to 1 ps
    let trialerr = floor((lo + hi) / 2)
    if trial = 0
      let trialerr = lo
    end
    if trial = 1
      let trialerr = hi
    end
    let ev = errsign * trialerr * 1e-12
    alterparam err = $&ev
    * a trial that stalls (ngspice, at some errors, on a reference edge) is run again at half the step
    let maxstep = tmax
    let tend = 0
    while tend lt tstop - 1e-12
      reset
      tran 1p $&tstop 0 $&maxstep
      let tend = time[length(time) - 1]
      if tend lt tstop - 1e-12
        echo "STALL $&ev $&maxstep"
        destroy all
        let maxstep = maxstep / 2
        if maxstep lt tmax / 5
          echo "bench error: the transient at $&ev s stopped early at every step"
          quit 1
        end
      end
    end
    let half = 0.5 * v(vdd)[length(time) - 1]
    let wv = -1e30
    meas tran wv find v(wide) at=$&tread
    if wv < -1e29
      echo "bench error: no wide at $&ev s"
      quit 1
    end
    let wideset = wv gt half
    echo "TRIAL $&ev $&wideset"
    if trial = 0
      if wideset
        echo "bench error: wide is set at the lower end of the search, $&ev s"
        quit 1
      end
    end
    if trial = 1
      if wideset = 0
        echo "bench error: wide is not set at the upper end of the search, $&ev s"
        quit 1
      end
    end
    if trial > 1
      if wideset
        let hi = trialerr
      else
        let lo = trialerr
      end
    end
    let trial = trial + 1
    if trial > 1
      if hi - lo <= 1
        let searching = 0
      end
    end
    destroy all
  end
  let windows[side] = hi
  let side = side + 1
end
let pos = windows[0]
let neg = windows[1]
let frac_window = pos
if neg < pos
  let frac_window = neg
end
echo "WINDOWS $&pos $&neg"
echo "figure frac_window_ps = $&frac_window"
.endc
.end
