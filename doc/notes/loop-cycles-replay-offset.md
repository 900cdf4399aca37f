# loop: the model's replay of the ten all-transistor cycles missed by 23 %: the pump's switching charge

**What failed.** The loop bench's new replay of the ten all-transistor cycles (run B: edges 0..4
aligned, 5..7 with the reference 15 ps late, 8..10 15 ps early; design review R-26) gave
cycles_model_err_pct = 23.3 % at tt (row limit 20 %), first tried by hand on the cycles run of the
loop bench at tt (tree of 0517bbe, schematic) with the parameters of model/fits/tt.txt and the
reference of run B. theta_tran(k) = t_fb - t_ref at the pfd's inputs was -0.14, 0.92, 2.23, 3.20,
4.14, -10.05, -6.79, -3.38, 29.46, 26.63, 22.45 ps; the model's -0.14, -0.13, -0.12, -0.12, -0.11,
-15.11, -12.21, -9.11, 23.57, 19.99, 15.59 ps. The difference grew by about 1 ps a cycle from the
first cycle on, in every span.

**Cause.** The transistors started in lock drift toward fb late: in run B vctrl falls by 0.21 mV
within the first cycle after the pump is enabled and the ring slows by 0.025 % (4.7440 GHz over run
A, 4.7428 GHz over the first 17 ns of run B). That is a net charge out of vctrl at zero phase
error, which the loop balances only with fb about 6 ps late: the static phase offset of design
review R-30 (the settling run ends at +6.1 ps at tt). The model's pump is its current tables alone
(Iup and Idn at DC, on for the PFD's pulses), so at zero error it delivers nothing and holds the
ring in lock. A deck with the pfd driving the pump at zero error and vctrl held at the lock voltage
(code 48, tt) gave -0.158 fC into vctrl a reset, the same in three consecutive cycles, and
-0.036 fC and -0.272 fC with fb 5 ps late and early: a slope of 23.6 uA (the pump's current at
code 48) and a zero at +6.7 ps. The two reset pulses differ by 0.94 ps (dn the wider), which is
-0.022 fC of it; the rest is the switches' charge injection and feedthrough and the dump node's
error, left for the repair of R-30.

**Fix.** The model carries that charge: the parameter cp.q0, the net charge one PFD reset delivers
into vctrl beyond the pump's tables, applied at each reset (model/loop.cpp; its static offset is
-cp.q0 / Icp, a known-answer test replay_carries_offset). It is measured by benches/decks/
pfd-cp-zero.sp: in the loop bench at the trim code and lock voltage (which also gives the replay's
pfd.reset, now with the pump as the pfd's load), in the model bench at code 40 and VM. With it the
same hand replay gave 4.9 %, and the loop bench at tt (tree of 857a190) cycles_model_err_pct =
3.78 % and model_err_pct = 2.01 % (was 4.36 % on the settling run without it). The circuits' offset
itself is not repaired here (signoff/pending, loop-offset).
