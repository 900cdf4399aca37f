# The measurement tool pllmeas and its tests (included by the top Makefile, which sets CXX,
# CXXFLAGS and BIN). Standard library only.
MEAS_OBJDIR := build/meas
MEAS_LIB    := wave cross measure cli
MEAS_HDR    := $(wildcard meas/*.hpp)
MEAS_OBJ    := $(patsubst %,$(MEAS_OBJDIR)/%.o,$(MEAS_LIB))
MEAS_TEST   := $(MEAS_OBJDIR)/meas_test

.PHONY: meas-test

$(MEAS_OBJDIR)/%.o: meas/%.cpp $(MEAS_HDR)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(MEAS_OBJDIR)/tests/%.o: meas/tests/%.cpp $(MEAS_HDR)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imeas -c -o $@ $<

$(BIN)/pllmeas: $(MEAS_OBJ) $(MEAS_OBJDIR)/main.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(MEAS_TEST): $(MEAS_OBJ) $(MEAS_OBJDIR)/tests/meas_test.o
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

# The runner checks the library in-process and the built binary as the benches call it.
meas-test: $(BIN)/pllmeas $(MEAS_TEST)
	$(MEAS_TEST) $(BIN)/pllmeas tests/cases $(MEAS_OBJDIR)/scratch
