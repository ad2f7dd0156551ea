# ==============================================================================
# Makefile   texsar build, benches and tests
# ==============================================================================

CONFIG   := signoff/texsar.toml
COSIM    := build/cosim/texsar_cosim.inc
RTL      := rtl/texsar_cosim.v rtl/texsar_sequencer.sv

.PHONY: all cosim staircase signoff test clean

all: staircase

# sequencer library for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL) scripts/build_cosim.tcl
	tclsh scripts/build_cosim.tcl build/cosim

# whole converter at the typical corner
staircase: $(COSIM)
	signoff sim $(CONFIG) staircase --corner tt

# every check of the configuration
signoff: $(COSIM)
	signoff run $(CONFIG)

# sign-off run, then the project tests, whose last line is the count
test: $(COSIM)
	signoff run $(CONFIG)
	tclsh tests/run.tcl

clean:
	rm -rf build
