# The logic's benches (included by the top Makefile; run by benches/logic.sh):
#   build/bin/logic-bench   the Verilator bench: the logic's loops closed around the loop model
#                           (model/model.mk builds the model and the Verilated pll_ctrl)
#   build/tb/reset_tb.vvp   the Icarus reset test
#   build/tb/frac_mod/frac_mod_bench   the self-checking bench of the fractional modulator alone,
#                           and its known-answer test against model/frac_mod.hpp (Verilator, tb/frac_mod_bench.cpp)
#   build/tb/trim_div/trim_div_bench   the trim's division against round(K0 N.F / dcount)
# `make test` runs the reset test and the two small benches (quick); the logic bench runs under
# signoff (bench logic).
TB_BUILD    := build/tb
LOGIC_BENCH := $(BIN)/logic-bench
RESET_TB    := $(TB_BUILD)/reset_tb.vvp
FRAC_DIR    := $(TB_BUILD)/frac_mod
FRAC_BENCH  := $(FRAC_DIR)/frac_mod_bench
FRAC_RTL    := rtl/frac_mod.sv rtl/reset_sync.sv rtl/sync2ff.sv
TRIM_DIR    := $(TB_BUILD)/trim_div
TRIM_BENCH  := $(TRIM_DIR)/trim_div_bench
IVERILOG    ?= iverilog
VVP         ?= vvp

.PHONY: logic logic-reset frac-mod-test trim-div-test
all: $(RESET_TB) $(FRAC_BENCH) $(TRIM_BENCH)
# BUILD-IN-PROGRESS: the logic bench joins `all` with the model (the same condition as model.mk)
ifneq ($(wildcard model/loop.cpp),)
all: $(LOGIC_BENCH)
endif
logic: $(LOGIC_BENCH) $(RESET_TB)
test: logic-reset frac-mod-test trim-div-test

# model/model.mk is included after this file: its variables are read in the prerequisites by
# second expansion ($$), when they are set.
.SECONDEXPANSION:
$(TB_BUILD)/logic_bench.o: tb/logic_bench.cpp $$(MODEL_HDR)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_CPPFLAGS) -c -o $@ $<
$(LOGIC_BENCH): $(TB_BUILD)/logic_bench.o $$(MODEL_LIBS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $< $(MODEL_LIBS) $(MODEL_LDLIBS)

$(RESET_TB): tb/reset_tb.sv $(RTL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s reset_tb $(RTL_SRC) tb/reset_tb.sv

# the reset test: fails unless every output is known through the 100 cycles
logic-reset: $(RESET_TB)
	@out=$$($(VVP) -n $(RESET_TB)) && echo "$$out" && echo "$$out" | grep -qx 'x_outputs = 0'

# the fractional modulator alone: Verilated with the bench as its main; fails on any failed case
$(FRAC_BENCH): tb/frac_mod_bench.cpp model/frac_mod.hpp model/divider.hpp $(FRAC_RTL)
	@rm -rf $(FRAC_DIR) && mkdir -p $(FRAC_DIR)
	$(VERILATOR) --cc --exe --build -j 1 --top-module frac_mod --no-timing -O3 -Wall \
	    --Mdir $(FRAC_DIR) -o frac_mod_bench -CFLAGS "-std=c++17 -O2" $(FRAC_RTL) $(CURDIR)/tb/frac_mod_bench.cpp
frac-mod-test: $(FRAC_BENCH)
	$(FRAC_BENCH)

# the trim's division alone, at the sequencer's widths (NUMW 38, DENW 12, FRACTION_BITS 24)
$(TRIM_BENCH): tb/trim_div_bench.cpp rtl/trim_div.sv
	@rm -rf $(TRIM_DIR) && mkdir -p $(TRIM_DIR)
	$(VERILATOR) --cc --exe --build -j 1 --top-module trim_div --no-timing -O3 -Wall \
	    -GNUMW=38 -GDENW=12 -GFRACTION_BITS=24 \
	    --Mdir $(TRIM_DIR) -o trim_div_bench -CFLAGS "-std=c++17 -O2" rtl/trim_div.sv $(CURDIR)/tb/trim_div_bench.cpp
trim-div-test: $(TRIM_BENCH)
	$(TRIM_BENCH)
