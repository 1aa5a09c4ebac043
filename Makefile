# tsense build and test targets

PYTHON ?= python3
CONFIG := signoff/tsense.toml

.PHONY: all seq_bench rtl top test unit signoff clean

all: rtl

# Compile the sequencer for d_cosim
rtl: build/seq.vvp

build/seq.vvp: rtl/tsense_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# Run the sequencer's cocotb testbench
seq_bench:
	$(PYTHON) tests/seq/run_seq_bench.py

# Run the whole circuit at the typical corner
top: rtl
	signoff sim $(CONFIG) top --corner tt

# Run the short tests: figure scripts, sequencer model and testbench
test: rtl unit seq_bench

unit:
	$(PYTHON) -m pytest -q tests/test_figures.py tests/seq/test_seq_model.py

# Sign off the whole project
signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
