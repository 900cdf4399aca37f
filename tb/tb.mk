# The logic's benches (included by the top Makefile; run by benches/logic.sh):
#   build/bin/logic-bench   the Verilator bench: the logic's loops closed around the loop model
#                           (model/model.mk builds the model and the Verilated pll_ctrl)
#   build/tb/reset_tb.vvp   the Icarus reset test
# `make test` runs the reset test (quick); the logic bench runs under signoff (bench logic).
TB_BUILD    := build/tb
LOGIC_BENCH := $(BIN)/logic-bench
RESET_TB    := $(TB_BUILD)/reset_tb.vvp
IVERILOG    ?= iverilog
VVP         ?= vvp

.PHONY: logic logic-reset
all: $(RESET_TB)
# BUILD-IN-PROGRESS: the logic bench joins `all` with the model (the same condition as model.mk)
ifneq ($(wildcard model/loop.cpp),)
all: $(LOGIC_BENCH)
endif
logic: $(LOGIC_BENCH) $(RESET_TB)
test: logic-reset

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
