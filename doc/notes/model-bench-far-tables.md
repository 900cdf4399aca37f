# model bench: the ring at the far ends of 0..105 C, for the drift rows' bands only

The model bench measures the ring's whole table (16 bands at six vctrl points) at the corner's own
temperature, as before. At the far end of 0..105 C (both ends at tt) it now measures only the bands
that the drift figures and cases read, plus the few bands that keep each of them swept as in the
corner's table. The bench first writes the parameters with the corner's tables alone, and
`pllmodel bands` on that file cold-starts N = 14..19 under the logic exactly as `pllmodel corner`
does, up to the drift cases' freeze. It prints the band of each lock point and of each freeze. Those
bands are measured at the far ends, one worker a temperature, and the parameters file is written
again with them. The model's parameters format allows a far end's table to hold any of the bands,
and the ring throws, naming the key, when a query needs a band that its temperature lacks.

## Why these bands are enough

We read every use of the ring's tables in model/ and tb/. A temperature other than the corner's is
reached in exactly two places, both in `pllmodel corner`:

- drift_pct and kvco_drift_pct read f and Kvco at VM at 0 and 105 C for the band of each N's lock
  point (1 us after the lock flag);
- each drift case freezes the codes and ramps the temperature to a far end. While frozen, the
  ring, the divider and the lock point use the frozen band, even if the logic changes its own pins
  (a LOL would fail the case anyway). The freeze comes 1 us after the lock point for the case to
  temp_far and at the lock point for the case to temp_far2.

Everything else runs at the corner's temperature: the cold starts, the lock points and the jitter
estimate (`corner`, `noise`), the fractional runs (`frac`) and the replay. The logic bench
(tb/logic_bench.cpp, on the committed fits) never moves the temperature: its ring_at reads the
fit's own temp, and its scale and tilt act on whatever tables are present. tb/frac_mod_bench.cpp
and tb/trim_div_bench.cpp do not use the ring. No case calibrates at a far end, so a band that the
calibration would pick there is never read. `pllmodel bands` takes corner's own steps and lists
both the lock-point band and the frozen band of each N (they were equal at every N of tt, ss and
ff). If a later change reads another band at a far end, the model stops with "ring: missing key
ring.f.tT.bB" instead of giving a figure.

| corner | bands read at the far ends | measured there (Gray order from band 0) |
|---|---|---|
| tt (25 C; 0 and 105 C) | 3 5 6 8 9 10 | 0 1 3 2 6 7 5 14 10 11 9 8 |
| ss (105 C; 0 C) | 6 8 10 11 13 14 | 0 2 6 13 15 14 10 11 9 8 |
| ff (0 C; 105 C) | 1 3 5 6 7 8 | 0 1 3 2 6 7 5 8 |

## Why the extra bands

The deck (benches/decks/ring-table.sp) sweeps vctrl up in one band and down in the next, and a
point read 60 ps plus half a period after its vctrl step still lags its settled value. An upward
sweep reads low and a downward one high. The first build of this change measured only the listed
bands in Gray order. A band whose place in that shorter list had the other parity than in the
whole order then ran the other way than in the corner's table, and the drift figures moved by more
than the table's accuracy (the tree of 7572f38 with that subset, not committed; `signoff sim
signoff/pll.toml model --corner tt` and `--corner ss`, schematic):

| figure | tt before | tt, listed bands only | ss before | ss, listed bands only |
|---|---|---|---|---|
| drift_pct | 1.1729 | 1.0971 | 2.1172 | 2.0640 |
| kvco_drift_pct | 1.4385 | 1.4341 | 0.6847 | 2.8553 |

The far points of the bands that changed direction (6 and 10 at tt, 10, 11 and 14 at ss) moved by
up to 0.4 % (tt band 6) and 1.5 % (ss band 14). Those that kept it moved by 0.07 % at most, and
0.15 % at the first point after a step of three band lines. The first band of such a run also starts
right after its own band step at 0.8 ns, with no settling, and its VL point read 1.1 % low at tt
105 C and 2.0 % low at ss 0 C. Because ss and ff compare their far table with the corner's own,
the direction must be the corner table's. So the bench starts at band 0 as the corner's table does,
and it puts a band's Gray predecessor before it where the band would otherwise fall on the other
parity.

The lag was measured by hand on band 10 at tt 105 C, schematic: `ngspice -b
benches/decks/ring-table.sp` in copies of the tt run's 105 C folder, at the bench's points and 5 ps
steps, with bseq 10 10 10 and 5 ns after the band step, then bseq 10 10 with 2 ns after each vctrl
step, then bseq 10 10 with 40 and with 120 ns after the band step. After 5 ns in the band, a
downward and an upward sweep at the bench's 60 ps differ by 0.63 % at 0.35 VDD, 0.64 % at 0.45, 0.49 % at 0.55 and 0.29 % at 0.65.
With 2 ns after each vctrl step they differ by 0.11, 0.08, 0.07 and 0.06 %. A downward sweep after
40 ns and after 120 ns in the band agrees within 0.03 %, so nothing slower drifts. The lag is a
property of every table that the bench writes, the corner's included. It is larger than the 0.2 %
that "model bench: how its block runs were made fast enough" found in band 15 at tt 25 C. Settling
it out would take about 2 ns more a point, some 700 CPU-seconds a table, far more than this change
saves, so it was left as it is.

## Cost

`signoff sim signoff/pll.toml model --corner C`, one corner at a time, two workers, CPU as user
plus system time of /usr/bin/time (schematic runs; the machine shared with one other run of up to
three ngspice, load 1 to 4 on 8 cores):

| corner | before (7f746f6) | after (f923156) | after (13371e7, same parameters) |
|---|---|---|---|
| tt | 647.9 CPU-s, 348 s wall | 590.2 CPU-s, 320 s wall | 602.6 CPU-s, 331 s wall |
| ss | 445.6 CPU-s, 258 s wall | 432.7 CPU-s, 305 s wall | 400.9 CPU-s, 287 s wall |
| ff | 625.9 CPU-s, 345 s wall | 619.4 CPU-s, 452 s wall | |

The bench keeps no CPU time of its own decks. From its run folders' file times (the first file
written to the last, one ngspice each) the far tables took 127 and 153 s at tt and 128 s at ss
before. After, they took 109 and 120 s at tt (12 bands), 85 s at ss (10 bands) and 83 s at ff
(8 bands), while the corner's own tables took 123 to 163 s. For a figure free of the machine's
other load, each far-end deck of both trees was run again by hand in a copy of its run folder,
before and after side by side on an otherwise idle machine (the same points as the bench's, to the
last digit):

| far-end table | before: bands, CPU-s | after: bands, CPU-s | saved |
|---|---|---|---|
| tt, 105 C | 16, 136.8 | 12, 106.4 | 30.4 |
| tt, 0 C | 16, 138.5 | 12, 96.4 | 42.1 |
| ss, 0 C | 16, 118.5 | 10, 74.6 | 43.9 |
| ff, 105 C | 16, 132.9 | 8, 70.5 | 62.4 |

So the bench saves about 73 CPU-seconds at tt, 44 at ss and 62 at ff, and about 6 CPU-minutes in
CI, which runs it at the three corners and again for the planted fault. `pllmodel bands` costs
0.3 s. Two whole runs of the same tree differ by up to 30 CPU-seconds on this shared machine, more
than the saving at ss and ff, which is why the decks were timed again on their own. The wall time
shrinks at tt and grows at ss and ff (by 30 to 110 s), because the far table now waits for every
other run, the noise chain (185 s at ff) included.

## What moved

Every figure that the bench prints, before against after (f923156), schematic, model:

| figure | tt | ss | ff |
|---|---|---|---|
| bw_min_mhz, bw_max_mhz | 8.8105, 9.0999 (same) | 8.3182, 8.7256 (same) | 9.3927, 9.5477 (same) |
| pm_min_deg | 57.271 (same) | 58.987 (same) | 52.977 (same) |
| lock_time_us | 2.6170 (same) | 2.7250 (same) | 2.6290 (same) |
| rj_ps | 1.4832 (same) | 1.9052 (same) | 1.3214 (same) |
| rj_ring_ps .. rj_buf_ps | every line the same | every line the same | every line the same |
| drift_pct | 1.1729 to 1.1710 | 2.1172 to 2.1024 | 0.7596 (same) |
| kvco_drift_pct | 1.4385 to 1.5793 | 0.6847 to 0.6404 | 2.0393 (same) |
| drift_fail | 0 (same) | 0 (same) | 0 (same) |

Only the drift figures move, because only the far tables changed. Their points of the listed bands
are within 0.06 % of the full tables' at tt, 0.16 % at ss and 0.21 % at ff. The largest is the
first point of a band after a step of three band lines (ss band 13 after 6, ff band 8 after 5).
kvco_drift_pct moves most, because the local slope at VM comes from points 70 mV apart, so a
0.02 % change in one of them moves Kvco by about 0.2 %. The corner's own table, every other
parameter and the drift cases' verdicts are the same. The ff "before" run was made in a copy of
the tree of 7f746f6, and its parameters are the old model/fits/ff.txt to the last digit.

`pllmodel frac` fails before and after on the missing pfd.wide_window_frac, so the bench prints no
fractional figure. With that key added by hand at 70 ps, `pllmodel frac` on the tt parameters of
7f746f6 (its own binary) and of this change printed the same lines but the CPU ones.

## Checks that were run

- model_test: 37 passed, 0 failed, with three new tests. A far band that is missing throws at 105,
  60, 10, 0, -5 and 110 C, and a present one at 65 C is the mean of its two table points, as from
  the complete set. The parameters' check needs every band at temp. `corner` on the far ends cut
  to the bands that `bands` lists runs to the end, and without one of them it stops naming it.
- `pllmodel corner` on each committed fit (tt, ss, ff) cut to its listed bands printed the same
  lines as on the complete fit. On the complete tt fit it printed the same lines as 7f746f6's
  binary.
- logic-bench on the three fits printed the same 72 cases as 7f746f6's, and the same again on the
  fits cut to the listed bands.
- model/fits/tt.txt, ss.txt and ff.txt are this change's bench parameters (f923156). `make
  model-fits` was not run as such (it runs the three corners side by side); each corner's file
  was taken from the run above. The base tree's tt and ss runs reproduced the old fits to the last
  digit.

Not run: the bench at the crossings, `signoff run`, the planted fault's three corners and
`make model-fits` itself.
