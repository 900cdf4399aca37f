# logic: how pll_ctrl's domains, sequence and counts work together

This note holds the reasoning that used to sit in the headers of rtl/pll_ctrl.sv, seq.sv,
lock_det.sv and pclk_count.sv (now edge_count.sv).

## Clock domains and crossings

| domain | clock | what runs there |
|---|---|---|
| reference | clk_ref, 250 MHz | seq, lock_det, regs, the reference sides of both count handshakes and of the word's handshake |
| pclk | the prescaler's output, which needs no reset and runs whenever the ring does | the calibration's pclk count, the watchdog ref_watch |
| fb | the divider's output, the reference's rate in lock, stopped while the divider is held in reset | frac_mod, the lock detector's fb count |

Single bits cross through two-flop synchronisers (sync2ff). Into pclk go the reference marker
ref_tog, the acknowledge, rate_tog and the loop state en_seq, which sets the watchdog's margin
(design review R-28). Into clk_ref goes ref_lost. The counts and the word cross by toggle
handshakes. rst_n is asserted asynchronously in every domain and released through a reset
synchroniser in each. bias_ok and wide are synchronised into the reference domain.

## The reference watchdog's override

ref_lost is a pclk flop. It forces en_pump low, pre to VM, rstb_div low, lock low and lol high
through gates at the pins, because the reference domain cannot act while its clock is stopped
(design review R-15). The sequencer takes over the same levels once it has seen ref_lost, before it
acknowledges it, so the release of the override changes nothing. A refused write of N reads as
cal_fail and holds lock low (second review, case 5). The status read on rdata is the reference
domain's own. ref_lost there is the synchronised lost_s, and lock and lol are the detector's gated
by it, so no pclk bit reaches rdata raw (design note "logic: the status register read the
pclk-domain ref_lost without a synchroniser").

## The word and the divider's counts

The word N.F and the mode reach frac_mod by its toggle handshake, taken while the divider is in
reset (design note "frac_mod: the word's handshake stalls while fb is stopped"). In integer mode
(F = 0 and frac_en low) p and s are the sequencer's, step is 0 and the modulator is held, so the
pins are those of the integer logic. In fractional mode p and s are the sequencer's until the
modulator has taken the word after the divider's release. From then on they come from the
modulator's fb flops, and P, S and step change one fb edge after the reload. frac_en is the mode of
the word in use and changes only while the divider is in reset.

## The sequencer

| state | what it does |
|---|---|
| bias | bfast high, loop open (en low, preset VM), divider in reset; waits for bias_ok and at least BIAS_WAIT cycles |
| search | four binary steps: each sets the next band bit, waits STEP_WAIT cycles, counts pclk (S = 0, so ring / 4) over SEARCH_WINDOW cycles and keeps the bit if the count is not above 4 N.F; then the found band and its upper neighbour (the lower one for band 15) are counted again at VM and the nearer kept |
| repeat | if the kept band's error exceeds one band step (the two recounts' difference), a step read a ring that was not ready and the search runs once more (DR-11); not at either end of the range, where the reach check judges the target |
| filter | bfast low for FILTER_WAIT cycles before the Kvco counts (R-6) |
| kvco | preset VL, wait KVCO_WAIT, count over KVCO_WINDOW; the same at VH; dcount = count(VH) - count(VL) |
| check | cal_fail if dcount <= 0 or 32 N.F is not inside [count(VL) + 2, count(VH) - 2] (DR-2) |
| trim | code = round(K0 N.F / dcount); outside 20..63 cal_fail, and the code reads the clipped value |
| closed | presets released, en high, divider running: lock_det runs |
| fail | loop open, preset VM, cal_fail: never a silent lock |
| lost | ref_lost seen: loop open, preset VM, divider reset, acknowledged to the pclk domain; the search starts again when ref_lost falls (R-15) |

A valid write of N, F or the mode starts the search again from any state but bias and lost.

## The count handshake

A mark toggles req. The counted side sees the toggle through its synchroniser. At its first edge
that sees the change, it stores the edges since the previous mark in `held`, restarts (that edge is
the first of the new window) and returns the toggle. When the returned toggle has passed the
reference side's synchroniser, `held` has been stable for at least two edges of each clock. It
stays stable until the next mark, so the reference side takes it without sampling a changing
value. Both ends of a window pass the same synchroniser, and the sampling instant may fall on an
edge at either end, so a count is exact to +/- 1. This is why the lock detector allows 64 +/- 1
fb edges and the old rule allowed 16P +/- 1 pclk edges.
