"""Short tests of the error model."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import model_bench  # noqa: E402
import readings  # noqa: E402
import tsense_model as model  # noqa: E402

# An ideal PNP pair: V_BE falls linearly to the bandgap's intercept, delta-V_BE is (kT/q) ln 8
GAP_V = 1.2
VBE_27_V = 0.7
KELVIN_27 = 300.15
THERMAL = model.BOLTZMANN / model.CHARGE
GRID = np.arange(0.0, 70.5, 1.0)

UNIT = 0.25e-12


def ideal_pnp(temps):
    kelvin = np.asarray(temps) + model.KELVIN
    vbe = GAP_V - (GAP_V - VBE_27_V) * kelvin / KELVIN_27
    dvbe = THERMAL * kelvin * math.log(8)
    return vbe, dvbe


def ideal_blocks(timing=None, sampling_units=40):
    capacitors = model.Capacitors(sampling=sampling_units * UNIT, vbe=2 * UNIT, offset1=2 * UNIT,
                                  offset2=UNIT, integrating=16 * UNIT)
    return model.Blocks(vdd=1.8, source_current=170e-9, sink_current=170e-9, capacitors=capacitors,
                        timing=timing)


def ideal_constants():
    """alpha that makes V_BE + alpha 20 delta-V_BE constant, and the A and B that follow."""
    slope = (GAP_V - VBE_27_V) / KELVIN_27
    alpha = slope / (20 * THERMAL * math.log(8))
    return model.Constants(a=GAP_V / slope, b=-model.KELVIN, alpha=alpha)


def plain_timing(charges, stop=0.0, restart=0.0, comparator=0.0, unity=1e15):
    return model.Timing(charges=tuple(charges), stop_delays=(stop,) * model.HALVES,
                        restart_delays=(restart,) * model.HALVES, comparator_plus=comparator,
                        comparator_minus=comparator, unity_gain_hz=unity)


def offset_charges(blocks):
    c = blocks.capacitors
    return [c.offset1 * blocks.vdd if position % 2 == 0 else c.offset2 * blocks.vdd
            for position in range(model.HALVES)]


# Known answers

def test_ideal_pair_reads_true_temperature():
    vbe, dvbe = ideal_pnp(GRID)
    curve = model.error_curve(ideal_blocks(), ideal_constants(), GRID, vbe, dvbe)
    assert np.max(np.abs(curve.computed - GRID)) < 1e-9
    assert abs(curve.trim) < 1e-9
    assert curve.worst()[0] < 1e-9


def test_ideal_converter_with_timing_reads_true_temperature():
    blocks = ideal_blocks()
    timing = plain_timing(offset_charges(blocks), stop=5e-9, restart=1.1e-6, comparator=70e-9, unity=8e6)
    vbe, dvbe = ideal_pnp(GRID)
    curve = model.error_curve(model.with_timing(blocks, timing), ideal_constants(), GRID, vbe, dvbe)
    assert curve.worst()[0] < 1e-9


def test_one_percent_ratio_error_follows_the_equations():
    constants = ideal_constants()
    vbe, dvbe = ideal_pnp(GRID)
    curve = model.error_curve(ideal_blocks(sampling_units=40 * 1.01), constants, GRID, vbe, dvbe)

    # Predict the error from mu alone
    ratio = 20 * dvbe / vbe
    shift = constants.a * (model.mu(1.01 * ratio, constants.alpha) - model.mu(ratio, constants.alpha))
    predicted = shift - shift[35]
    assert np.allclose(curve.errors, predicted, atol=1e-9)

    # A 1 % higher ratio reads hotter before trim, by about A mu (1 - mu) / 100
    at_trim = model.mu(ratio[35], constants.alpha)
    assert curve.trim == pytest.approx(constants.a * at_trim * (1 - at_trim) * 0.01, rel=0.02)
    assert curve.trim > 0


def test_ratio_is_capacitor_ratio_times_voltage_ratio():
    blocks = ideal_blocks()
    result = model.frame(blocks, 0.65, 0.055)
    assert result.ratio == pytest.approx(20 * 0.055 / 0.65, rel=1e-12)


def test_half_periods_are_charge_over_current():
    blocks = ideal_blocks()
    result = model.frame(blocks, 0.65, 0.055)
    assert result.halves[0] == pytest.approx(2 * UNIT * 1.8 / 170e-9)
    assert result.halves[9] == pytest.approx((UNIT * 1.8 + 2 * UNIT * 0.65) / 170e-9)
    assert len(result.halves) == 24


def test_delays_add_at_reversals_only():
    blocks = ideal_blocks()
    plain = model.frame(blocks, 0.65, 0.055)
    stop, restart, comparator = 4e-9, 1.1e-6, 70e-9
    timed = model.frame(model.with_timing(blocks, plain_timing(offset_charges(blocks), stop, restart, comparator)),
                        0.65, 0.055)
    # Six reversals a frame, each adding twice the time from threshold to current stop
    expected = plain.chop_period + 24 * (restart - stop) + 6 * 2 * (comparator + stop)
    assert timed.chop_period == pytest.approx(expected, rel=1e-9)
    assert timed.ratio == pytest.approx(plain.ratio, rel=1e-12)


def test_event_term_of_each_group():
    blocks = ideal_blocks()
    unity = 8e6
    omega = 2 * math.pi * unity
    plain = model.frame(blocks, 0.65, 0.055)
    timed = model.frame(model.with_timing(blocks, plain_timing(offset_charges(blocks), unity=unity)), 0.65, 0.055)
    c = blocks.capacitors
    t2 = c.offset2 + c.sampling + c.vbe
    # Each group carries 4 C_T2 l / I from the lag and 4 / omega from its two reversals
    per_group = 4 * t2 / (c.integrating * omega) + 4 / omega
    for group in model.GROUPS:
        assert timed.groups[group] - plain.groups[group] == pytest.approx(per_group, rel=1e-9)


def test_unequal_currents_cancel_in_the_ratio():
    blocks = ideal_blocks()
    skewed = model.Blocks(vdd=1.8, source_current=176e-9, sink_current=171e-9, capacitors=blocks.capacitors)
    assert model.frame(skewed, 0.65, 0.055).ratio == pytest.approx(model.frame(blocks, 0.65, 0.055).ratio)



# Rotation of the unit sources

UNIT_ERRORS = np.array([0.03, -0.02, 0.01, -0.015, 0.005, 0.0, -0.01, 0.02, -0.02])


def unit_emitters(temps, errors=UNIT_ERRORS):
    """Ideal e1 and e2 with each unit on e1, the unit currents off by errors, as (unit, temp, emitter)."""
    vbe, dvbe = ideal_pnp(temps)
    thermal = THERMAL * (np.asarray(temps) + model.KELVIN)
    total = len(errors) - 1 + np.sum(errors)
    result = []
    for error in errors:
        e2 = vbe + thermal * np.log((total - error) / 8)
        e1 = vbe - dvbe + thermal * np.log(1 + error)
        result.append(np.stack((e1, e2), axis=-1))
    return np.array(result)


def test_rotation_removes_unit_mismatch():
    constants = ideal_constants()
    emitters = unit_emitters(GRID)
    vbe, dvbe = emitters[0, :, 1], emitters[0, :, 1] - emitters[0, :, 0]
    normal = model.error_curve(ideal_blocks(), constants, GRID, vbe, dvbe)
    ends = unit_emitters(np.array(readings.UNIT_TEMPS))
    vbe_units, dvbe_units = model.rotated_emitters(GRID, vbe, dvbe, ends, readings.UNIT_TEMPS)
    rotation = model.rotation_error_curve(ideal_blocks(), constants, GRID, vbe_units, dvbe_units)
    assert np.min(np.abs(normal.computed - GRID)) > 2.0
    assert np.max(np.abs(rotation.computed - GRID)) < 0.05


def test_unit_shifts_are_interpolated_with_their_signs():
    units = np.zeros((2, 2, 2))
    units[1, 0] = (1e-3, 0.2e-3)
    units[1, 1] = (3e-3, 0.4e-3)
    vbe_units, dvbe_units = model.rotated_emitters([0.0, 35.0, 70.0], [0.7] * 3, [0.05] * 3, units, (0.0, 70.0))
    assert vbe_units[1] == pytest.approx([0.7002, 0.7003, 0.7004])
    assert dvbe_units[1] == pytest.approx([0.0492, 0.0483, 0.0474])
    assert vbe_units[0] == pytest.approx([0.7] * 3)


def test_equal_units_rotate_to_the_normal_ratio():
    blocks = ideal_blocks()
    vbe, dvbe = [0.65] * 9, [0.055] * 9
    assert model.rotation_ratio(blocks, vbe, dvbe) == pytest.approx(model.frame(blocks, 0.65, 0.055).ratio)


def test_unit_readings_need_two_temperatures():
    with pytest.raises(model.ModelError):
        model.rotated_emitters(GRID, *ideal_pnp(GRID), np.zeros((9, 1, 2)), (0.0, 70.0))


def write_units(folder, end=18e-6, step=1e-7, drift=0.0):
    time = np.arange(0.0, end + step / 2, step)
    unit = np.clip(((time - 10e-9) // readings.UNIT_SLOT).astype(int), 0, 8)
    for name in ("units_cold.txt", "units_hot.txt"):
        e1 = 0.6 + 1e-3 * unit + drift * time
        e2 = 0.7 - 1e-4 * unit
        rows = np.column_stack((time, e1, e2))
        np.savetxt(folder / name, rows, header="time v(e1) v(e2)", comments="")


def test_unit_readings_take_each_slot(tmp_path):
    write_units(tmp_path)
    emitters = readings.units(tmp_path)
    assert emitters.shape == (9, 2, 2)
    assert emitters[:, 0, 0] == pytest.approx(0.6 + 1e-3 * np.arange(9))
    assert emitters[:, 1, 1] == pytest.approx(0.7 - 1e-4 * np.arange(9))


def test_short_unit_readings_fail(tmp_path):
    write_units(tmp_path, end=12e-6)
    with pytest.raises(readings.ReadingError, match="before the last unit"):
        readings.units(tmp_path)


def test_unsettled_unit_readings_fail(tmp_path):
    write_units(tmp_path, drift=10.0)
    with pytest.raises(readings.ReadingError, match="still moves"):
        readings.units(tmp_path)


def test_missing_unit_readings_fail(tmp_path):
    write_units(tmp_path)
    (tmp_path / "units_hot.txt").unlink()
    with pytest.raises(readings.ReadingError, match="missing"):
        readings.units(tmp_path)


def test_unit_deck_must_match_the_sweep():
    temps = np.array([0.0, 35.0, 70.0])
    vbe, dvbe = np.array([0.75, 0.69, 0.62]), np.array([0.050, 0.054, 0.058])
    emitters = np.zeros((9, 2, 2))
    emitters[0, 0] = (0.75 - 0.050, 0.75)
    emitters[0, 1] = (0.62 - 0.058, 0.62)
    model_bench.check_units(emitters, temps, vbe, dvbe)
    emitters[0, 1, 0] += 5e-6
    with pytest.raises(model_bench.BenchError, match="70 C"):
        model_bench.check_units(emitters, temps, vbe, dvbe)



def write_levels(folder, e1, e2):
    (folder / "levels.txt").write_text(f"v(vdd) = 1.8\nv(vcm) = 0.7\nv(e1) = {e1!r}\nv(e2) = {e2!r}\n")


def test_block_deck_must_draw_as_the_unit_deck(tmp_path):
    def vbe_fit(temp):
        return 0.75 - 0.002 * temp

    def dvbe_fit(temp):
        return 0.050 + 0.0002 * temp

    # At 27 C the sweep gives e2 0.696 V and e1 0.6406 V
    write_levels(tmp_path, 0.6406 + 3e-6, 0.696 - 3e-6)
    model_bench.check_draw(tmp_path, 27.0, vbe_fit, dvbe_fit)
    for e1, e2 in ((0.6406 + 20e-6, 0.696), (0.6406, 0.696 - 20e-6)):
        write_levels(tmp_path, e1, e2)
        with pytest.raises(model_bench.BenchError, match="27 C"):
            model_bench.check_draw(tmp_path, 27.0, vbe_fit, dvbe_fit)
    (tmp_path / "levels.txt").write_text("v(vdd) = 1.8\n")
    with pytest.raises(readings.ReadingError):
        model_bench.check_draw(tmp_path, 27.0, vbe_fit, dvbe_fit)


def test_unit_deck_takes_the_sweep_step(monkeypatch):
    monkeypatch.setattr(model_bench, "TEMP_STEP", 1.0)
    assert "dc temp 0 70 $&temp_step" in model_bench.unit_deck()
    assert "let temp_step = 1\n" in model_bench.unit_deck()
    assert "dc temp" not in model_bench.block_deck(True)


# Resolution estimate

def flat_noise(ota=50e-9, vcm=100e-9):
    freqs = np.logspace(3, 8, 51)
    return model.Noise(ota_density=(freqs, np.full(51, ota)), vcm_density=(freqs, np.full(51, vcm)),
                       temp_k=300.0)


def timed_blocks(**capacitors):
    blocks = ideal_blocks()
    c = model.Capacitors(**{**vars(blocks.capacitors), **capacitors})
    blocks = model.Blocks(vdd=1.8, source_current=170e-9, sink_current=170e-9, capacitors=c)
    timing = plain_timing(offset_charges(blocks), stop=5e-9, restart=1.1e-6, comparator=70e-9, unity=8e6)
    return model.with_timing(blocks, timing)


def test_counter_noise_falls_with_its_clock_and_the_frames():
    blocks, constants, noise = timed_blocks(), ideal_constants(), flat_noise()
    vbe, dvbe = ideal_pnp([35.0])
    base = model.resolution(blocks, constants, noise, vbe[0], dvbe[0], terms=("counter",))
    faster = model.resolution(blocks, constants, noise, vbe[0], dvbe[0], counter_hz=64e6, terms=("counter",))
    longer = model.resolution(blocks, constants, noise, vbe[0], dvbe[0], frames=4 * model.FRAMES,
                              terms=("counter",))
    assert faster == pytest.approx(base / 2)
    assert longer == pytest.approx(base / 2)


def test_conversion_time_and_counter_width():
    result = model.Frame(np.full(24, 5e-6), {"offset": 30e-6, "vbe": 40e-6, "dvbe": 50e-6})
    long = model.conversion(result, frames=324, counter_hz=32e6)
    short = model.conversion(result, frames=126, counter_hz=32e6)
    assert long.time == pytest.approx(324 * 120e-6)
    assert short.time == pytest.approx(126 * 120e-6)
    # 50 us at 32 MHz is 1600 counts a frame, 518,400 over 324 frames, which needs 19 bits
    assert long.largest_count == 518400
    assert long.counter_bits == 19
    assert short.counter_bits == 18


def test_conversion_of_part_of_a_rotation_is_refused():
    result = model.Frame(np.full(24, 5e-6), {"offset": 30e-6, "vbe": 40e-6, "dvbe": 50e-6})
    for frames in (0, 32, 325):
        with pytest.raises(model.ModelError):
            model.conversion(result, frames=frames)


def test_vcm_offset_cancels_in_every_half():
    vbe, dvbe = ideal_pnp([35.0])
    times, weights, corners = model.event_weights(timed_blocks(), vbe[0], dvbe[0], "vcm")
    assert np.max(np.abs(weights.sum(axis=1))) < 1e-9 * np.max(np.abs(weights))


def test_ota_offset_takes_the_joining_plates_and_cancels_in_the_group():
    blocks = timed_blocks()
    c = blocks.capacitors
    vbe, dvbe = ideal_pnp([35.0])
    times, weights, corners = model.event_weights(blocks, vbe[0], dvbe[0], "ota")
    assert np.max(np.abs(weights.sum(axis=1))) < 1e-9 * np.max(np.abs(weights))
    skewed = model.with_timing(model.Blocks(vdd=1.8, source_current=180e-9, sink_current=160e-9,
                                            capacitors=c), blocks.timing)
    times, weights, corners = model.event_weights(skewed, vbe[0], dvbe[0], "ota")
    joining = c.offset1 + c.offset2 + c.sampling + c.vbe
    expected = 2 * joining * (1 / 180e-9 - 1 / 160e-9)
    assert weights.sum(axis=1) == pytest.approx([expected] * 3, rel=1e-9)


def test_crossings_add_at_reversals_only():
    blocks = timed_blocks()
    c = blocks.capacitors
    vbe, dvbe = ideal_pnp([35.0])
    t2 = c.offset2 + c.sampling + c.vbe + c.summing
    for source, feedback in (("ota", c.integrating), ("vcm", 0.0)):
        times, weights, corners = model.event_weights(blocks, vbe[0], dvbe[0], source)
        # Crossing 1 joins two "+" halves, crossing 2 ends the "+" sub-cycle and turns the ramp
        assert weights[0, 1] == pytest.approx(0.0, abs=1e-6 * np.max(np.abs(weights)))
        assert abs(weights[0, 2]) == pytest.approx(2 * (feedback + t2) / blocks.source_current)


def test_unknown_noise_source_is_refused():
    vbe, dvbe = ideal_pnp([35.0])
    with pytest.raises(model.ModelError):
        model.event_weights(timed_blocks(), vbe[0], dvbe[0], "shot")


def test_event_noise_scales_with_its_density_and_frames():
    vbe, dvbe = ideal_pnp([35.0])
    blocks, constants = timed_blocks(), ideal_constants()
    one = model.resolution(blocks, constants, flat_noise(ota=50e-9, vcm=0.0), vbe[0], dvbe[0], terms=("ota",))
    twice = model.resolution(blocks, constants, flat_noise(ota=100e-9, vcm=0.0), vbe[0], dvbe[0], terms=("ota",))
    longer = model.resolution(blocks, constants, flat_noise(ota=50e-9, vcm=0.0), vbe[0], dvbe[0],
                              frames=4 * model.FRAMES, terms=("ota",))
    assert one > 0
    assert twice == pytest.approx(2 * one, rel=1e-9)
    assert longer == pytest.approx(one / 2, rel=1e-9)


def test_unknown_noise_term_is_refused():
    vbe, dvbe = ideal_pnp([35.0])
    with pytest.raises(model.ModelError):
        model.resolution(timed_blocks(), ideal_constants(), flat_noise(), vbe[0], dvbe[0], terms=("shot",))


def write_noise(folder, vcm=1e-7, shift=1.0):
    freqs = np.logspace(3, 8, 51)
    np.savetxt(folder / "noise.txt", np.column_stack((freqs, np.full(51, 2e-7), np.full(51, 2e-7))),
               header="frequency inoise_spectrum onoise_spectrum", comments="")
    np.savetxt(folder / "noise_vcm.txt", np.column_stack((freqs * shift, np.full(51, vcm))),
               header="frequency onoise_spectrum", comments="")


def test_noise_reading_takes_vcm_out(tmp_path):
    write_noise(tmp_path)
    noise = readings.noise(tmp_path, 27.0)
    assert noise.ota_density[1] == pytest.approx(np.full(51, math.sqrt(3) * 1e-7))
    assert noise.vcm_density[1] == pytest.approx(np.full(51, 1e-7))


def test_noise_reading_refuses_vcm_above_the_input(tmp_path):
    write_noise(tmp_path, vcm=3e-7)
    with pytest.raises(readings.ReadingError, match="exceeds"):
        readings.noise(tmp_path, 27.0)


def test_noise_reading_refuses_other_frequencies(tmp_path):
    write_noise(tmp_path, shift=1.1)
    with pytest.raises(readings.ReadingError, match="frequencies"):
        readings.noise(tmp_path, 27.0)


# Worst values in both orders

@pytest.mark.parametrize("errors, at", [([0.1, -0.5, 0.2, 0.0], 1.0), ([0.0, 0.2, -0.5, 0.1], 2.0)])
def test_worst_error_in_both_orders(errors, at):
    curve = model.ErrorCurve(np.arange(4.0), np.zeros(4), 0.0, np.array(errors))
    assert curve.worst(0, 3) == (0.5, at)


@pytest.mark.parametrize("errors, at", [([0.9, 0.3, 0.1, 0.0], 1.0), ([0.0, 0.1, 0.3, 0.9], 2.0)])
def test_worst_error_keeps_to_its_range(errors, at):
    curve = model.ErrorCurve(np.arange(4.0), np.zeros(4), 0.0, np.array(errors))
    assert curve.worst(1, 2) == (0.3, at)


def test_trim_needs_its_temperature_on_the_grid():
    vbe, dvbe = ideal_pnp([0.0, 10.0])
    with pytest.raises(model.ModelError):
        model.error_curve(ideal_blocks(), ideal_constants(), [0.0, 10.0], vbe, dvbe)


# Missing and garbled inputs

def test_negative_current_is_refused():
    blocks = ideal_blocks()
    broken = model.Blocks(vdd=1.8, source_current=-1e-9, sink_current=170e-9, capacitors=blocks.capacitors)
    with pytest.raises(model.ModelError):
        model.frame(broken, 0.65, 0.055)


def test_short_timing_is_refused():
    blocks = ideal_blocks()
    timing = plain_timing(offset_charges(blocks)[:7])
    with pytest.raises(model.ModelError):
        model.frame(model.with_timing(blocks, timing), 0.65, 0.055)


def test_missing_table_fails(tmp_path):
    with pytest.raises(readings.ReadingError, match="missing"):
        readings.table(tmp_path / "pnp.txt", ["v(e1)"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "pnp.txt"
    path.write_text(" temp-sweep v(e1) v(e2)\n 0 0.69 0.74\n 10 0.6x7 0.72\n")
    with pytest.raises(readings.ReadingError):
        readings.table(path, ["v(e1)", "v(e2)"])


def test_table_without_a_column_fails(tmp_path):
    path = tmp_path / "pnp.txt"
    path.write_text(" temp-sweep v(e1)\n 0 0.69\n 10 0.68\n")
    with pytest.raises(readings.ReadingError, match="no column"):
        readings.table(path, ["v(e1)", "v(e2)"])


def test_complex_column_is_joined(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency i(vr) i(vr)\n 1000 1e-10 6.3e-8\n")
    data = readings.table(path, ["i(vr)"])
    assert data["i(vr)"][0] == pytest.approx(1e-10 + 6.3e-8j)


def test_printed_value_must_be_one_number(tmp_path):
    path = tmp_path / "source.txt"
    path.write_text("i(vi) = 1.7e-07\n")
    assert readings.printed(path, "i(vi)") == pytest.approx(1.7e-7)
    path.write_text("i(vi) = nan\n")
    with pytest.raises(readings.ReadingError):
        readings.printed(path, "i(vi)")
    path.write_text("")
    with pytest.raises(readings.ReadingError):
        readings.printed(path, "i(vi)")


MIM = "sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03"


def unit_netlist(path, sampler, integrator):
    path.write_text("\n".join([".subckt tsense_sampler vss sum", *sampler, ".ends",
                               ".subckt tsense_integrator vss sum vint", *integrator, ".ends"]) + "\n")


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "cells.spice"
    unit_netlist(path, [f"XCS1 cs_top cs_bot {MIM}", f"XCO1_1 o1_top o1_bot {MIM}", f"XCO2_1 o2_top o2_bot {MIM}"],
                 [f"XCI1 sum vint {MIM}"])
    with pytest.raises(readings.ReadingError, match="no vbe"):
        readings.unit_counts(path)


def test_units_counted_by_plates(tmp_path):
    path = tmp_path / "cells.spice"

    # Name the units as an extraction does, beside dummies and units of other plates
    sampler = [f"X{unit} cs_top cs_bot {MIM}" for unit in range(40)]
    sampler += [f"X{40 + unit} be_top be_bot {MIM}" for unit in range(2)]
    sampler += [f"X42 o1_top o1_bot {MIM}", f"X43 o1_top o1_bot {MIM}", f"X44 o2_top", f"+ o2_bot {MIM}"]
    sampler += [f"X{45 + unit} vss vss {MIM}" for unit in range(20)]
    integrator = [f"X{unit} sum vint {MIM}" for unit in range(16)] + [f"X16 nz vint {MIM}"]
    unit_netlist(path, sampler, integrator)
    counts = readings.unit_counts(path)
    assert counts == {"sampling": 40, "vbe": 2, "offset1": 2, "offset2": 1, "integrating": 16}


def test_units_need_one_sampler(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt tsense_integrator vss sum vint\nXCI1 sum vint {MIM}\n.ends\n")
    with pytest.raises(readings.ReadingError, match="defines tsense_sampler 0 times"):
        readings.unit_counts(path)


def test_capacitors_from_both_states(tmp_path):
    omega = 2 * math.pi * 1e3
    (tmp_path / "ac_sampling.txt").write_text(f" frequency i(vr) i(vr)\n 1000 0 {omega * 10.5e-12}\n")
    (tmp_path / "ac_vss.txt").write_text(f" frequency i(vr) i(vr)\n 1000 0 {omega * 10e-12}\n")
    counts = {"sampling": 40, "vbe": 2, "offset1": 2, "offset2": 1, "integrating": 16}
    result = readings.capacitors(tmp_path, counts)
    assert result.sampling == pytest.approx(10e-12)
    assert result.vbe == pytest.approx(0.5e-12)
    assert result.integrating == pytest.approx(4e-12)


def test_garbled_constants_fail(tmp_path, monkeypatch):
    path = tmp_path / "constants.json"
    path.write_text(json.dumps({"a": 680.0, "b": "x"}))
    monkeypatch.setattr(model_bench, "CONSTANTS", path)
    with pytest.raises(model_bench.BenchError):
        model_bench.load_constants()
    path.unlink()
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.load_constants()
