# tsense build and test targets

PYTHON ?= python3
CONFIG := signoff/tsense.toml

.PHONY: all seq_bench seq_reset seq_flow rtl top test unit docs crossings noise_check signoff clean

all: rtl layout

# Compile the sequencer for d_cosim
rtl: build/seq.vvp

build/seq.vvp: rtl/tsense_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# Run the sequencer's cocotb testbench
seq_bench:
	$(PYTHON) tests/seq/run_seq_bench.py

# Run the sequencer's reset test in Icarus
seq_reset:
	$(PYTHON) tests/seq/run_seq_reset.py

# Place and route the sequencer with the stock flow
seq_flow:
	$(PYTHON) flow/run_flow.py

# Run the whole circuit at the typical corner
top: rtl layout
	signoff sim $(CONFIG) top --corner tt

# Draw the PNP core and the sampling network, and render their figures and the floorplan for
# the documents
.PHONY: layout layout_png marker_rules
layout:
	$${PYTHON_EXE:-$(PYTHON)} layout/tsense_pnp.py
	$${PYTHON_EXE:-$(PYTHON)} layout/tsense_sampler.py

# Check psd.5a and lvtn.4b, which signoff's KLayout deck leaves out, on the drawn cells
marker_rules: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/marker_rules.py

layout_png: layout
	$${PYTHON_EXE:-$(PYTHON)} layout/layout_png.py
	$${PYTHON_EXE:-$(PYTHON)} layout/tsense_floorplan.py --png

# Run the short tests: figure scripts, sequencer model, documents, testbench and the drawn cells'
# marker rules
test: rtl unit docs seq_bench seq_reset marker_rules

unit:
	$(PYTHON) -m pytest -q tests/test_figures.py tests/test_model.py tests/seq/test_seq_model.py \
		tests/seq/test_seq_reset.py tests/test_noise_check.py tests/test_run_times.py tests/test_marker_rules.py

docs:
	$(PYTHON) tests/parse_docs.py

# Run the error model at the typical corner and print its error curve
.PHONY: model model_fit model_sweep
model: rtl layout
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model
	$(PYTHON) model/print_curve.py build/model/spec/model/tt/error_curve.txt

# Fit A, B and alpha to the typical run without mismatch, and write model/constants.json
model_fit: model
	$(PYTHON) model/fit_constants.py build/model/spec/model/tt/parameters.json --run "make model_fit"

# Sweep the model every 1 C with its 16 samples at every corner of the row
SWEEP_CORNERS := tt,ss_cold,ff_hot
model_sweep: rtl layout
	MODEL_TEMP_STEP=1 signoff sim $(CONFIG) model --corner $(SWEEP_CORNERS) --samples 16 \
		-j $(JOBS) --out build/model_sweep
	$(PYTHON) model/sweep_summary.py build/model_sweep/spec/model

# Draw the datasheet's plots from the model sweep and the top bench at three temperatures
.PHONY: figures
figures: rtl layout
	$(PYTHON) doc/figures/plot_temp_error.py build/model_sweep/spec/model --run "make model_sweep"
	signoff sim $(CONFIG) top --corner tt --at temp=0,35,70 -j 3 --out build/ratio_temperature
	$(PYTHON) doc/figures/plot_ratio.py build/ratio_temperature/spec/top/tt_temp_* \
		--run "signoff sim signoff/tsense.toml top --corner tt --at temp=0,35,70"

# Run each block's shortest bench at the crossings of the ranges, outside sign-off
CROSSINGS := ss_cold,ss_cold_high_vdd,ff_cold_rc_high,ff_hot_low_vdd,ss_cold_rc_low,ff_hot_rc_high
JOBS ?= 5

crossings: rtl layout
	signoff sim benches/crossings/tsense_crossings.toml startup ota top --corner $(CROSSINGS) \
		-j $(JOBS) --out build/crossings

# Check the resolution estimate against the whole circuit with seeded noise, outside sign-off
noise_check: model
	signoff sim benches/noise/tsense_noise.toml noise_check --corner tt --samples 0 --out build/noise_check

# Run nine chop cycles with the unit on e1 rotating, outside sign-off
# signoff takes no single sample, so the two mismatch samples (SIGNOFF_SEED 1 and 2) run side by side.
.PHONY: dem
dem: rtl layout
	signoff sim benches/dem/tsense_dem.toml dem --corner tt --samples 2 -j 2 --out build/dem

# Sign off every configuration in signoff/, side by side
CONFIGS := $(basename $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: rtl layout
	$(MAKE) -j $(words $(CONFIGS)) $(CONFIGS:%=%.signoff)

%.signoff:
	signoff run $*.toml

clean:
	rm -rf build
