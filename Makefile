# ==============================================================================
# Makefile   texsar build, benches and tests
# ==============================================================================

CONFIG   := signoff/texsar.toml
CONFIGS  := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
COSIM    := build/cosim/texsar_cosim.inc
RTL      := rtl/texsar_cosim.v rtl/texsar_sequencer.sv
LAYOUT   := build/layout/texsar_cdac.gds
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim layout flow plots staircase crossed early-slave signoff test clean

all: staircase

# sequencer library for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL) scripts/build_cosim.tcl
	tclsh scripts/build_cosim.tcl build/cosim

# drawn CDAC array
# Magic exits 0 after a Tcl error in a batch script, so the GDS is tested.
layout: $(LAYOUT)

$(LAYOUT): scripts/cdac_layout.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/cdac_layout.tcl < /dev/null
	test -s $(LAYOUT)

# sequencer through the OpenROAD flow, routed in build/flow
flow:
	tclsh flow/run.tcl

# picture of the array for the documents
plots: $(LAYOUT)
	$(PYTHON_EXE) scripts/cdac_plot.py

# whole converter at the typical corner
staircase: $(COSIM) $(LAYOUT)
	signoff sim $(CONFIG) staircase --corner tt

# block benches and the staircase at crossed corners, outside CI
crossed: $(COSIM) $(LAYOUT)
	signoff sim bench/crossed/texsar_crossed.toml sampler_settle sampler_stress comparator \
	    comparator_offset noise flash_slice flash cdac_weights vref_decap staircase --out build/crossed -j 2

# datasheet plots from the last sign-off run of the converter
.PHONY: datasheet
datasheet:
	tclsh scripts/datasheet_plots.tcl build/signoff/texsar

# flash bench with the slaves opened before the master, at tt
early-slave: $(LAYOUT)
	tclsh scripts/early_slave.tcl

# every check of every configuration
signoff: $(COSIM) $(LAYOUT)
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# sign-off runs, then the project tests, whose last line is the count
test: signoff
	tclsh tests/run.tcl

clean:
	rm -rf build
