# tsense build and test targets

PYTHON ?= python3

.PHONY: seq_bench

# Run the sequencer's cocotb testbench
seq_bench:
	$(PYTHON) tests/seq/run_seq_bench.py
