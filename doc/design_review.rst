===================
Design review table
===================

Each finding of the project's design reviews, with its severity, the test or run that shows it and
its state, one table a review round: the design review of the plan (DR-1 to DR-11), the second
review (cases 1 to 5), the review of the first loop (R-1 to R-12), the review of the revised plan
(R-13 to R-17), the held-out check against the source paper's Table 1 (R-18), the review of the
signed-off brief (R-19 to R-30), the review of the fractional and spread plan (F-1 to F-5) and the
review of the jitter room and the first fractional parts (F-6 to F-10, R-31 to R-35); then
the misses found since the reviews. "Schematic" figures come from transistor simulation in ngspice,
"model" figures from the loop model (bench model, an estimate where it says so). Every figure names
its run: a CI run by its commit, a record in doc/, or the runs ``signoff sim signoff/pll.toml BENCH
--corner C`` made while repairing each block on the tree of its change (2026-12-22) and the logic
bench with the fits of model/fits; the CI run that closes a change is named in the README. Where a
test does not exist yet the row says so.

Severity: "high", a row of the specification could be missed or a failure could pass signoff on the
product; "medium", a margin or a figure's meaning is at stake; "low", a statement, a record or a
convenience; each with its reason. State: "met", "fixed" or "done" with the figure and its run;
"open: pending (signoff/pending)", a figure not met or a row not built yet, with the figure known
today; "in progress", a repair under way, its figures entered when its run is made; "planned", a
mode not built yet.

Design review of the plan (DR-1 to DR-11)
=========================================

.. list-table::
   :header-rows: 1
   :widths: 8 22 14 28 28

   * - id
     - finding
     - severity
     - test or run that shows it
     - state
   * - DR-1
     - Kvco sign; loads starved by vctrl
     - high: positive feedback, ring stalls
     - ring bench prints kvco_bK_ghz_per_v for every band (local slope at VM); loop bench: the
       settling run locks only with the right sign; ``loop_sign`` row (loop.sign_ok, all-transistor
       cycles, now with at least half the expected charge); logic case dcount <= 0
     - met: kvco_bK > 0 in every band at every corner, hot and cold, 3.97 GHz/V at least (ring, tt
       ss ff; rows ring_kvco_b0..15); sign_ok = 1 at tt, ss, ff (loop); logic cases dcount_negative
       and dcount_flat give cal_fail (logic)
   * - DR-2
     - edge bands and out-of-range targets
     - high: false cal_fail, unflagged lock
     - logic cases refuse_n13/n20 (from reset and in lock), unreach_low, unreach_high, ff_n14_edge
       (bench logic, with the fits of tt, ss and ff in model/fits)
     - met: every case passes (logic: failures = 0 of 44 cases)
   * - DR-3
     - lock window inside the PFD reset; LOL count
     - high: wide every cycle, wrong LOL
     - pfd bench: rows pfd_wide_zero, pfd_wide_pos40, pfd_wide_neg40 at every corner, hot and cold;
       logic cases ``hold_*`` (N = 14..19 in lock, the pclk-to-reference phase swept over a pclk
       period with seeded jitter: no LOL; LOL count of fb edges over 64 cycles, 64 +/- 1, since
       ccd6c12, before it 16P +/- 1 pclk edges)
     - met: wide low at 0 ps, high at +40 and -40 ps at all six points (pfd, tt ss ff; CI run of
       5904302) with the reset into a gate capacitor, whose wide detector delays by a copy of the
       reset's inverter dl, not of the capacitor (doc/notes/pfd-reset-wire2.md); hold cases pass at
       every N and fit (logic)
   * - DR-4
     - phase spacing counts two buffers
     - high: spacing 3.3 ps at 3.5 sigma
     - ``phase_spacing`` row, 30 seeds, every corner
     - met: err_max_ps 1.40 tt, 1.83 ss, 1.38 ff against 3 ps (phases, 30 seeds x 8 pairs,
       schematic; CI run of 8296c0a)
   * - DR-5
     - Kvco counts before C1 settled
     - medium: Kvco count and trim biased
     - lpf bench: row lpf_preset (vctrl within 2 mV of the tap 10 ns after a preset step), now with
       the real pump biased and the vco input; the model presets both filter nodes through the
       ladder resistance that its bench measures
     - met: 1.46 mV worst (lpf, ss 105 C); the model carries lpf.ladder_r (bench model)
   * - DR-6
     - bandwidth budget left out terms
     - high: fc 4.77 MHz, under 5
     - ``bw_low``, ``bw_high``, ``phase_margin`` rows (model, after the logic's trim, every N)
     - met (model, bench model, tt ss ff): fc 5.78 to 7.15 MHz, PM 56.4 deg at least
   * - DR-7
     - closed loop on transistors does not fit CI
     - low: CI time, run time-out
     - the 10 ns all-transistor slice timed (doc/notes/loop-slice-timing.md); CI runs the split
       loop; ``make loop-full`` keeps the all-transistor settling run
     - done: a 9 ns all-transistor slice cost 152 s of CPU (33 ms a time point); the whole settling
       run would take about 2.3 hours a corner, so CI runs the split; ``make loop-full`` on the
       circuits of the CI runs of 5904302 and 50afa5d (tree a1d6d22), 60 to 67 CPU-minutes a corner:
       lock_err_ps 5.36 / 7.19 / 3.40 ps at tt / ss / ff (limit 10), full against split 1.6 to 3.0
       %, the model's replay against the full run 2.4 to 4.5 % (doc/loop-full.md)
   * - DR-8
     - jitter budget optimistic
     - high: jitter row missed
     - jitter estimate from the ring's impulse sensitivity and .noise (doc/jitter-budget.md);
       ``jitter`` row (model estimate, every source shaped by the loop)
     - met on the estimate after three attempts: 2.85 ps at ss, 2.36 tt, 2.09 ff against 3 ps (model
       estimate; CI run of 5904302; doc/notes/jitter-attempt-3.md); the stretch 2.5 ps is missed at
       ss
   * - DR-9
     - stopped reference ran vctrl to a rail; prescaler below 3 GHz
     - high: lock held, vctrl at a rail
     - cp clamp to 0.25..0.75 VDD; ``presc_fmin_cal`` row (2.6 GHz, every 0.2 GHz point from 2.6
       simulated); logic cases ``ref_stop_*`` (reference stops 1 us and returns)
     - presc_fmin_cal met (1.0 GHz, presc, every corner, hot and cold); ref_stop cases pass at every
       fit: lock and en_pump low within 1.72 to 2.25 reference periods, relock 2.53 to 2.74 us after
       the return (logic)
   * - DR-10
     - dump follower cannot follow the window
     - high: 13 ps of static offset
     - ``cp_track`` row: abs(v(dump) - v(vctrl)) <= 10 mV at VL, VM, VH, every code, the pump loaded
       by the lpf cell and the vco input
     - met: 4.38 to 9.19 mV (cp, tt ss ff, 0 and 105 C; CI run of 5904302) with C2 = 0.32 pF; C2 =
       0.175 pF had given 14.4 mV at ff 105 C (doc/notes/cp-track-c2.md)
   * - DR-11
     - bias wait equal to its budget; wrong first search step final
     - high: search could end bands off
     - ``bias_start`` row (1 us supply ramp, both temperatures), bias loaded by the vco and the
       pump; the sequencer waits for bias_ok and at least 0.2 us; logic cases late_bias and
       recount_off
     - met: bias_start 120 to 245 ns (bias, tt ss ff); late_bias and recount_off pass (logic)

Second review (cases 1 to 5)
============================

The finding is what held for the plan; the test or run is where the design handles it.

.. list-table::
   :header-rows: 1
   :widths: 8 22 14 28 28

   * - id
     - finding
     - severity
     - test or run that shows it
     - state
   * - case 1
     - the prescaler needs a rail-to-rail clock from the ring, and whatever drives it loads one
       phase more than the others
     - high: prescaler clock, unequal phase loads
     - the top level (spice/pll.sp) has eight divider-tap buffers, one on each ring node as inp: tap
       0 clocks the prescaler, taps 1 to 7 drive ``clk_load``, real gates equal to the prescaler's
       clock pin, so every ring node and every buffer output carries the same load (design review
       R-7); the ring bench and the loop's fit load the ring the same way
     - fixed in the circuit; the phases bench includes the taps and their loads: err_max_ps <= 1.83
       ps (CI run of 5904302)
   * - case 2
     - an exact pclk count over 16 reference cycles can read 16P +/- 1 in lock when the sampling
       instant sits on a pclk edge
     - high: false LOL in lock
     - the logic: LOL on a count outside 16P +/- 1, smaller errors left to ``wide``
       (rtl/lock_det.sv); since ccd6c12 the count is of fb edges over 64 cycles, 64 +/- 1, by the
       same handshake (F-10); logic cases ``hold_*`` sweep the pclk-to-reference phase over a pclk
       period with seeded jitter at N = 14..19
     - met: no LOL in any hold case (logic)
   * - case 3
     - the band is chosen once; a warm-up or supply drift at a fixed band can take vctrl out of its
       window
     - high: loop could lose lock hot
     - the ring's drift at a fixed band cut by the bias's falling branch (R-1); the model's drift
       cases calibrate at the corner's temperature and move to the far end of 0..105 C with codes
       frozen, every N
     - met (model, bench model): drift_pct 0.64 to 1.51 %, kvco_drift_pct 3.26 to 4.40 %, drift_fail
       0 at tt, ss, ff
   * - case 4
     - presets fought a live pump during calibration
     - medium: presets disturbed during calibration
     - pfd ``en``: low holds up and dn low (both pump currents to the dump) and the flops reset; row
       pfd_en_off; the logic holds en_pump low while a preset is on; the model presets through the
       measured ladder resistance with the released leakage
     - fixed (row pfd_en_off met at every corner; the model carries lpf.ladder_r and lpf.leak)
   * - case 5
     - a refused N sets no flag
     - high: a refusal raises no flag
     - the logic's register block refuses N outside 14..19: cal_fail set, lock low, the loop runs on
       at the old N until a valid N is written and calibrated; logic cases refuse_n13 and
       refuse_n20, from reset and in lock
     - met (logic)

Review of the first loop (R-1 to R-12)
======================================

.. list-table::
   :header-rows: 1
   :widths: 8 22 14 28 28

   * - id
     - finding
     - severity
     - test or run that shows it
     - state
   * - R-1
     - the ring drifted +25 % over 0..105 C at a fixed band
     - high: band calibrated cold fails hot
     - bias sums a falling-with-temperature branch (Vsg/R of a weak-inversion PMOS) with the beta
       multiplier's PTAT current (spice/bias.sp); model rows model_drift (drift_pct <= 3) and
       model_drift_fail (calibrate at the corner's temperature, move to the far end with codes
       frozen, N 14..19)
     - met (model, bench model, tt ss ff): drift_pct 0.63 / 1.47 / 1.24 %, drift_fail 0 at every
       corner; the ring bench's own figure over all 16 bands 0.93 / 1.51 / 1.21 % (schematic, not a
       row)
   * - R-2
     - no device had junction areas
     - high: every transistor figure optimistic
     - one per-fin source/drain geometry (spice/junction.inc, from the kit's layout rules: fin pitch
       and contacted gate pitch) on every device line; ``tests/junctions.sh`` (make test) fails on
       any device line without the four parameters or with another fin count, and on its own two
       planted cases; every transistor row rerun
     - met: every device line of spice/ and benches/ carries them (make test); every transistor
       bench was rerun on them (the CI run in the README)
   * - R-3
     - the ring's tails had no headroom
     - high: tuning and trim run out
     - tails at half the density with a wider V-to-I; ring row ring_tune (tune_min_pct >= 10) at
       every corner, hot and cold; loop row loop_trim (trim_clipped = 0)
     - met: tune_min_pct 13.7 % worst (ring, ss 0 C); tail node 0.163 V at ss 105 C; trim_clipped 0
       at tt ss ff (loop)
   * - R-4
     - the pump matched voltages, not currents
     - medium: about 5 ps static offset
     - a replica leg (one source and one sink unit, switches on) whose amplifiers hold its midpoint
       at vctrl by the source DAC's gate-line diode (spice/cp.sp); row cp_mismatch (<= 3 % over
       VL..VH and codes 20, 40, 63) at every corner, hot and cold
     - met: 0.74 to 1.04 % (cp, tt ss ff, 0 and 105 C), against 5.8 to 9.4 % before
   * - R-5
     - the released filter leaked into vctrl hot
     - high: 19 ps offset at 105 C
     - the released ladder is held at VDD/2 by two 50 kohm resistors, so no off switch sees a
       floating node (spice/lpf.sp); row lpf_leak (leak_na <= 10)
     - met: 0.34 to 2.42 nA (lpf, tt ss ff, 0 and 105 C), against 119 nA before
   * - R-6
     - bias noise through the tail mirror set the jitter
     - high: jitter estimate over 3 ps
     - tail-gate low-pass Rtf, Ctf with a bypass on ``bfast`` (spice/vco.sp); the logic keeps bfast
       high through start-up and the band search and releases it 16 cycles before the Kvco counts
       (logic case bfast_release); model rows jitter and lock_time
     - the filter and the logic's sequence are built; bfast_release passes (bench logic); lock_time
       met (model); jitter met at every corner on the estimate after the third attempt (2.85 ps at
       ss; model, CI run of 5904302)
   * - R-7
     - the divider taps loaded the two sides of each stage unequally
     - medium: alternating spacing error, 0.2 ps
     - eight divider-tap buffers, one on each ring node as inp, tap 0 clocking the prescaler and
       taps 1..7 driving ``clk_load``; each buffer's tail from its own resistor-fed diode
       (spice/pll.sp, spice/phbuf.sp); the phases bench
     - met: spacing with no mismatch <= 0.01 ps at every corner against up to 0.19 ps with four taps
       (a deck outside signoff, doc/notes/phbuf-tap-loads.md); the phases bench (30 seeds):
       err_max_ps 1.40 tt, 1.83 ss, 1.40 ff against 3 (row phase_spacing, schematic; CI run of
       5904302)
   * - R-8
     - the PFD's minimum reset was judged on the wider pulse
     - high: dead zone passes the row
     - pfd bench prints reset_min_ps (narrower of up and dn) and reset_max_ps (wider); rows
       pfd_reset_min (>= 30) and pfd_reset_max (<= 60)
     - met: 35.2 ps narrowest (ff 0 C), 50.2 ps widest (ss 105 C) (pfd, tt ss ff; CI run of
       5904302); at twice the wire load 36.9 and 53.6 ps (doc/notes/pfd-reset-wire2.md)
   * - R-9
     - bias_ok could read high with the bias dead
     - high: ready with the bias dead
     - comparators whose nodes sit on a resistor to vss (low at zero current) and a supply
       comparator (spice/bias.sp); the bias bench loads ibias with the vco's input and iunit with
       the pump's; rows bias_ok_dead, bias_ok_early, bias_iunit, bias_ibias
     - met at every corner, hot and cold (bias): bias_ok never high with the core dead, and on the
       1 us supply ramp rises 60 to 178 ns after both currents are within 5 % of final;
       bias_start 120 to 245 ns
   * - R-10
     - block benches did not load blocks with their next stage
     - high: cp_track over 10 mV hidden
     - cp bench: the lpf cell itself and the vco's vctrl input as vctrl's load; lpf bench: the real
       pump with bias on and the vco's input; bias bench: the vco's input and the cp cell
     - done: cp_track 4.4 to 9.2 mV with the real loads (cp, tt ss ff; CI run of 5904302)
   * - R-11
     - some figures could pass a broken loop
     - high: a broken loop passes rows
     - row loop_trim; spur on aligned locked cycles with the trend fitted with the tone; sign_ok
       needs at least half the expected charge; prescaler bench on every 0.2 GHz point of 2.6..6.0
       GHz with a dead output a failing point; measurement tests with unequal pulses, negative
       worsts and both orders; ``LOOP_*`` aids refused under signoff
     - done (loop, presc, make test); the shifted spans of sign_ok are three cycles each, not five,
       to leave aligned locked cycles for the spur inside ten cycles (doc/notes/loop-cycles-ten.md)
   * - R-12
     - CI took 34 to 53 minutes
     - low: CI time over its aim
     - loop first in signoff/pll.toml; settling and cycles side by side; cp without breakpoint
       windows; div at a 2 ps step with no duplicate retries
     - done: the CI run of 5904302 took 26.5 minutes; the loop bench (settling and cycles side by
       side) 9.6 to 10.5 minutes of wall time a corner, started 6 to 10 minutes in; cp 0.7 to 0.9
       minutes a point

Review of the revised plan (R-13 to R-17)
=========================================

.. list-table::
   :header-rows: 1
   :widths: 8 22 14 28 28

   * - id
     - finding
     - severity
     - test or run that shows it
     - state
   * - R-13
     - codes frozen over temperature moved the bandwidth with Kvco
     - high: fc and PM leave rows
     - row model_kvco_drift (kvco_drift_pct <= 10); the drift cases judge fc and PM at the far end
     - met (model, tt ss ff): kvco_drift_pct 3.76 / 3.28 / 4.15 %, drift_fail 0
   * - R-14
     - the overlap row did not bound the search residual
     - high: vctrl next to the clamp
     - ring row ring_step (step_max_pct <= 8); drift cases at every N 14..19
     - met: step_max_pct 5.5 % worst (ring, ff 0 C); drift_fail 0 (model)
   * - R-15
     - on reference loss the actions sat in the stopped domain
     - high: lock high, loop open
     - ``ref_lost`` from the pclk-domain watchdog forces en low, preset VM, divider reset, lock low
       and lol high at the outputs, sticky until the reference domain acknowledges it through a
       two-flop synchroniser (rtl/ref_watch.sv, rtl/pll_ctrl.sv); logic cases ``ref_stop_*``; flow
       rows with the clock groups
     - met in the logic bench: its cases pass with the fits of this tree (logic: 0 failures, CI run
       of 5904302); lock and en_pump low 1.72 to 2.25 reference periods after the first missing edge
       and relock 2.53 to 2.74 us after the reference returns were read on the fits before the third
       jitter attempt; the flow's timing with the clock groups: setup slack 56 ps (slow), hold 23 ps
       (fast), 0 route violations (flow; CI run of 5904302)
   * - R-16
     - a tail filter sized by its pole can leave the jitter unchanged
     - high: ring jitter about 3.5 ps
     - filter sized by Rtf Ctf^2 (Rtf 2.5 Mohm, Ctf 7.5 pF, a capacitor: no gate leakage); Rtf its
       own line of the jitter estimate (noise.tail of the model, doc/jitter-budget.md)
     - Rtf's line 0.22 ps at tt (estimate) against 1.05 ps with the first filter
       (doc/notes/ring-filter-noise.md)
   * - R-17
     - the CI budget did not add up
     - low: CI budget, not a row
     - CPU time of every bench, CI wall time in the README
     - met for the wall time and the sum: the CI run of 8296c0a took 1590 s (26.5 minutes) on 8
       cores and 169 CPU-minutes in all, build, tests and faults included (the plan: about 220 with
       the faults); the spec check 1207 s, the four faults 346 s side by side (README; earlier runs
       of 5904302 and 50afa5d: 1592 and 1764 s); still over the CPU column a job and shown out of
       reach (design note "CPU a job against the plan's column", three or more attempts a bench):
       div 3.0 to 3.3 CPU-minutes a point (plan 2), model 5.7 to 8.4 a corner (plan 5) in that run;
       phases 8.8 to 9.8 minutes of wall time a corner at load 10 (plan 8; 7.2 to 7.8 CPU-minutes at
       load 4 to 5) (pending: cpu-budget)

Held-out check against the source paper's Table 1 (R-18)
========================================================

Run on ASAP7 at tt, 25 C, outside the project.

.. list-table::
   :header-rows: 1
   :widths: 8 22 14 28 28

   * - id
     - finding
     - severity
     - test or run that shows it
     - state
   * - R-18
     - the flip-flop's output stage did not suppress the discharge
     - medium: margin on every counter input
     - the output stage rebuilt (node c precharged through b while the clock is low, stage 2's
       clocked foot shared; spice/tspc_dff.sp); bench dff (row dff_qb_droop <= 10 %, D held at 0 and
       1, 3 and 6 GHz, both clock phases) and presc row presc_node_droop
     - met: qb_droop_pct 6.97 to 8.13 % (dff, tt ss ff, 0 and 105 C), against 57.3 % for the old
       cell (tt, a run outside signoff); presc node droop 7.34 to 8.40 %; clk-to-q 8.6 to 14.0 ps

Review of the signed-off brief (R-19 to R-30)
=============================================

The design stood on the schematics (SIGNOFF PASS, 69 of 69 rows at tt, ss and ff, four faults
caught); these findings hide behind figures that pass. R-23 to R-29 are repaired on the tree of
the change that closes them; R-19 to R-22 and R-30 by the redesign of the vco, pump, filter and
pfd that follows them, each with a project row.

.. list-table::
   :header-rows: 1
   :widths: 8 22 14 28 28

   * - id
     - finding
     - severity
     - test or run that shows it
     - state
   * - R-19
     - the ring's V-to-I and its mirror reach all four tails unfiltered, and the jitter estimate has
       no line for them
     - high: jitter estimate 3.3 to 3.5 ps
     - model rj_ps with the V-to-I line and each source's share printed, every corner; the stretch
       row met (figure model.rj_ps with every line; project row rj_margin, <= 2.5 ps at every
       corner)
     - met: model.rj_ps with every line 1.483 ps tt, 1.905 ss, 1.321 ff (project row rj_margin,
       <= 2.5 ps; the specification's jitter row and its stretch met), each line's share printed
       (rj_ring_ps .. rj_buf_ps; largest at ss: ring 1.14, R 0.88, V-to-I 0.77 ps); model bench,
       tt ss ff, on the tree of the vco, lpf, pfd and pump changes (2026-12-23; the same figures
       in the CI run of 695db77). Before the redesign, every line counted: 2.582 / 3.245 / 2.261 ps. The attempts: design note "jitter:
       the quieter vctrl path, pump and ring"; the budget: doc/jitter-budget.md
   * - R-20
     - the pump's up/dn match holds only without device mismatch
     - high: seeded mismatch up to 10.9 %
     - cp bench: 20 fixed seeds of DELVTRAND at VL, VM, VH; row on the worst seed (cp mismatch <= 3
       %), every corner, hot and cold (figure cp.mismatch_seed_pct)
     - met: cp.mismatch_seed_pct 1.61 / 1.72 % (tt 0 / 105 C), 1.65 / 2.24 (ss), 1.59 / 1.61 (ff)
       (project row cp_mismatch_seeds, <= 3 %; 20 fixed seeds of DELVTRAND on every MOS device of
       the pump at VL, VM, VH and codes 20, 40, 63, each state's operating point); without mismatch
       the window's worst 0.08..0.88 % (row cp_mismatch); cp bench, tt ss ff, 0 and 105 C, on the
       tree of the pump's change (2026-12-23; the same figures in the CI run of 695db77). Units and replica in strong inversion (NMOS nfin 1
       and PMOS nfin 2 at l 800n, 2 Iunit a code), a full replica DAC; design notes "cp: up/dn match
       with device mismatch, and twice the pump current" and "cp: the dc run read the replica
       loop half settled (the VH mismatch hot)"
   * - R-21
     - the band map runs out at the top at ss 105 C
     - medium: residual and fc margin at top
     - ring bench prints f at VM of bands 0 and 15; a project row on each (figures
       ring.fvm_b15_min_ghz >= 4.75 and ring.fvm_b0_max_ghz <= 3.5)
     - met: f at VM of band 15 at least 4.989 GHz (ss 105 C), of band 0 at most 3.363 GHz (ff 105
       C) (project rows ring_band15 and ring_band0; ring, tt ss ff, 0 and 105 C; on the tree of the
       vco change, 2026-12-23); every range, overlap, step and drift row still met; design note
       "ring: the band map centred, on a ring of twice the size"
   * - R-22
     - the pump's low clamp trips next to VL at ss
     - high: clamp can bias dcount
     - cp bench seeds (R-20) also report the clamp's trip points; a row on the worst seed's distance
       to VL and VH (figure cp.clamp_margin_mv)
     - met: cp.clamp_margin_mv at least 10.25 mV (ss 105 C; 11.25 tt, 12.25 ff) over the 20 seeds
       (project row cp_clamp_margin, >= 0); the nominal trips 16.8..18.3 mV clear of VL and VH
       against 10.4 mV, four sigma of the comparators' offset by the mismatch rule; taps at 0.275 and
       0.725 VDD; cp bench, tt ss ff, 0 and 105 C, on the tree of the pump's change (2026-12-23);
       design note "cp: the low clamp tripped next to VL". Not run: a transient in which a clamp
       holds vctrl inside 0.25..0.75 VDD with the seeds
   * - R-23
     - loop_sign's expected charge assumes the typical unit current
     - high: a weak pump passes at ff
     - loop bench: sign_ok's expected charge from the corner's ratiometric unit current 0.6 VDD /
       (90 kohm x rs) / 10; hand check on a patched copy with a pump at 40 % of its current at ff:
       sign_ok = 0 (doc/notes/loop-sign-unit.md)
     - fixed: the unit current from spice/bias.sp's Rb and the corner's rs and VDD (0.47 / 0.37 /
       0.61 uA at tt / ss / ff); hand check, a copy with the pump at 40 % (iunit diode 25 fins), loop
       bench at ff: late and early charges 0.43 and 0.40 of the expected, sign_ok = 0 (the typical
       0.5 uA gave 0.53 and 0.49); on the tree sign_ok = 1 at tt, ss, ff (loop, schematic, tree of
       857a190; doc/notes/loop-sign-unit.md)
   * - R-24
     - the split settling run does not load bias and vctrl with their next stages
     - medium: split run at another bias point
     - loop bench: the split settling run loads ibias with the vco's own bias diode (16 fins) and
       vctrl with the vco's vctrl input; loop rows rerun at tt, ss, ff
     - fixed: decks loop-settle.sp, loop-settle-standin.sp and loop-replay-cp.sp load ibias and
       vctrl with the vco cell's own input (vco_in: Mdb 16 fins, the V-to-I and mirror); lock_err_ps
       6.099 / 8.143 / 4.438 ps at tt / ss / ff, as before to 0.03 fs at tt (loop, schematic, tree
       of 857a190)
   * - R-25
     - the logic bench runs on committed fits that nothing ties to the tree
     - high: stale fits judge a change
     - .ci/run compares each committed model/fits file with the CI run's model-bench parameters and
       fails on any difference, naming corner and key; tried once on a copy with a changed fit
     - fixed: model/check_fits.sh after the sign-off in .ci/run, with its own test in make test
       (tests/fits_check.sh: same, a value changed, a key added, a file missing); in the clone of the
       CI run of 04f5bbf, that step on its run folder: "fits: tt same, ss same, ff same"; with
       lpf.c2 of model/fits/ss.txt changed to 3.3e-13 it printed "fits: ss: key lpf.c2 differs:
       committed 3.3e-13, run 3.7202e-13" and exited 1, which ends .ci/run with status 1
   * - R-26
     - model_agreement compares the model with a run whose ring and divider are the model's own fit
     - medium: the row's meaning overstated
     - loop bench: the model replays the ten all-transistor cycles (row cycles_model,
       loop.cycles_model_err_pct <= 20 at every corner); model_agreement is worded as against the
       split run; doc/loop-full.md is the all-transistor comparison
     - fixed: cycles_model_err_pct 3.78 / 5.25 / 2.37 % at tt / ss / ff (limit 20; loop, schematic
       and model, tree of 857a190); its first run missed (23.3 % at tt by hand) until the model
       carried the pump's switching charge at each reset, cp.q0 (doc/notes/loop-cycles-replay-offset.md);
       model_agreement 2.01 / 1.81 / 1.37 % with it; the README and the datasheet's kind column say
       what each row compares; make loop-full rerun at tt (doc/loop-full.md): lock_err_ps 5.36 ps,
       full against split 3.03 %, the model against the full run 2.66 % (3.53 % before cp.q0); ss
       and ff not rerun
   * - R-27
     - two statements about runs are stale; a machine path in a committed file
     - low: stale statements, a machine path
     - README's statement about the commits after its CI run, benches/presc.sh's statement about its
       full-grid record, and no machine path in a committed file (the datasheet's run line)
     - fixed: the generators name a run by its label, and a run folder only by its path inside the
       project (doc/tools/runs.py, where); doc/wire-load.md's line edited to match; benches/presc.sh
       names its record (doc/notes/presc-full-scan.md, the R-18 flop, 2026-12-22); the README's
       statement rewritten with the CI run that closes the change
   * - R-28
     - the reference watchdog has no margin at one missing edge
     - high: one missing edge trips ref_lost
     - logic: the watchdog's margin; logic cases one missing reference edge (pclk swept, seeded
       jitter: no ref_lost) and two missing (ref_lost), in closed loop and with the loop open
     - fixed: while the loop is open (en low) the watchdog trips on a gap greater than its
       threshold (one pclk of margin); while it is closed on a gap at or over it, since the ring
       slows about 20 % over a missing edge (the PFD holds dn) and a greater-than trip let two
       missing edges pass at N 14 (doc/notes/logic-watchdog-two-missing.md); the loop state crosses
       into the pclk domain through a synchroniser. Logic bench (model fits of tt, ss, ff): 72
       cases, failures = 0; miss_one (N 14, 19, every fit, 24 phases): no ref_lost, lock back within
       0.52 us with band and code unchanged (lock falls on the PFD's cycle slip, as it must;
       doc/notes/logic-missing-edge-lol.md); miss_two: ref_lost every time, within 2.36 periods;
       miss_one_open (96 phases) and miss_two_open: no ref_lost and ref_lost; ref_stop: lock and en
       low 1.77 to 2.10 periods after the stop. A hole left: a four-period measurement read one
       pclk long near a coincidence raises the threshold by one (2 of 4320 sweep runs on
       placeholder fits, 0 of 8640 on the committed ones; the watchdog's header says so). The
       status on rdata is read in the clk_ref domain (ref_lost through its synchroniser; case
       status_sync). Flow: setup slack 0.0495 ns, hold 0.0224 ns, 0 violations
   * - R-29
     - writing the value already held drops lock for 2.8 us
     - high: lock drops on a rewrite
     - logic: a write of the value held, while locked with no cal_fail, does nothing; logic case:
       the same N written twice in lock, lock stays high
     - fixed: logic case rewrite_locked passes (lock high at every reference edge for 5 us after
       the rewrite; band, code, N and dcount unchanged); a rewrite while unlocked or with cal_fail
       still recalibrates (cases rewrite_unlocked, rewrite_refused: relock 2.43 and 2.42 us after
       the write); logic bench, model fits of tt, ss, ff
   * - R-30
     - the loop settles to a static phase offset that the plan does not allow and the model does not
       have
     - high: offset near the 10 ps row
     - loop bench prints the static offset apart from the settling residual; the model's replay
       settles to the same offset within 1 ps (figure loop.offset_ps, abs <= 4 ps at every corner)
     - met: loop.offset_ps +0.11 ps tt, -0.79 ss, -0.48 ff (project row loop_offset, abs <= 4 ps;
       was +6.1 / +8.1 / +4.4 ps), the model's replay within 0.55 / 0.80 / 0.06 ps of it (row
       loop_offset_model, <= 1 ps); loop bench, tt ss ff, on the tree of the vco, lpf, pfd and pump
       changes (2026-12-23; the same figures in the CI run of 695db77). Cause: the pump's source and sink saw different switching charge (the
       complements' edges); the pfd's upb and dnb drivers are skewed so the two windows match
       (design note "pfd: the static phase offset from the pump's steering"); the model carries the charge a reset delivers
       (cp.q0, measured after the gate lines settle: design note "pfd-cp-zero: the switching charge
       read before the pump's gate lines settled")

Review of the fractional and spread plan (F-1 to F-5)
=====================================================

The fractional mode's logic, model and pfd window are built; its transistor parts (phsel, the
divider's per-cycle ratio, the fractional loop cycles) and the spread mode are not. Figures as
defined in definitions, "Rows of the review of the signed-off brief and of the fractional and spread
modes"; model figures from the model bench on the tree of 2223454 (``make model-fits``, the
parameters that model/fits holds), logic figures from the logic bench on the same fits.

.. list-table::
   :header-rows: 1
   :widths: 8 22 14 28 28

   * - id
     - finding
     - severity
     - test or run that shows it
     - state
   * - F-1
     - the fractional LOL count expected N + c where the prescaler gives P
     - high: LOL after every fractional lock
     - logic cases at N.F 15.99 and 16.01 hold lock 100 us; model.frac_lock_fail = 0
     - met: the logic counts fb edges over 64 reference cycles, 64 +/- 1, in both modes (design
       note "logic: the calibration on N.F and loss of lock by an fb count"); logic cases
       frac_hold at 14.01, 15.99, 16.01 and 18.999 pass at tt, ss and ff (lock 0.40 to 0.51 us
       after the loop closes, held 100 us); frac_lock_fail 0 at tt, ss and ff (model)
   * - F-2
     - ``wide`` trips on the modulator's own error, so fractional lock is never declared at ff
     - high: fractional lock never declared at ff
     - pfd.frac_window_ps at every corner; model cases at ff, N.F 14.99 and 16.01, lock and hold 100
       us
     - met: the pfd's second window selected by frac_en (design note "pfd: the fractional wide
       window"): pfd.frac_window_ps 77 to 80 ps at tt, ss and ff, 0 and 105 C (pfd bench,
       schematic; row pfd_frac_window, 60..105.26 ps); the model bench's window 78 / 80 / 80 ps;
       frac_lock_fail 0 over the set of N.F at every corner (model)
   * - F-3
     - the quantisation budget was taken at the fastest ring
     - high: jitter 3.01 to 3.13 ps
     - model.frac_qn_ps and frac_rj_ps greatest over N.F from 14.06; fractional bw and PM rows
     - met: with the trim on N.F (F-6) frac_qn_ps 2.02 / 1.65 / 2.34 ps (tt / ss / ff, at 14.0625,
       a line) and frac_rj_ps 2.62 / 2.65 / 2.80 ps, an estimate (row frac_jitter, 3 ps); the
       quantisation line is over the plan's 1.8 ps at tt and ff and the total holds 3 ps by 0.2 ps
       at ff (model)
   * - F-4
     - the spread subtracted from F alone
     - high: output jumps to 5.0 GHz
     - model.ssc rows at N.F = 19.0 and 14.5; div.frac_bad_periods over every (c, a) pair
     - planned (the spread mode is not built yet)
   * - F-5
     - the modes' CI cost was not budgeted
     - low: CI time over its aim
     - CI wall time in the README, <= 30 min
     - open: pending row ci-wall-time (the README gives the last CI run's wall time and CPU)

Review of the jitter room and the first fractional parts (F-6 to F-10, R-31 to R-35)
===================================================================================

.. list-table::
   :header-rows: 1
   :widths: 8 22 14 28 28

   * - id
     - finding
     - severity
     - test or run that shows it
     - state
   * - F-6
     - the fractional trim breaks the phase margin row at ff
     - high: PM 48.3 deg at ff
     - rows frac_bw_low, frac_bw_high, frac_phase_margin and frac_jitter at every N.F of the set and
       every corner
     - met: the logic calibrates and trims on N.F with the integer K0 (no lower fractional fc):
       fc 8.32 to 9.58 MHz, PM at least 57.27 / 58.98 / 52.98 deg (tt / ss / ff); frac_rj_ps 2.62 /
       2.65 / 2.80 ps, an estimate (model)
   * - F-7
     - the fractional figures are taken at fractions where the modulator is idle
     - medium: the worst case understated
     - the model bench prints each fractional figure with the N.F where it is greatest
     - done: pllmodel frac runs the set of twenty N.F (the busy ends, 14.0625, 16.5, 17.3, k + 2^-10
       and k + 1 - 2^-10 for k = 14..18) and names where each figure is worst (model)
   * - F-8
     - MASH 1-1 with a one-LSB dither leaves tones at -40..-45 dBc
     - high: spur row missed
     - model.frac_spur_dbc (<= -50) greatest over the set with the taps' errors; the modulator's own
       tones with ideal taps
     - open: the modulator is MASH 1-1 on the word with a 6-bit dither (design note "frac_mod: the
       modulator's dither", its candidates and spur scan): its own largest tone with ideal taps
       -52.6 / -53.3 / -51.5 dBc (frac_tone_ideal_dbc, model); with the stated tap patterns at the
       3 ps spacing limit the row reads -34.2 / -34.2 / -34.1 dBc, the taps' tone at 18.999, which
       no modulator removes (design note "fractional spur: the stated tap patterns miss -50 dBc
       whatever the modulator does", three attempts); pending row pll:spec:frac_spur until the
       taps are measured
   * - F-9
     - the model's modulator is not the logic's
     - high: fractional figures not the product's
     - the model's test; the figures equal with either modulator
     - met: every fractional figure comes from cold starts under the Verilated logic and its own
       modulator (design note "loop model: how the fractional figures are made"); the model's copy
       pll::FracMod equals the Verilated frac_mod command for command over 2^16 fb cycles at 16
       words (the modulator's bench, case kat, in make test)
   * - F-10
     - the planned fractional LOL count is either blind or too tight
     - high: LOL in lock or a blind count
     - logic cases: lock held 100 us at 15.99 and 16.01 with the modulator running; a ring 3 % off
       in fractional mode raises LOL
     - met: the fb count over 64 reference cycles (F-1); frac_hold passes at 15.99 and 16.01 at every
       fit and frac_ring_off raises LOL 30 ns after the ring jumps 3 % (logic bench); there
       the ``wide`` rule trips first: no case shows the count rule alone in fractional mode
       (design note "logic bench: the fractional cases")
   * - R-31
     - the dump amplifier's offset becomes a switching charge that no seeded figure sees
     - high: static offset near 6.5 ps for a 3-sigma part
     - cp.offset_seed_ps at every corner, hot and cold
     - open: planned with the pump's repair (not built)
   * - R-32
     - the pump's own quiet current into vctrl is in no row and not in the model
     - medium: offset 0.75 to 1.5 ps unseen
     - cp.quiet_na at every corner, hot and cold; the model carries it
     - open: planned with the pump's repair (not built)
   * - R-33
     - cp_track is judged with drivers the PFD no longer has
     - medium: the row's margin unknown
     - cp_track with the PFD's own output stages at ff 0 C and 105 C
     - open: planned with the pump's repair (not built)
   * - R-34
     - the pump's switching-charge run accepts a run that has not settled
     - medium: cp.q0 read early
     - the bench's own test with a planted trend
     - open: planned with the pump's repair (not built)
   * - R-35
     - netlist comments whose reasons are false, and headers that narrate history
     - low: a statement
     - read at the release: every device comment true for its size
     - open: the pfd's netlist and the logic's headers are in the house style (this tree); the
       other netlists are not

Misses found since the reviews
==============================

Numbered here in order; each finding names the run that found it.

.. list-table::
   :header-rows: 1
   :widths: 8 22 14 28 28

   * - id
     - finding
     - severity
     - test or run that shows it
     - state
   * - miss 1
     - cp_track 14.4 mV at ff 105 C with C2 = C1/40; found by: CI run of 67ae169 (row cp_track)
     - high: cp_track row missed at ff
     - row cp_track; C2 0.32 pF (doc/notes/cp-track-c2.md)
     - met: 9.19 mV at ff 105 C (cp; CI run of 5904302), 9.17 mV at 0.3 fF (doc/wire-load.md)
   * - miss 2
     - model rows without a value at ff (the kick run NaN under KLU); found by: CI run of 67ae169
       (bench model)
     - low: a bench without a figure
     - the model bench at ff; solver retry (doc/notes/model-isf-klu-nan.md)
     - met: every model row at ff (CI run of 5904302)
   * - miss 3
     - pfd_reset_max 67.9 ps at ss 105 C at twice the wire; found by: make wire2 (row pfd_reset_max
       at cw 0.3 fF)
     - medium: reset margin at twice the wire
     - rows pfd_reset_min and pfd_reset_max at 0.15 and 0.3 fF (doc/notes/pfd-reset-wire2.md)
     - met: 35.2..50.2 ps at 0.15 fF (CI run of 5904302), 36.9..53.6 ps at 0.3 fF (doc/wire-load.md)
   * - miss 4
     - the loop's settling run stalled on the new pfd's reset release (tt, ff); found by: ``signoff
       sim`` of bench loop
     - low: a bench without a figure
     - rows lock_typical and lock_corners (doc/notes/loop-settle-en-stall.md)
     - met: 4.44..8.14 ps (loop; CI run of 5904302)
   * - miss 5
     - bias and phases benches gave no figure at 0.3 fF (bias tt 0 C, phases ff); found by: make
       wire2
     - low: wire-load record incomplete
     - benches bias and phases at 0.15 and 0.3 fF (doc/notes/bias-start-wire2-stall.md,
       phases-first-run-span.md)
     - met at both loads (doc/wire-load.md)
   * - miss 6
     - phbuf_power 136.1 uW at ff with rs 1.2, cs 1.15, 0 C; found by: make crossings (point
       rc_slow_ff)
     - low: a point outside the row's corner
     - row phbuf_power, held at tt by the configuration (the architecture budgets the buffer at tt)
     - listed: a point outside the row's corner (doc/crossings.md); 114.6 uW at tt 105 C (limit 130;
       CI run of 5904302)
   * - miss 7
     - datasheet: bias_ok as currents within 5 % of final; bandwidth undefined; early writes' loss
       unstated; offset rows' run misnamed; found by: a review of the datasheet
     - low: a statement
     - datasheet Pins, Modes, Registers; the generator's map
     - done: stated (this tree)
