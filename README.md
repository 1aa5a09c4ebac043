# tsense

tsense is a body-temperature sensor for a wearable patch chip on SKY130, drawn at transistor
level on the kit's 1.8 V devices. It reads 0 to 70 C and is meant to reach 1.5 C after a
single-point trim at 35 C. Two substrate PNPs give V_BE and delta-V_BE, a charge-balancing
oscillator turns an offset signal, V_BE and delta-V_BE into periods in turn, and the host
chip's counter measures them on the tout pin. The ratio of the period differences cancels the
converter's gain and offset, and second-order chopping (+ - - +) cancels the integrator's
offset and 1/f noise. With the dem input high the sequencer rotates the nine unit current
sources of the PNP pair, one step a frame, so that a conversion of a multiple of nine frames
reads the mean current ratio.

```
            vbp, vbpc           e1, e2
  bias  ---------------> pnp  ---------------+
  (PTAT reference,                           v
   vcm buffer)  ---vbp, vcm------------> sampler --- sum ---> integrator --- vint ---> cmp --- cmp --+
                   |                    (C_S, C_BE, Coff1,   (Miller OTA,             (2 stages,    |
                   |                     Coff2, switches,     C_int, I_int             inputs        |
                   |                     decode, drivers)     source, mirrored sink)   chopped)      |
                   +---vbp, vbn---> timing --latched controls, breaks--^                             |
                                   (hold, latches,  --isrc, isnk------------------^   blank -> cmp   |
                                    break steps)                                                     |
       ^ sel[8:0]                   ^ ph chop chop1 grp park rst_int                                 v
       +----------- tsense_seq: event domain on cmp, 1 MHz supervisor <------------------------------+
                                        |
                                        +--> tout, frame  (host counter)
```

| Cell | File | Contents |
|---|---|---|
| tsense_bias | spice/tsense_bias.spice | PTAT reference on a 1:8 PNP pair, start-up, enable, vcm buffer |
| tsense_pnp | spice/tsense_pnp.spice, layout/tsense_pnp.py | Q1 and Q2 (four pnp_05v5 each), nine steered 1 uA unit sources; drawn in common centroid |
| tsense_timing | spice/tsense_timing.spice | input buffers, local bias, hold delay, control latches, break steps, I_int enables, comparator blanking |
| tsense_sampler | spice/tsense_sampler.spice, layout/tsense_sampler.py | C_S (40 units), C_BE (2), Coff1 (2), Coff2 (1), plate switches with their decode and drivers; drawn with C_S and C_BE in one common centroid |
| tsense_integrator | spice/tsense_integrator.spice | two-stage Miller OTA, C_int (16 units), reset switch, I_int source and a sink that mirrors it |
| tsense_cmp | spice/tsense_cmp.spice | two-stage comparator with chopped inputs, a blanked output and a local NMOS bias |
| tsense | spice/tsense.spice | the six blocks and the wiring between them |
| tsense_seq | rtl/tsense_seq.sv | phase sequencer (SystemVerilog) |

The datasheet (doc/datasheet.rst) tells the host designer how to start tsense, read a
conversion and compute the temperature. The design is described in doc/design_notes.rst, and
the reviews of the plan, with the test that covers each finding, in doc/design_review.rst. The
error model lives in model/: model/tsense_model.py holds the period equations, model/blocks.sp
the deck of the six blocks that gives the currents, capacitors and timing of a sample,
model/units.sp the PNP core's sweep over temperature and its unit sources on the same mismatch
draw, and model/constants.json the host's constants A, B and alpha, written by model/fit_constants.py.
The sequencer's reset test is tests/seq/seq_reset.sv, and flow/run_flow.py takes the sequencer
through the stock OpenROAD flow (sky130hd) at the slow and fast corners.

## Results

![The drawn PNP core: Q1 and Q2 in a checkerboard inside a ring of dummy PNPs, and the row of
nine unit sources with their switches and select inverters below](doc/figures/tsense_pnp_layout.png)

![The drawn sampling network: C_S and C_BE in one common centroid inside a ring of dummy
units, the Coff row north of it, the plate switches above and the decode row along the north
edge](doc/figures/tsense_sampler_layout.png)

The limits are the specification's. Every figure comes from the sign-off run of `.ci/run` on
a clean clone of commit c8e6657 with an empty HOME (`signoff run` on signoff/tsense.toml,
signoff/tsense_pnp.toml and signoff/tsense_sampler.toml, all three SIGNOFF PASS). The PNP core
and the sampling network are drawn, and every whole-circuit bench of signoff/tsense.toml runs
both extracted (capacitance only). signoff/tsense_pnp.toml and signoff/tsense_sampler.toml each
run the top bench with their own block alone extracted. The bias, timing cell, integrator and
comparator are simulated from their schematics with estimated wire loads. The ota and startup
benches contain neither drawn block, so their figures are schematic figures. Model figures are
model figures, with block parameters from the same run.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_high_vdd | ff_cold_rc_high | Bench | Extracted |
|---|---|---|---|---|---|---|---|---|
| ratio_typical | at most 0.1 % (tt) | 0.021 % | | | | | top | PNP core, sampler |
| ratio_typical (tsense_pnp) | at most 0.1 % (tt) | 0.0092 % | | | | | top | PNP core |
| ratio_typical (tsense_sampler) | at most 0.1 % (tt) | 0.029 % | | | | | top | sampler |
| ratio | at most 0.3 % | 0.021 % | 0.042 % | 0.0046 % | 0.043 % | 0.046 % | top | PNP core, sampler |
| phase_period | at most 20 us | 13.37 us | 16.65 us | 10.13 us | 19.18 us | 19.57 us | top | PNP core, sampler |
| phase_period_high_vdd | at most 20 us | | | | 19.18 us | | top | PNP core, sampler |
| phase_period_ff_cold | at most 20 us | | | | | 19.57 us | top | PNP core, sampler |
| supply_current | at most 90 uA (tt) | 47.7 uA | | | | | top | PNP core, sampler |
| residual_offset | under 100 uV, 8 samples | 9.0 to 17.2 uV | 7.9 to 16.3 uV | 9.0 to 20.0 uV | | | offset | PNP core, sampler |
| ota_gain | at least 60 dB | 78.8 dB | 79.0 dB | 76.8 dB | 78.6 dB | 78.1 dB | ota | none |
| ota_phase_margin | at least 55 deg | 79.6 deg | 85.1 deg | 71.6 deg | 85.1 deg | 85.5 deg | ota | none |
| startup | at most 20 us | 0.3 us | 1.2 us | 0.1 us | 0.1 us | 0 us | startup | none |
| sequencer_bench | 0 failures | 0 | | | | | seq_bench (cocotb) | |
| temperature_error | at most 1.5 C, 16 samples | 0.052 to 0.414 C | 0.019 to 0.450 C | 0.016 to 0.461 C | | | model | PNP core, sampler |
| temperature_error_dem (dem high) | at most 1.5 C, 16 samples | 0.013 to 0.134 C | 0.014 to 0.172 C | 0.014 to 0.189 C | | | model | PNP core, sampler |
| temperature_error_body (stretch) | at most 0.5 C | 0.0021 C | 0.018 C | 0.014 C | 0.018 C | 0.0084 C | model | PNP core, sampler |
| temperature_error_body_dem (stretch) | at most 0.5 C | 0.0021 C | 0.018 C | 0.014 C | 0.018 C | 0.0085 C | model | PNP core, sampler |
| resolution (stretch), 324 frames | at most 0.1 C rms | 0.080 C | 0.072 C | 0.092 C | 0.074 C | 0.073 C | model, estimate from .noise | PNP core, sampler |
| model_agreement | at most 0.5 % | 0.063 % | 0.063 % | 0.087 % | 0.049 % | 0.030 % | model and whole circuit | PNP core, sampler |
| sequencer_reset | 0 unknown outputs | 0 | | | | | seq_reset (Icarus) | |
| sequencer_setup | slack at least 0 | 797.9 ns | | | | | seq_flow (slow and fast, 5 % derate) | |
| sequencer_hold | slack at least 0 | 0.118 ns | | | | | seq_flow | |
| sequencer_routing | 0 violations | 0 | | | | | seq_flow | |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, R and C high), ff_hot (ff,
1.98 V, 70 C, R and C low), ss_cold_high_vdd (ss, 1.98 V, 0 C, R and C high), where the
offset charge from the supply is largest, and ff_cold_rc_high (ff, 1.98 V, 0 C, R and C high),
where the unit current is lowest and the phase periods are longest. The chop cycle (one frame of
twelve sub-cycles) lasts 141.4 us at tt and 212.6 us at ff_cold_rc_high. The drawn core (57.0 x 37.2 um, 2121.5 um^2) and the
drawn sampling network (154.3 x 201.5 um, 31,084 um^2, 1151 fF of extracted wiring) have no
DRC error in KLayout's deck or Magic's, meet psd.5a and lvtn.4b (which signoff's KLayout deck
does not run; `make marker_rules` checks them), and match their schematics in netgen. The residual
offset is the worst of the 8 mismatch samples at each corner. The rows named dem are the model
with the unit sources rotated (dem high), which the table's temperature_error row leaves at
unit 0. The macro's floorplan and the drawn network's couplings against their budgets are in
the design notes.

Every row of the specification is met at every corner, and the crossings of the ranges
(`make crossings`, outside CI: top on commit c8e6657, the commit that this run signs off,
startup and ota on commit d9ae607, whose bias and integrator are the same) meet the transistor
rows too; the design notes keep those results. The resolution is met by the
standard conversion of 324 frames (36 rotations of the unit sources, 45.9 ms at tt and 68.9 ms
at ff_cold_rc_high); the short conversion of 126 frames reads 0.116 to 0.147 C rms.
The planted faults are caught: a start-up slip in the bias by the startup row, a chop order of
+ - + - by seq_bench, a rotation of the unit sources that runs out after unit 8 by seq_bench,
a park register without its reset by seq_reset, a unit switch drawn onto the wrong emitter by
LVS, C_BE's top-plate link drawn onto a C_S unit by LVS, and one unit source drawn onto e1 by
the model's temperature_error.

The top and offset benches run the whole circuit with the sequencer in the loop (Icarus
through d_cosim) and time tout and frame at the pins; both include benches/whole_circuit.inc,
which stops each run 3 us after the end of the measured chop cycle. The ota bench loads the
integrator with kit MIM units behind 2 kohm switch resistances and a bench bias; the startup
bench loads the bias with transistor copies of its consumers. The decks
benches/integrator_ramp.sp and benches/vcm_kick.sp are block decks for the integrator's current
and hold settling and for vcm's recovery from plate kicks, and benches/converter.sp runs the
whole converter without the PNP core, on bench emitters behind the PNPs' r_e; no row uses them.

What is not met stands in signoff/pending, which CI prints.

### Known issues

A kit rule or limit that a drawn cell misses and that signoff does not show is listed here by
its name. None is listed: `make marker_rules` (layout/marker_rules.py, part of `make test`)
finds no psd.5a or lvtn.4b violation in tsense_pnp or tsense_sampler.

## Getting started

You need the tools of this machine: ngspice 45 with d_cosim and Icarus Verilog 13, Yosys with
read_slang, Magic and Netgen, OpenROAD with the stock flow (OpenROAD-flow-scripts) under
`$FLOW_HOME`, Python 3.11 with numpy and the klayout module, the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command that judges the project (`signoff help`). Only
a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

Install the Python packages, draw the PNP core and the sampling network, and run the whole
circuit at the typical corner, which prints the frame's periods and the ratio:

```
python3 -m pip install -r requirements.txt && make top
```

Run the tests (the figure scripts' and the error model's tests, the sequencer model's tests,
the parse of every document under doc/, the sequencer's cocotb testbench and its reset test,
and the psd.5a and lvtn.4b check of the drawn cells):

```
make test
```

| Target | What it does |
|---|---|
| `make layout` | draws the PNP core and the sampling network into build/layout/ |
| `make marker_rules` | checks psd.5a and lvtn.4b, which signoff's KLayout deck does not run, on both drawn cells |
| `make layout_png` | renders their plots and the floorplan into doc/figures/ |
| `make crossings` | runs startup, ota and top at the six crossings of the ranges (about 50 CPU minutes) |
| `make model` | runs the error model at tt without mismatch and prints its error curve |
| `make model_fit` | runs it and fits A, B and alpha into model/constants.json |
| `make model_sweep` | simulates the PNP voltages every 1 C for the 16 samples of tt, ss_cold and ff_hot (about 80 CPU minutes) |
| `make figures` | draws the datasheet's plots from the sweep and from the top bench at 0, 35 and 70 C (needs requirements-figures.txt) |
| `make seq_reset`, `make seq_flow` | the sequencer's reset test and its stock flow |
| `make dem` | runs the whole circuit for nine chop cycles with the unit sources rotating, two mismatch samples (about 80 CPU minutes) |
| `make noise_check` | runs the whole circuit at tt with seeded noise at the OTA's input against the model's resolution estimate (about 90 CPU minutes) |
| `make signoff` | runs `signoff run` on every configuration side by side |

`.ci/run` does all of it on a clean clone and prints its elapsed time, its CPU time and the
time of every bench. For commit c8e6657 it took 39.5 minutes and 228 CPU minutes on an
otherwise idle 8-core machine: the offset bench's 24 runs took 77 run minutes, the model 89
(five runs with the whole circuit, of 14.4 to 17.6 minutes each, and 48 seeded runs), the top
bench 35 (five runs), the model's fault 17, and the top benches of signoff/tsense_pnp.toml and
signoff/tsense_sampler.toml 6.2 and 6.6. The longest single run, the model at ff_cold_rc_high,
used 17.6 of the 30 minutes after which signoff stops a run. The same machine's speed varies
from run to run: the top bench of signoff/tsense_pnp.toml took 9.9 minutes in the run of commit
5308fc7 (58.9 minutes and 354 CPU minutes, with its model run at ff_cold_rc_high at 26.5
minutes), 8.9 minutes in the run of commit 25e79a1 (48.2 minutes and 281 CPU minutes), 5.7
minutes in that of commit ac99d30 (35.6 minutes and 201 CPU minutes) and 17.4 minutes in that
of commit 68eac6d (81.3 minutes and 435 CPU minutes). CI's aim of 120 CPU minutes is missed,
and signoff/pending lists it: on 2 cores signoff/tsense.toml gets one core and would take about
3.7 hours, and on a machine 2.5 times slower the model run at ff_cold_rc_high would take about
44 minutes, which signoff stops at 30.
