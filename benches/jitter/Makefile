# The jitter budget's integrator (an estimate; see docs/jitter-budget.md).
#   make -C benches/jitter            builds ../../build/bin/jitter-budget
CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BIN      := ../../build/bin

.PHONY: all
all: $(BIN)/jitter-budget

$(BIN)/jitter-budget: budget.cpp
	mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<
