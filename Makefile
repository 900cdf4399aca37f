# megrim-phase build.  `make` builds the measurement tool, `make test` runs the project's tests,
# `make loop` runs the typical-corner closed loop and prints the datasheet table.
CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BIN      := build/bin

.PHONY: all setup test loop loop-full loop-compare presc-full signoff clean plots datasheet wire2 wire2-doc crossings crossings-doc
all: setup $(BIN)/pllmeas $(BIN)/jitter-budget

# Debian packages the build and the benches use; installed when missing (root, as on the project's
# machines). The EDA tools (ngspice 45, signoff, Verilator, Icarus, Yosys) and the ASAP7 kit come with
# the machine image.
DEB_PKGS := g++ make gawk patch python3-matplotlib
setup:
	@missing=""; for p in $(DEB_PKGS); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; fi
	@for t in ngspice signoff verilator iverilog vvp yosys openroad; do command -v $$t >/dev/null || { echo "setup: $$t is not installed" >&2; exit 1; }; done

include meas/meas.mk
include rtl/rtl.mk
include tb/tb.mk
include model/model.mk

# The jitter budget's integrator (an estimate; doc/jitter-budget.md).
$(BIN)/jitter-budget: benches/jitter/budget.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

test: all meas-test
	bash tests/junctions.sh
	bash tests/fits_check.sh

loop: all
	signoff sim signoff/pll.toml loop --corner tt
	@cat build/signoff/pll.sim.loop/spec/table.md

signoff: all
	signoff run signoff/pll.toml

clean:
	rm -rf build

# The all-transistor settling run of the loop, at the typical corner unless LOOP_FULL_CORNER names
# others (e.g. ss,ff: one ngspice a corner, two side by side). Design review DR-7: over an hour a
# corner, never in CI; its cost: doc/notes/loop-slice-timing.md; its record: doc/loop-full.md.
# It runs past the loop bench's 60-minute time-out (67 minutes at tt on the tree of a1d6d22):
# through a copy of the configuration in build/ (not under signoff/, so CI never runs it) with
# patience = 5 (every time-out five times).
LOOP_FULL_CORNER ?= tt
loop-full: all
	@mkdir -p build
	awk '{ print } /^include = / && !done { print "patience = 5"; done = 1 }' signoff/pll.toml >build/loop-full.toml
	LOOP_FULL=1 signoff sim build/loop-full.toml loop --corner $(LOOP_FULL_CORNER) -j 2

# The all-transistor settling run against the split run and the loop model at the typical corner
# (benches/loop_compare.sh): LOOP_FULL_DIR is the folder of a loop-full run (its own build folder,
# build/signoff/loop-full.sim.loop), LOOP_SPLIT_DIR that of `make loop` in
# this tree; the comparison's files go to LOOP_SPLIT_DIR/compare.
LOOP_FULL_DIR  ?= build/signoff/loop-full.sim.loop/spec/loop/tt
LOOP_SPLIT_DIR ?= build/signoff/pll.sim.loop/spec/loop/tt
loop-compare: all
	bash benches/loop_compare.sh $(LOOP_FULL_DIR) $(LOOP_SPLIT_DIR)

# The prescaler bench on every grid point from 1.0 to 10.0 GHz (the check of the interval that the
# bench's default run rests on), at each corner; its record is doc/notes/presc-full-scan.md.
presc-full: all
	for c in tt ss ff; do PRESC_FULL=1 signoff sim signoff/pll.toml presc --corner $$c || exit 1; done

# The logic through the stock OpenROAD flow on ASAP7 (flow/run.sh, one core, never part of `make`):
# a routed block under build/flow/ and its timing at slow and fast. layout-png renders that run's
# GDS into doc/plots/layout.png (klayout in $PYTHON_EXE; by hand, never in CI).
.PHONY: flow layout-png
flow:
	bash flow/run.sh
layout-png:
	bash flow/run.sh --png

# ---------------------------------------------------------------------------------------------
# Docs from a run. RUN is a folder that `signoff run` writes (each bench at each corner in
# RUN/BENCH/<corner>[_temp_<T>], values.csv and table.md at its top); RUN_LABEL names it in every
# plot and generated table (default: the folder and the date of its values.csv). Debian's python3
# and python3-matplotlib (make setup), not another interpreter on the PATH.
PY        := /usr/bin/python3
RUN       ?= build/signoff/pll/spec
RUN_LABEL ?=
J         ?= 1

# doc/plots/*.png: tuning curves (tt, ss, ff), lock transient, phase noise by source (the model's
# `pllmodel noise` table), phase spacing of the 30 seeds. A plot whose inputs are missing is not
# drawn and the target fails, naming it.
plots: setup $(BIN)/pllmodel
	$(PY) doc/plots/plots.py --run $(RUN) --label "$(RUN_LABEL)" --out doc/plots --pllmodel $(BIN)/pllmodel

# The generated tables of doc/datasheet.md (between its "generated" markers; the prose around
# them is written by hand): rows by corner, power, jitter by source, area estimate, wire load; and
# the README's results table (its run and rows blocks) from the same run.
datasheet: setup
	$(PY) doc/tools/datasheet.py --run $(RUN) --label "$(RUN_LABEL)" --file doc/datasheet.md
	$(PY) doc/tools/datasheet.py --run $(RUN) --label "$(RUN_LABEL)" --file README.md --blocks run,rows

# sim_record DIR BENCH OPTIONS: one `signoff sim` of BENCH with OPTIONS into DIR/BENCH (its own
# folder: a default run writes build/signoff/pll.sim.BENCH or build/signoff/pll, never these), and
# beside it the command, exit status, CPU time and output (DIR/BENCH.cmd .rc .time .log). It never
# stops make: the generator that reads the records fails on a failed or missing run.
define sim_record
	@mkdir -p $(1); rm -f $(1)/$(2).rc; \
	echo "signoff sim signoff/pll.toml $(2) $(3) -j $(J) --out $(1)/$(2)" | tee $(1)/$(2).cmd; \
	/usr/bin/time -o $(1)/$(2).time -f "cpu %U+%S s wall %e s" \
	  signoff sim signoff/pll.toml $(2) $(3) -j $(J) --out $(1)/$(2) >$(1)/$(2).log 2>&1; \
	echo $$? >$(1)/$(2).rc

endef

# Doubled wire load (outside CI; about the CPU of a whole sign-off, J cores at a time): every
# transistor bench with cw = 0.3 fF on every local net, each row at its own corners and
# temperatures (no --corner: a row held at tt stays at tt); doc/wire-load.md sets each row's
# worst figure beside RUN's (cw = 0.15 fF).
WIRE2_BENCHES ?= ring presc div cp bias pfd lpf dff loop model phases
WIRE2_DIR     ?= build/signoff/wire2
wire2: all
	$(foreach b,$(WIRE2_BENCHES),$(call sim_record,$(WIRE2_DIR),$(b),--at cw=3e-16))
	$(MAKE) --no-print-directory wire2-doc
wire2-doc:
	$(PY) doc/tools/wire_load.py --base $(RUN) --base-label "$(RUN_LABEL)" --runs $(WIRE2_DIR) \
	  --out doc/wire-load.md $(WIRE2_BENCHES)

# Range crossings (outside CI): each block's shortest bench (BLOCK=BENCH) at four points that the
# specification's corners do not pair; doc/crossings.md records every run, failures too.
CROSS_BLOCKS       ?= ring=ring presc=presc divider=div pump=cp filter=lpf pfd=pfd bias=bias \
                      flip-flop=dff buffers=phases
CROSS_DIR          ?= build/signoff/crossings
CROSS_POINTS       := slow_cold fast_hot_low rc_fast_ss rc_slow_ff
CROSS_slow_cold    := --corner ss --at temp=0
CROSS_fast_hot_low := --corner ff --at temp=105 --at vdd=0.665
CROSS_rc_fast_ss   := --corner ss --at temp=105 --at rs=0.8 --at cs=0.85
CROSS_rc_slow_ff   := --corner ff --at temp=0 --at rs=1.2 --at cs=1.15
CROSS_BENCHES      := $(foreach x,$(CROSS_BLOCKS),$(lastword $(subst =, ,$(x))))
crossings: all
	$(foreach p,$(CROSS_POINTS),$(foreach b,$(CROSS_BENCHES),$(call sim_record,$(CROSS_DIR)/$(p),$(b),$(CROSS_$(p)))))
	$(MAKE) --no-print-directory crossings-doc
crossings-doc:
	$(PY) doc/tools/crossings.py --runs $(CROSS_DIR) --out doc/crossings.md $(CROSS_BLOCKS)
