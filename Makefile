# megrim-phase build.  `make` builds the measurement tool, `make test` runs the project's tests,
# `make loop` runs the typical-corner closed loop and prints the datasheet table.
CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BIN      := build/bin

.PHONY: all setup test loop loop-full presc-full signoff clean
all: setup $(BIN)/pllmeas $(BIN)/jitter-budget

# Debian packages the build and the benches use; installed when missing (root, as on the project's
# machines). The EDA tools (ngspice 45, signoff, Verilator, Icarus, Yosys) and the ASAP7 kit come with
# the machine image.
DEB_PKGS := g++ make gawk patch
setup:
	@missing=""; for p in $(DEB_PKGS); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q $$missing; fi
	@for t in ngspice signoff verilator iverilog vvp yosys; do command -v $$t >/dev/null || { echo "setup: $$t is not installed" >&2; exit 1; }; done

include meas/meas.mk
include rtl/rtl.mk
include tb/tb.mk
include model/model.mk

# The jitter budget's integrator (an estimate; docs/jitter-budget.md).
$(BIN)/jitter-budget: benches/jitter/budget.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

test: all meas-test
	bash tests/junctions.sh

loop: all
	signoff sim signoff/pll.toml loop --corner tt
	@cat build/signoff/pll.sim.loop/spec/table.md

signoff: all
	signoff run signoff/pll.toml

clean:
	rm -rf build

# The all-transistor settling run of the loop at the typical corner (design review DR-7: hours,
# never in CI); not run yet (its cost: docs/notes/loop-slice-timing.md; pending key loop-full).
loop-full: all
	LOOP_FULL=1 signoff sim signoff/pll.toml loop --corner tt

# The prescaler bench on every grid point from 1.0 to 10.0 GHz (the check of the interval that the
# bench's default run rests on), at each corner; its record is docs/notes/presc-full-scan.md.
presc-full: all
	for c in tt ss ff; do PRESC_FULL=1 signoff sim signoff/pll.toml presc --corner $$c || exit 1; done
