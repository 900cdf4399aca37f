# cp: the low clamp tripped next to VL (design review R-22)

**What failed.** The clamp parked vctrl at 0.186 V at ss against VL at 0.20 V (16 mV), with a
comparator offset of about 15 mV sigma by the mismatch rule.

**Cause.** (1) Taps at 0.25 / 0.75 VDD, 35 mV from VL / VH, and inverters on the mirror's output: the
trip came where that output crossed the inverter's threshold, not where the pair was balanced (20 mV
of systematic offset at ss). (2) Pair 2 fins at 40n, loads 1 fin at 40n.

**Attempts.** (a) Taps 0.275 / 0.725 VDD, pair 16 fins at 160n, loads 8 fins at 160n, the inverters
kept: at tt 105 C both clamps were on at VL and VH (the dc run read 1304 % of mismatch: the clamps'
current), the longer devices' higher gain put the inverters' threshold farther from balance.
(b) A second stage that copies the mirror's diode against a unit current from the bias lines (Iunit,
each side's current at balance), then one inverter to the switch: trips 190.9 and 509.2 mV at tt 0 C
and 191.1 / 509.2 mV at tt 105 C against taps 192.5 / 507.5 mV (VL 210, VH 490 mV): 19 and 19 mV
clear. Offset by the mismatch rule: pair 1.06 mV a device, loads 1.5 mV: about 2.6 mV sigma, 4 sigma
10.4 mV.

**Runs.** cp bench, tt 105 C (schematic): nominal trips 191.08 / 509.18 mV, clamp_margin_mv 12.5
(seed 11) over the 20 seeds. The clamp current is 256 Iunit (twice the code-63 pump).

**Round 2.** The trips are now .dc sweeps of vctrl from VL down to 0.25 VDD and from VH up to
0.75 VDD, 0.5 mV a step (the seeds' on a copy of the clamps alone, checked against the whole pump's
nominal sweeps: 0.0000 mV apart at every corner and temperature; doc/notes/cp-dc-unsettled.md).
`signoff sim signoff/pll.toml cp --corner tt|ss|ff` (schematic): nominal trips 192.27 / 507.73 mV
(tt 0 C), 182.75 / 482.25 (ss), 202.25 / 532.75 (ff 0 C): 16.8 to 18.3 mV clear of VL and VH,
against 10.4 mV (4 sigma by the mismatch rule, design review R-22); over the 20 seeds
clamp_margin_mv 11.25 (tt), 10.58 and 10.25 (ss 0 / 105 C), 12.25 (ff), always seed 11. Every
seed's trip lies between VL and 0.25 VDD and between VH and 0.75 VDD (the sweeps' end checks).
