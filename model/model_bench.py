#!/usr/bin/env python3
"""tsense model bench."""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import figures  # noqa: E402
import readings  # noqa: E402
import tsense_model as model  # noqa: E402

CONSTANTS = ROOT / "model" / "constants.json"
BLOCK_DECK = ROOT / "model" / "blocks.sp"
UNIT_DECK = ROOT / "model" / "units.sp"
TOP = ROOT / "spice" / "tsense.spice"
HARNESS = ROOT / "benches" / "whole_circuit.inc"
SEQUENCER = ROOT / "build" / "seq.vvp"

# PNP voltages are simulated every TEMP_STEP C and fitted by a polynomial of this degree
TEMP_STEP = float(os.environ.get("MODEL_TEMP_STEP", "10"))
FIT_DEGREE = 4
FIT_LIMIT = 10e-6
# Unit 0 of the unit deck's transients must read as its sweep
UNIT_MATCH = 2e-6
# The block deck's emitters must read as the sweep, or the two decks drew different mismatch
DRAW_MATCH = 10e-6
GRID_STEP = 1.0

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|"
                    r"no such (vector|command)|unable to open|cannot open|undefined parameter")


class BenchError(Exception):
    pass


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise BenchError("SIGNOFF_DIR is not a folder")
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise BenchError(f"the run folder has no {name}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    return folder, vdd, temp, os.environ.get("SIGNOFF_SEED", ""), os.environ.get("SIGNOFF_CORNER", "")


def simulate(folder, deck_name, text, label):
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    progress(f"{label}: ngspice -b {deck_name}")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode or found:
        cause = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise BenchError(f"{label} failed ({cause}); see {log.name}")


def block_deck(timing):
    text = BLOCK_DECK.read_text()
    return re.sub(r"(?m)^let timing = 1$", f"let timing = {int(timing)}", text, count=1)


def unit_deck():
    text = UNIT_DECK.read_text()
    return re.sub(r"(?m)^let temp_step = 10$", f"let temp_step = {TEMP_STEP:g}", text, count=1)


def whole_deck(folder):
    """The whole circuit as in the top bench, from this run's header and cells."""
    link = folder / "seq.vvp"
    link.unlink(missing_ok=True)
    if not SEQUENCER.is_file():
        raise BenchError("build/seq.vvp is missing (make rtl)")
    link.symlink_to(SEQUENCER)
    top = [line for line in TOP.read_text().splitlines()[1:] if not line.lower().startswith(".include")]
    harness = HARNESS.read_text().replace('"$ROOT/build/seq.vvp"', '"./seq.vvp"')
    if '"./seq.vvp"' not in harness:
        raise BenchError("the harness names no sequencer under $ROOT/build")
    return "\n".join([
        "tsense whole circuit for the model's chop period",
        ".include header.spice",
        ".include cells.spice",
        *top,
        "Xdut vdd 0 en ph_pin chop_pin chop1_pin grp0_pin grp1_pin park_pin rst_pin",
        "+ sel0_pin sel1_pin sel2_pin sel3_pin sel4_pin sel5_pin sel6_pin sel7_pin sel8_pin cmp tsense",
        ".param test_frames=0",
        ".param dem_frames=0",
        harness,
        ".end",
    ]) + "\n"


def transistor_chop_period(folder, vdd):
    wave = figures.read_wave(folder / "wave.txt", ["v(tout_pin)", "v(frame_pin)", "v(ph_pin)", "v(rst_pin)"])
    return figures.measured_cycle(wave, vdd).chop_period()


def load_constants():
    if not CONSTANTS.is_file():
        raise BenchError("model/constants.json is missing (make model_fit)")
    try:
        data = json.loads(CONSTANTS.read_text())
        return model.Constants(a=float(data["a"]), b=float(data["b"]), alpha=float(data["alpha"]))
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"model/constants.json cannot be read: {error}") from None


def pnp_curves(temps, vbe, dvbe, grid):
    """V_BE and delta-V_BE as functions of temperature, with the largest miss at a simulated point.

    A sweep that simulated every grid temperature is used as it is. A coarser one is fitted by
    a polynomial, which must pass every simulated point within FIT_LIMIT.
    """
    if np.all(np.isin(np.round(grid, 6), np.round(temps, 6))):
        return [((lambda at, values=values: np.interp(at, temps, values)), 0.0) for values in (vbe, dvbe)]
    fits = []
    for name, values in (("V_BE", vbe), ("delta-V_BE", dvbe)):
        degree = min(FIT_DEGREE, len(temps) - 1)
        fit = np.polynomial.Polynomial.fit(temps, values, degree)
        residual = float(np.max(np.abs(fit(temps) - values)))
        if residual > FIT_LIMIT:
            raise BenchError(f"the {name} polynomial misses a simulated point by {residual * 1e6:.1f} uV")
        fits.append((fit, residual))
    return fits


def check_draw(folder, temp, vbe_fit, dvbe_fit):
    """Fail unless the block deck's emitters read as the unit deck's sweep at the run's temperature.

    Both decks lead with the bias and the PNP core, so a seeded run draws the same mismatch for
    them in both. A different draw would move e1 by about a millivolt.
    """
    e2 = readings.printed(folder / "levels.txt", "v(e2)")
    e1 = readings.printed(folder / "levels.txt", "v(e1)")
    expected_e2 = float(vbe_fit(temp))
    expected_e1 = expected_e2 - float(dvbe_fit(temp))
    miss = max(abs(e1 - expected_e1), abs(e2 - expected_e2))
    if miss > DRAW_MATCH:
        raise BenchError(f"the block deck's emitters read {miss * 1e6:.2f} uV away from the unit deck's sweep "
                         f"at {temp:g} C")


def check_units(emitters, temps, vbe, dvbe):
    """Fail unless unit 0 of the unit deck's transients reads as its sweep at both ends."""
    for column, at in enumerate(readings.UNIT_TEMPS):
        found = np.flatnonzero(np.isclose(temps, at))
        if len(found) != 1:
            raise BenchError(f"the PNP sweep has no point at {at:g} C for the unit readings")
        e2 = vbe[found[0]]
        e1 = e2 - dvbe[found[0]]
        miss = max(abs(emitters[0, column, 0] - e1), abs(emitters[0, column, 1] - e2))
        if miss > UNIT_MATCH:
            raise BenchError(f"unit 0 reads {miss * 1e6:.2f} uV away from the PNP sweep at {at:g} C")


def main():
    folder, vdd, temp, seed, corner = environment()
    timing = not seed
    progress(f"corner {corner or '-'}, {temp:g} C, {vdd} V, seed {seed or '-'}, "
             f"{'with' if timing else 'without'} the timing analyses")

    # Simulate the blocks, then the PNP core over temperature
    simulate(folder, "blocks.sp", block_deck(timing), "blocks")
    simulate(folder, "units.sp", unit_deck(), "units")
    counts = readings.unit_counts(folder / "cells.spice")
    temps, vbe, dvbe = readings.pnp(folder)
    if temps[0] > model.RANGE_C[0] or temps[-1] < model.RANGE_C[1]:
        raise BenchError(f"the PNP sweep covers {temps[0]:g} to {temps[-1]:g} C only")
    blocks = readings.blocks(folder, counts)
    progress(f"PNP at {len(temps)} temperatures; I_int {blocks.source_current * 1e9:.3f} nA source, "
             f"{blocks.sink_current * 1e9:.3f} nA sink; C_S {blocks.capacitors.sampling * 1e12:.4f} pF, "
             f"C_BE {blocks.capacitors.vbe * 1e12:.4f} pF")

    noise = None
    extra = {}
    if timing:
        unity, summing = readings.ota(folder, blocks.capacitors.integrating)
        capacitors = model.Capacitors(**{**asdict(blocks.capacitors), "summing": summing})
        reading = readings.timing(folder, blocks, vdd)
        blocks = model.Blocks(vdd=blocks.vdd, source_current=blocks.source_current,
                              sink_current=blocks.sink_current, capacitors=capacitors,
                              timing=readings.full_timing(reading, unity))
        noise = readings.noise(folder, temp)
        extra = {"lag_up_mv": reading["lags"]["up"] * 1e3, "lag_down_mv": reading["lags"]["down"] * 1e3,
                 "lag_ac_mv": blocks.source_current / blocks.capacitors.integrating / (2 * math.pi * unity) * 1e3,
                 "ramp_up_v_per_us": reading["slopes"]["up"] * 1e-6,
                 "ramp_down_v_per_us": reading["slopes"]["down"] * 1e-6}
    (folder / "parameters.json").write_text(json.dumps({
        "corner": corner, "temp_c": temp, "seed": seed,
        "pnp": {"temps_c": temps.tolist(), "vbe_v": vbe.tolist(), "dvbe_v": dvbe.tolist()},
        "blocks": asdict(blocks)}, indent=1) + "\n")

    # Evaluate the model over 0 to 70 C
    grid = np.arange(model.RANGE_C[0], model.RANGE_C[1] + GRID_STEP / 2, GRID_STEP)
    (vbe_fit, vbe_residual), (dvbe_fit, dvbe_residual) = pnp_curves(temps, vbe, dvbe, grid)
    check_draw(folder, temp, vbe_fit, dvbe_fit)
    constants = load_constants()
    curve = model.error_curve(blocks, constants, grid, vbe_fit(grid), dvbe_fit(grid))
    worst, worst_at = curve.worst()
    body, body_at = curve.worst(*model.BODY_C)
    here = model.frame(blocks, float(vbe_fit(temp)), float(dvbe_fit(temp)))
    progress(f"worst error {worst:.4f} C at {worst_at:g} C, trim {curve.trim:+.4f} C")

    # Evaluate a conversion that rotates every unit onto e1
    emitters = readings.units(folder)
    check_units(emitters, temps, vbe, dvbe)
    vbe_units, dvbe_units = model.rotated_emitters(grid, vbe_fit(grid), dvbe_fit(grid), emitters,
                                                   readings.UNIT_TEMPS)
    rotation = model.rotation_error_curve(blocks, constants, grid, vbe_units, dvbe_units)
    worst_dem, worst_dem_at = rotation.worst()
    body_dem, _ = rotation.worst(*model.BODY_C)
    progress(f"with the rotation: worst error {worst_dem:.4f} C at {worst_dem_at:g} C, "
             f"trim {rotation.trim:+.4f} C")
    for name, result in (("error_curve.txt", curve), ("error_curve_dem.txt", rotation)):
        np.savetxt(folder / name, np.column_stack((result.temps, result.computed, result.errors)),
                   header="temp_c computed_c error_c", fmt="%.6f")

    vbe_here, dvbe_here = model.rotated_emitters([temp], [float(vbe_fit(temp))], [float(dvbe_fit(temp))],
                                                 emitters, readings.UNIT_TEMPS)

    # Spread of the unit currents, from e1's steps at 0 C
    logs = (emitters[:, 0, 0] - emitters[0, 0, 0]) / model.thermal_voltage(readings.UNIT_TEMPS[0])
    unit_spread = float(np.std(np.exp(logs - np.mean(logs)), ddof=1))

    values = [
        ("temp_error_c", worst),
        ("temp_error_at_c", worst_at),
        ("temp_error_body_c", body),
        ("trim_c", curve.trim),
        ("temp_error_dem_c", worst_dem),
        ("temp_error_dem_at_c", worst_dem_at),
        ("temp_error_body_dem_c", body_dem),
        ("trim_dem_c", rotation.trim),
        ("unit_spread_pct", unit_spread * 100),
        ("vbe_v", float(vbe_fit(temp))),
        ("dvbe_mv", float(dvbe_fit(temp)) * 1e3),
        ("pnp_fit_residual_uv", max(vbe_residual, dvbe_residual) * 1e6),
        ("x_model", here.ratio),
        ("x_model_dem", model.rotation_ratio(blocks, vbe_here[:, 0], dvbe_here[:, 0])),
        ("i_source_na", blocks.source_current * 1e9),
        ("i_sink_na", blocks.sink_current * 1e9),
        ("c_s_pf", blocks.capacitors.sampling * 1e12),
        ("c_be_pf", blocks.capacitors.vbe * 1e12),
    ]

    if timing:
        t = blocks.timing
        body_vbe, body_dvbe = float(vbe_fit(model.TRIM_C)), float(dvbe_fit(model.TRIM_C))
        standard = model.conversion(here, model.FRAMES)
        short = model.conversion(here, model.SHORT_FRAMES)
        values += [
            ("resolution_c", model.resolution(blocks, constants, noise, body_vbe, body_dvbe)),
            ("conversion_frames", standard.frames),
            ("conversion_ms", standard.time * 1e3),
            ("counter_bits", standard.counter_bits),
            ("resolution_short_c", model.resolution(blocks, constants, noise, body_vbe, body_dvbe,
                                                    frames=model.SHORT_FRAMES)),
            ("conversion_short_frames", short.frames),
            ("conversion_short_ms", short.time * 1e3),
            ("counter_short_bits", short.counter_bits),
            ("resolution_frame_c", model.resolution(blocks, constants, noise, body_vbe, body_dvbe, frames=1)),
            *((f"resolution_{term}_c", model.resolution(blocks, constants, noise, body_vbe, body_dvbe,
                                                        terms=(term,)))
              for term in model.NOISE_TERMS),
            ("unity_gain_mhz", t.unity_gain_hz * 1e-6),
            ("summing_pf", blocks.capacitors.summing * 1e12),
            ("comparator_plus_ns", t.comparator_plus * 1e9),
            ("comparator_minus_ns", t.comparator_minus * 1e9),
            ("stop_ns", float(np.mean(t.stop_delays)) * 1e9),
            ("restart_ns", float(np.mean(t.restart_delays)) * 1e9),
            ("ota_offset_mv", t.ota_offset * 1e3),
            ("t1_charge_pc", float(np.mean(t.charges[0::2])) * 1e12),
            ("t2_charge_pc", float(np.mean(t.charges[1::2])) * 1e12),
            *extra.items(),
            ("chop_period_model_us", here.chop_period * 1e6),
        ]
        values += [(f"half_{index:02d}_us", value * 1e6) for index, value in enumerate(here.halves, start=1)]

        # Run the whole circuit for the chop period on transistors
        simulate(folder, "whole.sp", whole_deck(folder), "whole circuit")
        measured = transistor_chop_period(folder, vdd)
        values += [("chop_period_transistor_us", measured * 1e6),
                   ("chop_period_error_pct", abs(here.chop_period / measured - 1) * 100),
                   ("chop_period_error_signed_pct", (here.chop_period / measured - 1) * 100)]

    for name, value in values:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, readings.ReadingError, model.ModelError, figures.FigureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
