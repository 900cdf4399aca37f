# ring bench: the transient stalled on a vctrl step at ff, 0 C

**What failed.** `signoff sim signoff/pll.toml ring --corner ff` (schematic): the 0 C run stopped
with "Timestep too small; time = 9.4795e-09 ... trouble with node vctrl". That is in band 2, at a
vctrl step of the bench's PWL. The bench then exited non-zero: it had found "the transient stopped
short" and the failed measures. The 105 C run of the same corner passed.

**Cause.** vctrl was driven through 500 ohm straight onto the V-to-I gate. Its only capacitance
was the gate and cw, so the pin had a time constant of about 1 ps. The 20 ps PWL corners then
drove the step control down to nothing against the BSIM-CMG gate charge.

**Fix.** The bench puts 20 fF of pin wiring ({20f*cs}) on vctrl and on each band pin, next to the
500 ohm source. That is a 10 ps pole: it rounds the corners and settles to 0.1 % in 70 ps, well
inside each point's 200 ps settling time. In the loop, vctrl carries the filter's C2 (0.35 pF), so
the bare pin was the odd case. benches/noise.sh drives vctrl the same way.
