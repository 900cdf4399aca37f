# ring bench: its first point after a band step, and a deck of its own beside the model's

**What failed.** The ring bench measured each point in a fixed window after 150 ps of settling,
band steps included, with up to four band lines changing at once (bands 0 to 15 in order); the
model bench had found that a band step takes 0.6 ns to settle to 0.04 % in Gray order and about
1.4 ns otherwise (3.0 % short 0.7 ns after a step from band 3 to 13), so the ring bench's first
point of a band could be off by a few %. The two benches also each wrote their own ring deck
(pin sources, schedule, crossings) around benches/ring_dut.sp.

**Fix.** One plain deck, benches/decks/ring-table.sp, for both: bands in Gray order, 0.5 ns after a
band step, 60 ps after a vctrl step, then one full period from three zero crossings of
ph0 - ph4 (the transient paused at each), at 5 ps steps with KLU; the model bench gives it six
vctrl points, the ring bench four (VL, VM - dv, VM + dv, VH), and the deck computes the ring
bench's figures from those four. Tail voltage and supply currents are means over the measured
period instead of the fixed window.

**What moved** (ff, 0 C and 105 C, schematic, `signoff sim signoff/pll.toml ring --corner ff`,
old bench against new): fmax_ghz -0.65 % and -0.62 % (band 15 at VH, 7.1 GHz: 5 ps steps are
28 a period there, the old bench's 3 ps steps 47; f reads low by the step), f475_ghz -0.3 %,
tune_min_pct -1.9 % and -1.4 %, step_max_pct -2.9 % and -0.9 % (the first point of a band and
the vctrl lag), kvco_bK within +-1.2 %, overlap_min_pct -0.4 % and +0.4 %, fmin_ghz -0.06 %,
fvm_b8_ghz -0.02 % and +0.05 %, powers within 0.5 %, the filter's four figures unchanged. Every
row keeps its verdict (phbuf_power was missed at ff before and after: 157 and 169 uW).
