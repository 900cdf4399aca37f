# megrim-phase build.  `make` builds the measurement tool, `make test` runs the project's tests,
# `make loop` runs the typical-corner closed loop and prints the datasheet table.
CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BIN      := build/bin

.PHONY: all test loop signoff clean
all: $(BIN)/pllmeas

include meas/meas.mk

test: all meas-test

loop: all
	signoff sim signoff/pll.toml loop --corner tt

signoff: all
	signoff run signoff/pll.toml

clean:
	rm -rf build
