# logic: the band search repeated itself at the top of the range

**What was seen.** Logic bench, case cold_ss_n19 (model with the Verilated logic; input: a slow
corner parameters set of the model bench under development, not yet a committed fit): the loop
locked, but 3.57 us after reset against 2.9 us at the other N: at N = 19 the target (4.75 GHz)
lies above band 15 at VM at that corner, so the kept band's error was more than one band step and
the search ran a second time (design review DR-11), to end in band 15 again.

**Cause.** The repeat rule judged only the error against the band step; at either end of the
range no band is nearer, so repeating cannot help, and it spent 0.58 us of the 4 us lock budget.

**Fix.** rtl/seq.sv does not repeat when the kept band is 15 with its count under the target, or
band 0 with its count over it; the reach check after the Kvco counts judges such a target (DR-2).
A wrong step inside the range still repeats the search (case recount_off).

**Run.** `build/bin/logic-bench` with that set: cold_ss_n19 locks 2.87 us after reset (band 15,
code 26); every other case unchanged.
