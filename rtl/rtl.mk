# The logic (included by the top Makefile). `make test` lints it with Verilator (-Wall, every
# warning an error) and synthesises it with Yosys (read_slang; `check -assert` fails on a
# problem such as a latch, a driver conflict or a loop). The loop model Verilates the same
# files itself (model/model.mk); the logic's benches are in tb/tb.mk.
RTL_TOP   := pll_ctrl
RTL_SRC   := $(sort $(wildcard rtl/*.sv))
RTL_BUILD := build/rtl
YOSYS     ?= yosys

.PHONY: rtl-lint rtl-synth
test: rtl-lint rtl-synth

rtl-lint: $(RTL_SRC)
	$(VERILATOR) --lint-only -Wall --top-module $(RTL_TOP) -Irtl $(RTL_SRC)

rtl-synth: $(RTL_BUILD)/synth.log
$(RTL_BUILD)/synth.log: $(RTL_SRC)
	@mkdir -p $(@D)
	$(YOSYS) -q -l $@.tmp -p "read_slang $(RTL_SRC) --top $(RTL_TOP); synth -top $(RTL_TOP); check -assert; stat" \
	    >/dev/null && mv $@.tmp $@
