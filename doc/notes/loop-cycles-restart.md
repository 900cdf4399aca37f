# loop bench: run B restarted from run A's end with uic lost the ring's phase

**What failed.** The cycles run of the loop bench was cut from fourteen to ten reference cycles
(design review R-17), and run B now goes on from run A's last state instead of simulating run A's
9 ns again: run A writes its node voltages at its end (wrnodev) and run B includes them. With the
same start as run A (`tran ... uic`), run B's first fb edge came 161 ps after the one predicted
from run A (tt, 25 C, band 14, code 34, schematic): the ring ran at 4.23 GHz for the first 0.5 ns
against 4.70 GHz at run A's end, so the reference meant to be aligned was far off, and the loop
spent the ten cycles pulling in (sign_ok 0, spur -38.9 dBc).

**Cause.** wrnodev writes the circuit's nodes, not the internal nodes of the BSIM-CMG devices (each
has a drain node `#di` and a thermal node `#t`). With uic those start from 0 V, so every device
starts from a state it was never in and the ring's phase nodes take a kick. A small check on the
ring alone (benches/ring_dut.sp at tt: 3 ns, then 1.5 ns from its end state) showed it: with uic an
extra edge 34 ps in and every later edge off; without uic the restarted run's edges at 0.034,
0.247, 0.460 and 0.672 ns matched the unbroken run's at 3.034, 3.247, 3.460 and 3.672 ns to
within 0.01 ps.

**Fix.** Run B starts without uic: the initial solution holds every written node at its value and
solves only the internal ones, which is run A's last time point. Run A keeps uic (it starts from
the operating point of the loop with the divider's clock load in the divider's place, and its
measurements begin 1.5 ns in). Nothing in a block changed.

**Runs.** `signoff sim signoff/pll.toml loop --corner tt` (run A, run B with uic), then run B
by hand from the same run folder without uic; the ring check by hand with the corner's header.
