# flow: one shared tie cell per polarity made detailed routing slower

**What failed.** Every register of the logic resets asynchronously and maps to DFFASRHQNx1, whose
unused asynchronous set pin is tied high; the flow gives each such pin its own tie cell (279 tie
cells). Skipping the flow's tie fan-out repair (SKIP_REPAIR_TIE_FANOUT = 1, with the synthesis's
single tie cell per polarity) was meant to remove 278 cells and nets from pin access. On the
25 % core with two threads (flow/run.sh by hand, a copy of this tree), the detailed router's first
pass left 561 violations after 6:00 CPU-minutes, against 448 after 4:03 with a tie cell per pin;
the run was stopped there.

**Cause.** The one tie net reaches every flip-flop of the block: a net of about 280 pins whose
global route spans the whole core, so each routing tile holds a piece of it next to the pins it
must reach, on the crowded M2.

**Fix.** The tie fan-out repair stays on (a short two-pin net beside each flip-flop). Removing the
tie cells needs flip-flops without the set pin, a change of the logic, not of the flow.
