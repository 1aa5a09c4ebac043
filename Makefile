# tsense build and test targets

PYTHON ?= python3
CONFIG := signoff/tsense.toml

.PHONY: all seq_bench rtl top test unit docs crossings signoff clean

all: rtl layout

# Compile the sequencer for d_cosim
rtl: build/seq.vvp

build/seq.vvp: rtl/tsense_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# Run the sequencer's cocotb testbench
seq_bench:
	$(PYTHON) tests/seq/run_seq_bench.py

# Run the whole circuit at the typical corner
top: rtl layout
	signoff sim $(CONFIG) top --corner tt

# Draw the PNP core, and render its figure for the documents
.PHONY: layout layout_png
layout:
	$${PYTHON_EXE:-$(PYTHON)} layout/tsense_pnp.py

layout_png: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/tsense_pnp_png.py

# Run the short tests: figure scripts, sequencer model, documents and testbench
test: rtl unit docs seq_bench

unit:
	$(PYTHON) -m pytest -q tests/test_figures.py tests/seq/test_seq_model.py

docs:
	$(PYTHON) tests/parse_docs.py

# Run each block's shortest bench at the crossings of the ranges, outside sign-off
CROSSINGS := ss_cold,ss_cold_high_vdd,ff_hot_low_vdd,ss_cold_rc_low,ff_hot_rc_high
JOBS ?= 5

crossings: rtl layout
	signoff sim benches/crossings/tsense_crossings.toml startup ota top --corner $(CROSSINGS) \
		-j $(JOBS) --out build/crossings

# Sign off every configuration in signoff/, side by side
CONFIGS := $(basename $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: rtl layout
	$(MAKE) -j $(words $(CONFIGS)) $(CONFIGS:%=%.signoff)

%.signoff:
	signoff run $*.toml

clean:
	rm -rf build
