# pll_ctrl through the stock OpenROAD flow (ORFS) on the ASAP7 cells: the design configuration that
# flow/run.sh hands to $(FLOW_HOME)/Makefile as DESIGN_CONFIG. PROJECT is the project's root (the
# folder that holds rtl/ and flow/), set by flow/run.sh; every output goes under WORK_HOME, which
# flow/run.sh sets outside the kit and outside the tracked tree (build/flow/ by default).
export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl

# The logic's sources as rtl/rtl.mk lists them, read by the same slang front end that `make
# rtl-synth` uses (the sources are SystemVerilog: int parameters, size casts, always_ff).
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc

# Synthesis maps on the slow library (the platform's default corner is the fast one). Placement,
# the tree and routing repair both the slow and the fast corner in one session: the slow one
# (SS, 0.63 V, 100 C) bounds setup at pclk's 670 ps, the fast one (FF, 0.77 V) bounds hold.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# About 2,170 cells and 285 um2 after synthesis (2,870 and 323 um2 routed, with taps, ties, the
# tree and repair buffers): a square core at 25 % utilisation (1,146 um2) and a placement density
# of 0.35 spread the flip-flops' pins apart, so the detailed router's first pass leaves 448
# violations instead of 552 and its last passes are short (doc/notes/flow-route-time.md: at 40 %
# and 0.55, 704 um2, the detailed router took 11 CPU-minutes, here 10); the shorter wires of the
# denser core bought nothing (setup slack 56 ps here against 45 ps there).
export CORE_UTILIZATION  = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.35
# Two sites of padding each side at global placement and one at detailed placement: fewer pins
# side by side on M1, so the router's pin access and first passes are shorter (doc/notes/
# flow-route-time.md: 15.3 CPU-minutes for the whole flow against 18.7 without).
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Hold is repaired to 20 ps above zero so that the routed wires' own delay (the flow repairs on
# placement and global-route estimates) cannot eat a hold slack that was repaired to 0 exactly.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# A small block: no last-gasp setup search. Two threads: detailed routing uses both (2.3 minutes
# of wall time for 4.4 CPU-minutes on a quiet machine, 1.9 threads), global routing 1.6; the other
# steps run on one. The project's CI shares eight cores, and the flow bench holds two of them
# (doc/notes/flow-route-time.md: 3 or 4 threads would take the run from 4.5 to about 3.6 or 3.3
# minutes, estimated, with the cores free).
export SKIP_LAST_GASP = 1
export NUM_CORES      = 2
