# cp: up/dn mismatch of 5.6 to 6.7 % over the vctrl window (design review R-4)

**What failed.** The pump's row cp_mismatch (cp.updn_mismatch_window_pct <= 3 %) was pending: the
dc run of the pump (vctrl forced at VL, VM, VH, up alone then dn alone) gave 5.6 to 6.7 % at VL and
VH at tt 0 C (codes 20, 40, 63), 0.2 to 0.4 % at VM.

**Cause.** The dump follower matches the DAC drains' voltages between the two steering states, not
the currents of the source and the sink: each is a single device at 0.7 V whose current moves with its
drain voltage by about 0.45 % a millivolt of the midpoint (one unit fin of each in series, 4 Mohm
at the midpoint, tt 25 C). The PMOS gate line was a diode copy of the NMOS one, so it matched at one
vctrl only (the l = 82n trim of Mnpb put that point near VM). A second cause showed once the first
was gone: the steering switches were 4 fins. At ss 105 C the PMOS up switch dropped 87 mV at code 63
and VH (its gate drive is only v(ps), about 0.47 V there), which ate the source's 0.3 VDD of
headroom: -7.6 % at code 63, -0.8 % at code 20; the NMOS dn switch dropped 57 mV at VL and put the
sink near its edge.

**Fix.** spice/cp.sp: a replica leg, one source unit and one sink unit in series through switches
held on, whose midpoint rm is held at vctrl by two mirror-loaded transconductors (an NMOS pair and a
PMOS pair, so one works at each end of the window) that feed the node vbs of the source DAC's own
gate-line diode (Mpbs); the old PMOS line pbd now biases the tails and loads only (Mnpb back to
80n). Loop gain about 14, dominant pole at rm (Crm 50 fF), second at vbs (Cbs 0.2 pF). The PMOS
pair's output reaches vbs through a second mirror (Mqle..Mqlh): hot, vbs sits at 0.45 V and a PMOS
drain on it had no headroom (first version: rm 55 mV above vctrl at VL, 105 C, 3 % mismatch). The
steering switches are now 12 fins (PMOS) and 8 fins (NMOS); the pfd bench's loads follow.

**Run.** DC operating points of cp and bias outside the benches (codes 20, 40, 63 at VL, VM, VH, six
corners and temperatures), then the cp bench: `signoff sim signoff/pll.toml cp --corner tt|ss|ff`
(schematic, last runs with the cells of the tree at 01:46 UTC on 2026-12-22):
updn_mismatch_window_pct 0.78 (tt 0 C), 0.91 (tt 105 C), 0.74 (ss 0 C), 1.04 (ss 105 C), 0.78 (ff
0 C), 0.90 (ff 105 C); updn_mismatch_pct (VM, code 40) 0.26 to 0.34. A step of vctrl from VM to VH settles rm
to 1 mV in about 60 ns (slew 10 mV/ns, then a slow tail), with a small ringing (+-3 mV of rm, 0.15 %
of mismatch) after a VH to VL step at tt 105 C: a preset step, after which the pump is off anyway.
