# cp: the vctrl clamp pulled vctrl with the pump disabled

**What failed.** In the lpf preset bench with a disabled pump on vctrl (bias en low, so no current
on iunit), vctrl settled at 62 % of VDD on the VH preset instead of 68 %, and settle_mv read
20.9 mV (tt 105 C).

**Cause.** The clamp comparators take their tails from iunit. With no bias their outputs are
undefined, and the full-swing clamp switches (plain 2-fin devices from vctrl to a rail) could be
on, fighting the preset ladder.

**Fix.** Each clamp switch is in series with a current source from the pump's own bias lines
(128 unit fins, twice the code-63 pump current): with no current on iunit the clamps carry
nothing, and when biased they are a known, limited current. lpf settle_mv with the disabled pump
attached: 0.07 mV (tt 105 C). A transient with up held at code 63 stops vctrl at 0.524 V
(0.75 VDD = 0.525 V) and with dn held at 0.172 V (0.25 VDD = 0.175 V) at tt 25 C; both runs then
hit the time-step collapse of bias-timestep-collapse.md a few ns into the clamping.

**Run.** lpf bench at tt 105 C (schematic), and a clamp transient outside the benches (not kept).
