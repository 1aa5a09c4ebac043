# tsense

tsense is a body-temperature sensor for a wearable patch chip on SKY130, drawn at transistor
level on the kit's 1.8 V devices. It reads 0 to 70 C and is meant to reach 1.5 C after a
single-point trim at 35 C. Two substrate PNPs give V_BE and delta-V_BE, a charge-balancing
oscillator turns an offset signal, V_BE and delta-V_BE into periods in turn, and the host
chip's counter measures them on the tout pin. The ratio of the period differences cancels the
converter's gain and offset, and second-order chopping (+ - - +) cancels the integrator's
offset and 1/f noise.

```
            vbp, vbpc           e1, e2
  bias  ---------------> pnp  ---------------+
  (PTAT reference,                           v
   vcm buffer)  ---vbp, vbn, vcm-------> sampler --- sum ---> integrator --- vint ---> cmp --- cmp --+
                                        (C_S, C_BE, Coff1,   (Miller OTA,             (2 stages,    |
                                         Coff2, hold and      C_int, I_int             inputs        |
                                         plate timing)        steering)                chopped)      |
       ^ sel[8:0]           ^ ph chop chop1 grp park rst_int     ^ isrc isnk  blank -> cmp           v
       +----------- tsense_seq: event domain on cmp, 1 MHz supervisor <----------------------------+
                                        |
                                        +--> tout, frame  (host counter)
```

| Cell | File | Contents |
|---|---|---|
| tsense_bias | spice/tsense_bias.spice | PTAT reference on a 1:8 PNP pair, start-up, enable, vcm buffer |
| tsense_pnp | spice/tsense_pnp.spice | Q1 and Q2 (four pnp_05v5 each), nine steered 1 uA unit sources |
| tsense_sampler | spice/tsense_sampler.spice | C_S (40 units), C_BE (2), Coff1 (2), Coff2 (1), switches, hold, latches, plate timing |
| tsense_integrator | spice/tsense_integrator.spice | two-stage Miller OTA, C_int (16 units), reset switch, I_int source and sink |
| tsense_cmp | spice/tsense_cmp.spice | two-stage comparator with chopped inputs and a blanked output |
| tsense | spice/tsense.spice | the five blocks and the wiring between them |
| tsense_seq | rtl/tsense_seq.sv | phase sequencer (SystemVerilog) |

The design is described in doc/design_notes.rst, and the reviews of the plan, with the test
that covers each finding, in doc/design_review.rst.

## Results

Every figure below comes from a simulation of the schematic (not of an extracted layout). The
limits are the specification's.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| ratio_typical | at most 0.1 % (tt) | 0.119 % (not met) | | | top |
| ratio | at most 0.3 % | 0.119 % | 0.078 % | 0.246 % | top |
| phase_period | at most 20 us | 13.56 us | 16.35 us | 10.64 us | top |
| supply_current | at most 90 uA (tt) | 46.2 uA | | | top |
| residual_offset | under 100 uV, 8 samples | 1.05 to 1.35 mV (not met) | 1.01 to 1.33 mV (not met) | 1.17 to 1.39 mV (not met) | offset |
| ota_gain | at least 60 dB | 78.8 dB | 79.0 dB | 76.8 dB | ota |
| ota_phase_margin | at least 55 deg | 79.6 deg | 85.0 deg | 71.6 deg | ota |
| startup | at most 20 us | 0.2 us | 1.1 us | 0.1 us | startup |
| sequencer_bench | 0 failures | 0 | | | seq_bench (cocotb) |
| temperature_error, model_agreement | 1.5 C, 0.5 % | not built (model) | | | |
| sequencer_reset, setup, hold, routing | | not built (reset test, flow) | | | |

All figures come from the schematic, in the sign-off run of `.ci/run` on a clean clone
(`signoff run signoff/tsense.toml`, 27 minutes on 8 cores). The chop cycle (one frame of
twelve sub-cycles) lasts 141.5 us at tt, 173.4 us at ss_cold and 108.2 us at ff_hot.

The top and offset benches run the whole circuit with the sequencer in the loop (Icarus
through d_cosim) and time tout and frame at the pins. The ota bench loads the integrator with
kit MIM units behind 2 kohm switch resistances and a bench bias; the startup bench loads the
bias with transistor copies of its consumers. The decks benches/integrator_ramp.sp and
benches/vcm_kick.sp are block decks for the integrator's current and hold settling and for
vcm's recovery from plate kicks; no row uses them.

What is not met or not built yet stands in signoff/pending, which CI prints.

## Getting started

You need the tools of this machine: ngspice 45 with d_cosim and Icarus Verilog 13, Yosys with
read_slang, Python 3.11 with numpy, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command that judges the project (`signoff help`). Only a run whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list.

Install the Python packages and run the whole circuit at the typical corner, which prints the
frame's periods and the ratio:

```
python3 -m pip install -r requirements.txt && make top
```

Run the tests (the figure scripts' tests, the sequencer model's tests and the sequencer's
cocotb testbench):

```
make test
```

`make signoff` runs `signoff run signoff/tsense.toml` whole, and `.ci/run` does all of it on a
clean clone.
