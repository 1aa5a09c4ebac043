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


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt tsense_sampler a b\nXCS1 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n")
    with pytest.raises(readings.ReadingError, match="no vbe"):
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
