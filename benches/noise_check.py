#!/usr/bin/env python3
"""tsense transient noise check."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import figures  # noqa: E402
import readings  # noqa: E402
import tsense_model as model  # noqa: E402

TOP = ROOT / "spice" / "tsense.spice"
HARNESS = ROOT / "benches" / "whole_circuit.inc"
SEQUENCER = ROOT / "build" / "seq.vvp"
CONSTANTS = ROOT / "model" / "constants.json"

FRAMES = 4
SEEDS = (1, 2, 3)
PARALLEL = 2

# Noise source
# White bands held for whole multiples of 40 ns, half an octave apart, change together on the
# 40 ns grid. Each change is a breakpoint that restarts the solver with a short step, so the
# grid sets the run time, and 40 ns leaves out the band above about 10 MHz. The model is
# therefore also evaluated with the injected density.
BASE_STEP = 40e-9
BANDS = 26
FIT_BAND = (1e3, 10e6)
FIT_POINTS = 200
FIT_ROUNDS = 20000
FIT_EMPHASIS = 3.0
FIT_FLOOR = 1e-6

# Source check
# The record is read four times in each 40 ns slot, so that the spectrum holds the slots' own
# roll-off up to 50 MHz instead of folding it back below 12.5 MHz.
SOURCE_RECORD = 8e-3
SEGMENT_SLOTS = 2 ** 16
SLOT_SAMPLES = 4
CHECK_BANDS = ((1e3, 10e3), (10e3, 100e3), (100e3, 300e3), (300e3, 1e6), (1e6, 3e6), (3e6, 10e6))
CHECK_LIMIT = 0.25

CONFIDENCE = 0.95

# The event estimate integrates the density over this band

# The integrator's input device on vcm, and the net that replaces vcm on its gate
INPUT_LINE = re.compile(r"(?im)^(XM2\s+\S+\s+)vcm(\s+tail\s+tail\s.*)$")
NOISY_GATE = "vcm_noisy"

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|"
                    r"no such (vector|command)|unable to open|cannot open|undefined parameter")

WAVE_COLUMNS = ["v(tout_pin)", "v(frame_pin)", "v(ph_pin)", "v(rst_pin)"]


class NoiseError(Exception):
    pass


def progress(message):
    print(f"noise_check: {message}", file=sys.stderr, flush=True)


# Staircase noise

def held_density(freqs, step, variance):
    """One-sided density in V^2/Hz of white values held for step each."""
    return 2 * variance * step * np.sinc(np.asarray(freqs, dtype=float) * step) ** 2


def band_steps(base=BASE_STEP, count=BANDS):
    """1, 2, 3, 4, 6, 8, 12 ... times the base step."""
    multiples = sorted({2 ** power for power in range(count)} | {3 * 2 ** power for power in range(count)})
    return base * np.array(multiples[:count], dtype=float)


def synthesized_density(freqs, steps, variances):
    return sum(held_density(freqs, step, variance) for step, variance in zip(steps, variances))


def fit_bands(freqs, target, steps, emphasis=FIT_EMPHASIS, rounds=FIT_ROUNDS):
    """Variances of the held bands whose sum follows a target density in V^2/Hz.

    The relative error is minimised over log-spaced frequencies with non-negative variances, by
    multiplicative updates, which keep every variance at or above zero. Each frequency's weight
    grows with its share of the noise power (f times the density), by up to emphasis, so that
    the fit follows the band that carries the power most closely.
    """
    freqs = np.asarray(freqs, dtype=float)
    target = np.asarray(target, dtype=float)
    if freqs.shape != target.shape or freqs.size < len(steps):
        raise NoiseError("the fit needs at least one frequency for each band")
    if not np.all(np.isfinite(target)) or np.any(target <= 0):
        raise NoiseError("the target density must be positive and finite")
    share = freqs * target
    weights = 1 + emphasis * share / np.max(share)
    basis = np.column_stack([held_density(freqs, step, 1.0) for step in steps]) / target[:, None]
    numerator = basis.T @ weights
    gram = basis.T @ (basis * weights[:, None])
    variances = np.full(len(steps), 1.0 / np.max(numerator))
    for _ in range(rounds):
        variances *= numerator / np.maximum(gram @ variances, 1e-300)

    # Drop bands that the fit left negligible
    variances[variances < FIT_FLOOR * np.max(variances)] = 0.0
    return variances


def source_lines(steps, sigmas, top, bottom, name="Vnoise"):
    """Seeded Gaussian sources in series from bottom up to top.

    Each band after the first starts a further fraction of the shortest step late, so that no
    two bands change at the same moment. Every source moves its next change on by its step
    less the simulator's minimum break, and bands that meet on a common grid drift apart by a
    few 1e-20 s, which stopped a run with a time step too small.
    """
    if len(steps) != len(sigmas) or not len(steps):
        raise NoiseError("each band needs one step and one standard deviation")
    nets = [top] + [f"{name.lower()}_{index}" for index in range(1, len(steps))] + [bottom]
    stagger = min(steps) / (len(steps) + 1)
    lines = []
    for index, (step, sigma) in enumerate(zip(steps, sigmas)):
        if not (step > 0 and sigma >= 0 and math.isfinite(sigma)):
            raise NoiseError(f"band {index} has step {step} and sigma {sigma}")
        lines.append(f"{name}{index} {nets[index]} {nets[index + 1]} dc 0 "
                     f"trrandom(2 {step:.6g} {index * stagger:.6g} {sigma:.6g} 0)")
    return lines


# Deck composition

def integrator_with_noise(cells, lines):
    """The netlist with the noise sources between vcm and the gate of the integrator's XM2."""
    body = re.search(r"(?ims)^\.subckt\s+tsense_integrator\s.*?^\.ends\b[^\n]*$", cells)
    if body is None:
        raise NoiseError("the netlist holds no tsense_integrator subcircuit")
    text = body.group(0)
    found = INPUT_LINE.findall(text)
    if len(found) != 1:
        raise NoiseError(f"tsense_integrator holds {len(found)} lines 'XM2 ... vcm tail tail', where one is expected")
    text = INPUT_LINE.sub(lambda match: match.group(1) + NOISY_GATE + match.group(2), text)
    end = re.search(r"(?im)^\.ends\b", text)
    text = text[:end.start()] + "\n".join(["* seeded input noise"] + lines) + "\n" + text[end.start():]
    return cells[:body.start()] + text + cells[body.end():]


def harness_circuit(text):
    """The shared harness without its run control, and with the sequencer linked into the run folder."""
    text = text.replace('"$ROOT/build/seq.vvp"', '"./seq.vvp"')
    if '"./seq.vvp"' not in text:
        raise NoiseError("the harness names no sequencer under $ROOT/build")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".tran")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".endc")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NoiseError("the harness must hold one .tran line followed by one .control block")

    # Drop the run control with the comments right above it
    start = starts[0]
    while start > 0 and lines[start - 1].startswith("*"):
        start -= 1
    return "\n".join(lines[:start] + lines[ends[0] + 1:])


def run_control(frames, seed, bound):
    """Run to the frames-th fall of frame, and 3 us beyond it."""
    lines = [f".tran 20n {bound:.6g}", ".control", f"setseed {seed}",
             "save " + " ".join(WAVE_COLUMNS)]
    for number in range(frames):
        lines += ["stop when v(frame_pin) > 0.9", "run" if number == 0 else "resume", "delete all",
                  "stop when v(frame_pin) < 0.9", "resume", "delete all"]
    lines += ["let stop_time = time[length(time) - 1] + 3u", "stop when time > $&stop_time", "resume",
              "set wr_singlescale", "set wr_vecnames", "wrdata wave.txt " + " ".join(WAVE_COLUMNS), ".endc"]
    return lines


def whole_deck(header, cells, frames, seed, bound):
    top = [line for line in TOP.read_text().splitlines()[1:] if not line.lower().startswith(".include")]
    return "\n".join([
        "tsense whole circuit with seeded integrator input noise",
        f".include {header}",
        f".include {cells}",
        *top,
        "Xdut vdd 0 en ph_pin chop_pin chop1_pin grp0_pin grp1_pin park_pin rst_pin",
        "+ sel0_pin sel1_pin sel2_pin sel3_pin sel4_pin sel5_pin sel6_pin sel7_pin sel8_pin cmp tsense",
        ".param test_frames=0",
        ".param dem_frames=0",
        harness_circuit(HARNESS.read_text()),
        *run_control(frames, seed, bound),
        ".end",
    ]) + "\n"


def source_deck(lines, seed, record):
    return "\n".join([
        "tsense integrator input noise source alone",
        *lines,
        "Rload vcm_noisy 0 1meg",
        "Rbottom vcm 0 1",
        f".tran {BASE_STEP:.6g} {record:.6g}",
        ".control",
        f"setseed {seed}",
        "save v(vcm_noisy)",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata source.txt v(vcm_noisy)",
        ".endc",
        ".end",
    ]) + "\n"


# Density check

def slot_values(time, values, step, start=0.0):
    """The held value in each step-long slot, read at the slot's middle."""
    count = int(math.floor((time[-1] - start) / step)) - 1
    if count < 2:
        raise NoiseError("the source record holds fewer than two slots")
    middles = start + (np.arange(count) + 0.5) * step
    index = np.searchsorted(time, middles, side="right") - 1
    return values[index]


def welch_density(samples, step, segment):
    """One-sided density of a sampled record, Hann windows overlapping by half."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < segment:
        raise NoiseError(f"the record holds {samples.size} samples, fewer than one segment of {segment}")
    window = np.hanning(segment)
    scale = 1.0 / (np.sum(window ** 2) / step)
    starts = range(0, samples.size - segment + 1, segment // 2)
    spectra = []
    for start in starts:
        piece = samples[start:start + segment]
        piece = (piece - piece.mean()) * window
        spectra.append(np.abs(np.fft.rfft(piece)) ** 2)
    density = 2 * scale * np.mean(spectra, axis=0)
    density[0] /= 2
    return np.fft.rfftfreq(segment, step), density


def band_power(freqs, density, band):
    """Integral of a density over a band, with its ends interpolated."""
    inside = (freqs > band[0]) & (freqs < band[1])
    if np.count_nonzero(inside) < 2 or freqs[0] > band[0] or freqs[-1] < band[1]:
        raise NoiseError(f"too few points from {band[0]:g} to {band[1]:g} Hz")
    points = np.concatenate(([band[0]], freqs[inside], [band[1]]))
    values = np.concatenate(([np.interp(band[0], freqs, density)], density[inside],
                             [np.interp(band[1], freqs, density)]))
    return float(np.trapezoid(values, points))


def log_interpolate(freqs, known_freqs, known_density):
    return np.exp(np.interp(np.log(freqs), np.log(known_freqs), np.log(known_density)))


def band_ratios(freqs, density, reference_freqs, reference_density, bands=CHECK_BANDS):
    """rms of a density over each band, against the reference density over the same band."""
    ratios = []
    for band in bands:
        grid = np.geomspace(band[0], band[1], 400)
        reference = band_power(grid, log_interpolate(grid, reference_freqs, reference_density), band)
        ratios.append(math.sqrt(band_power(freqs, density, band) / reference))
    return ratios


# Frames

def measured_frames(wave, vdd, count):
    """Group times (V_BE, delta-V_BE, offset) of count chop cycles from E1, and their halves.

    Cycle k holds the V_BE and delta-V_BE groups of frame k and the offset group of frame k + 1,
    which frame marks high, as in the first measured cycle of the top bench. The halves come
    in rows of eight, T1 and T2 of each sub-cycle, one row for each group in turn.
    """
    time = wave["time"]
    level = vdd / 2
    cycle = figures.measured_cycle(wave, vdd)

    tout = np.sort(np.concatenate(figures.crossings(time, wave["v(tout_pin)"], level)))
    edges = tout[tout > cycle.release]
    needed = 3 * count + 1
    if len(edges) < needed:
        raise NoiseError(f"{len(edges)} tout edges after reset, where {count} cycles need {needed}")
    edges = edges[:needed]
    if time[-1] < edges[-1]:
        raise NoiseError("the wave ends before the last tout edge")

    # Check that frame is high over each offset group and low over the others
    rises, falls = figures.crossings(time, wave["v(frame_pin)"], level)
    tolerance = figures.EDGE_TOLERANCE
    for number in range(count):
        start, stop = edges[3 * number + 2], edges[3 * number + 3]
        for name, found, edge in (("rise", rises, start), ("fall", falls, stop)):
            if not np.any(np.abs(found - edge) <= tolerance):
                raise NoiseError(f"no frame {name} within 5 ns of the tout edge at {figures.us(edge)} us")
    inside = np.concatenate((rises, falls))
    inside = inside[(inside > edges[0] + tolerance) & (inside < edges[-1] - tolerance)]
    expected = edges[2:-1:3], edges[3::3]
    stray = [moment for moment in inside
             if not np.any(np.abs(np.concatenate(expected) - moment) <= tolerance)]
    if stray:
        raise NoiseError(f"frame moves at {figures.us(stray[0])} us, away from any offset group's edges")

    # Check four ph falls in every group, the first on the group's tout edge
    ph_rises, ph_falls = figures.crossings(time, wave["v(ph_pin)"], level)
    found = ph_falls[(ph_falls >= edges[0] - tolerance) & (ph_falls <= edges[-1] + tolerance)]
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = found[(found >= start - tolerance) & (found < stop - tolerance)]
        if len(inside) != figures.GROUP_SUBCYCLES or abs(inside[0] - start) > tolerance:
            raise NoiseError(f"the group from {figures.us(start)} us holds {len(inside)} ph falls, "
                             f"where 4 are expected from its tout edge")

    # Pair each sub-cycle with its one ph rise
    halves = []
    for start, stop in zip(found[:-1], found[1:]):
        rise = ph_rises[(ph_rises > start) & (ph_rises < stop)]
        if len(rise) != 1:
            raise NoiseError(f"{len(rise)} ph rises in the sub-cycle from {figures.us(start)} us")
        halves += [rise[0] - start, stop - rise[0]]

    groups = np.diff(edges).reshape(count, 3)
    progress(f"{count} chop cycles from {figures.us(edges[0])} to {figures.us(edges[-1])} us")
    return groups, np.array(halves).reshape(3 * count, 2 * figures.GROUP_SUBCYCLES)


def frame_ratios(groups):
    """X = (T_dbe - T_off) / (T_be - T_off) of each cycle."""
    groups = np.asarray(groups, dtype=float)
    if groups.ndim != 2 or groups.shape[1] != 3:
        raise NoiseError("group times come in rows of V_BE, delta-V_BE and offset")
    vbe, dvbe, offset = groups.T
    if np.any(vbe - offset == 0):
        raise NoiseError("a cycle has T_be equal to T_off")
    return (dvbe - offset) / (vbe - offset)


def temperature_from_groups(sigma_group, groups, constants):
    """rms temperature noise of one cycle from independent noise of sigma_group on each group.

    X moves by sigma_group / span for T_dbe, X sigma_group / span for T_be and (X - 1)
    sigma_group / span for T_off, where span = T_be - T_off, and T = A mu(X) + B.
    """
    vbe, dvbe, offset = np.mean(np.asarray(groups, dtype=float), axis=0)
    span = vbe - offset
    if span == 0:
        raise NoiseError("T_be equals T_off")
    ratio = (dvbe - offset) / span
    slope = constants.a * constants.alpha / (1 + constants.alpha * ratio) ** 2
    return abs(slope) * sigma_group * math.sqrt(1 + ratio ** 2 + (ratio - 1) ** 2) / abs(span)


# Statistics

def gamma_lower(shape, x):
    """Regularised lower incomplete gamma function P(shape, x)."""
    if x <= 0:
        return 0.0
    if x < shape + 1:
        term = total = 1.0 / shape
        for n in range(1, 1000):
            term *= x / (shape + n)
            total += term
            if term < total * 1e-15:
                break
        return total * math.exp(-x + shape * math.log(x) - math.lgamma(shape))
    # Sum the continued fraction for the upper function
    tiny = 1e-300
    b = x + 1 - shape
    c = 1 / tiny
    d = 1 / b
    h = d
    for n in range(1, 1000):
        a = -n * (n - shape)
        b += 2
        d = a * d + b
        d = tiny if abs(d) < tiny else d
        c = b + a / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        h *= d * c
        if abs(d * c - 1) < 1e-15:
            break
    return 1.0 - math.exp(-x + shape * math.log(x) - math.lgamma(shape)) * h


def chi2_quantile(probability, dof):
    if not 0 < probability < 1 or dof <= 0:
        raise NoiseError(f"no chi-square quantile for p = {probability} with {dof} degrees of freedom")
    low, high = 0.0, max(10.0, 10.0 * dof)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if gamma_lower(dof / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def rms_with_interval(values, confidence=CONFIDENCE):
    """rms of zero-mean values, and its two-sided confidence interval with one degree of freedom each."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise NoiseError("the spread needs two or more finite values")
    dof = values.size
    sigma = math.sqrt(float(np.mean(values ** 2)))
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt(dof / chi2_quantile(1 - tail, dof))
    high = sigma * math.sqrt(dof / chi2_quantile(tail, dof))
    return sigma, low, high


# Model

@dataclass
class ModelRun:
    blocks: model.Blocks
    noise: model.Noise
    freqs: np.ndarray          # Hz, the whole .noise sweep
    input_density: np.ndarray  # V/sqrt(Hz), the OTA's and vcm's together
    vbe: float
    dvbe: float


def load_model_run(folder, corner, temp):
    """Blocks, noise and PNP voltages of a model bench run without a seed."""
    path = Path(folder) / "parameters.json"
    if not path.is_file():
        raise NoiseError(f"missing {path} (make model)")
    try:
        data = json.loads(path.read_text())
        blocks_data = data["blocks"]
        timing_data = blocks_data["timing"]
        if timing_data is None:
            raise NoiseError(f"{path} comes from a seeded run without the timing analyses")
        timing = model.Timing(**{key: tuple(value) if isinstance(value, list) else value
                                 for key, value in timing_data.items()})
        blocks = model.Blocks(vdd=blocks_data["vdd"], source_current=blocks_data["source_current"],
                              sink_current=blocks_data["sink_current"],
                              capacitors=model.Capacitors(**blocks_data["capacitors"]), timing=timing)
        pnp = data["pnp"]
        temps = np.asarray(pnp["temps_c"], dtype=float)
        vbe = float(np.interp(temp, temps, pnp["vbe_v"]))
        dvbe = float(np.interp(temp, temps, pnp["dvbe_v"]))
        run_corner, run_temp, run_seed = data["corner"], float(data["temp_c"]), data["seed"]
    except (ValueError, KeyError, TypeError) as error:
        raise NoiseError(f"{path} cannot be read: {error}") from None
    if run_corner != corner or run_temp != temp or run_seed:
        raise NoiseError(f"{path} is from corner {run_corner} at {run_temp:g} C, seed '{run_seed}', "
                         f"and this run is {corner} at {temp:g} C without a seed")
    if not temps[0] <= temp <= temps[-1]:
        raise NoiseError(f"{temp:g} C lies outside the PNP sweep of {path}")
    model.check(blocks)

    sweep = readings.table(Path(folder) / "noise.txt", ["inoise_spectrum"])
    return ModelRun(blocks, readings.noise(folder, temp), sweep["scale"], sweep["inoise_spectrum"], vbe, dvbe)


def load_constants():
    try:
        data = json.loads(CONSTANTS.read_text())
        return model.Constants(a=float(data["a"]), b=float(data["b"]), alpha=float(data["alpha"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NoiseError(f"model/constants.json cannot be read: {error}") from None


def injected_noise(run, density):
    """The model's noise with the injected density as the OTA's own and no vcm noise.

    The source sits between vcm and the OTA's input pair, so the circuit takes it as the
    OTA's own noise.
    """
    freqs, _ = run.noise.ota_density
    injected = np.interp(freqs, run.freqs, density)
    return replace(run.noise, ota_density=(freqs, injected), vcm_density=(freqs, np.zeros_like(injected)))


def model_terms(run, constants, noise):
    """The model's temperature noise of one frame in C, by term, without the host counter."""
    def one_frame(terms):
        return model.resolution(run.blocks, constants, noise, run.vbe, run.dvbe, frames=1, terms=terms)

    return {"ota": one_frame(("ota",)), "vcm": one_frame(("vcm",)), "ktc": one_frame(("sampling",)),
            "total": one_frame(("ota", "vcm", "sampling"))}


def adjacent_correlation(rows):
    """Correlation of each half's departure with the next one's in the same group."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] < 2 or rows.shape[0] < 1:
        raise NoiseError("the halves come in rows of two or more")
    first, second = rows[:, :-1].ravel(), rows[:, 1:].ravel()
    scale = math.sqrt(float(np.mean(first ** 2) * np.mean(second ** 2)))
    if scale == 0:
        raise NoiseError("the halves did not move")
    return float(np.mean(first * second)) / scale


# Simulation

def simulate(folder, deck_name, text, label):
    """Run one deck and return its CPU time in seconds."""
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    progress(f"{label}: ngspice -b {deck_name}")
    started = time.monotonic()
    with open(log, "w") as handle:
        child = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                 stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    found = ERRORS.search(log.read_text(errors="replace"))
    if child.returncode or found:
        cause = found.group(0).strip() if found else f"exit status {child.returncode}"
        raise NoiseError(f"{label} failed ({cause}); see {log.name}")
    cpu = usage.ru_utime + usage.ru_stime
    progress(f"{label}: done in {cpu / 60:.1f} CPU minutes, {(time.monotonic() - started) / 60:.1f} minutes")
    return cpu


def same_file(previous, ours, name, skip=None):
    """Check that a previous run folder of this bench holds the same file, but for skipped lines."""
    theirs, mine = previous / name, ours / name
    if not theirs.is_file():
        raise NoiseError(f"the previous run has no {name}")
    texts = [[line for line in path.read_text().splitlines() if not (skip and skip.match(line))]
             for path in (theirs, mine)]
    if texts[0] != texts[1]:
        raise NoiseError(f"the previous run simulated another {name}")


def previous_cpu(previous, label):
    """CPU time of a simulation, as the previous run's command.log gives it."""
    log = previous / "command.log"
    found = re.findall(rf"(?m)^noise_check: {re.escape(label)}: done in ([0-9.]+) CPU minutes",
                       log.read_text() if log.is_file() else "")
    if len(found) != 1:
        raise NoiseError(f"{label}: the previous run's command.log gives no single CPU time")
    progress(f"{label}: read from the previous run")
    return float(found[0]) * 60


def environment():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        raise NoiseError("SIGNOFF_DIR is not a folder")
    files = {}
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = Path(os.environ.get(variable, ""))
        if not os.environ.get(variable) or not path.is_file():
            raise NoiseError(f"{variable} is not a file")
        files[variable] = path
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise NoiseError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    if os.environ.get("SIGNOFF_SEED"):
        raise NoiseError("the noise check runs without mismatch (--samples 0)")
    return folder, files, vdd, temp, os.environ.get("SIGNOFF_CORNER", "")


def arguments(argv):
    parser = argparse.ArgumentParser(description="Transient check of the resolution estimate")
    parser.add_argument("--model", required=True, type=Path,
                        help="a model bench run folder, holding spec/model/CORNER")
    parser.add_argument("--frames", type=int, default=FRAMES)
    parser.add_argument("--seeds", default=",".join(str(seed) for seed in SEEDS))
    parser.add_argument("--reuse", type=Path,
                        help="a finished run folder of this bench with the same decks, whose waves are read "
                             "instead of simulated")
    options = parser.parse_args(argv)
    if options.frames < 2:
        parser.error("--frames must be 2 or more")
    try:
        options.seeds = tuple(int(seed) for seed in options.seeds.split(","))
    except ValueError:
        parser.error("--seeds takes whole numbers separated by commas")
    if len(set(options.seeds)) != len(options.seeds) or any(seed <= 0 for seed in options.seeds):
        parser.error("--seeds must be distinct positive numbers")
    return options


def main(argv):
    options = arguments(argv)
    folder, files, vdd, temp, corner = environment()
    run = load_model_run(ROOT / options.model / "spec" / "model" / corner, corner, temp)
    constants = load_constants()
    progress(f"corner {corner}, {temp:g} C, {vdd} V, {options.frames} cycles a run, seeds {options.seeds}")

    # Fit the bands to the OTA's input density
    grid = np.geomspace(*FIT_BAND, FIT_POINTS)
    target = log_interpolate(grid, run.freqs, run.input_density ** 2)
    steps = band_steps()
    sigmas = np.sqrt(fit_bands(grid, target, steps))
    fitted = synthesized_density(grid, steps, sigmas ** 2)
    fit_error = float(np.max(np.abs(np.sqrt(fitted / target) - 1)))
    progress(f"{np.count_nonzero(sigmas)} of {len(steps)} bands from {steps[0] * 1e9:g} ns fit the .noise "
             f"density within {fit_error * 100:.1f} % from {FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz")
    # Keep the bands that carry noise, each of which costs the run time points
    active = sigmas > 0
    lines = source_lines(steps[active], sigmas[active], NOISY_GATE, "vcm")
    silent = source_lines(steps[active], np.zeros(np.count_nonzero(active)), NOISY_GATE, "vcm")

    # Check the source alone against .noise
    deck = source_deck(lines, options.seeds[0], SOURCE_RECORD)
    if options.reuse:
        (folder / "source.sp").write_text(deck)
        same_file(options.reuse, folder, "source.sp")
        cpu = previous_cpu(options.reuse, "source alone")
        outputs = options.reuse
    else:
        cpu = simulate(folder, "source.sp", deck, "source alone")
        outputs = folder
    record = figures.read_wave(outputs / "source.txt", ["v(vcm_noisy)"])
    samples = slot_values(record["time"], record["v(vcm_noisy)"], BASE_STEP / SLOT_SAMPLES)
    freqs, density = welch_density(samples, BASE_STEP / SLOT_SAMPLES, SEGMENT_SLOTS * SLOT_SAMPLES)
    ratios = band_ratios(freqs, density, run.freqs, run.input_density ** 2)
    synthesized = band_ratios(grid, fitted, run.freqs, run.input_density ** 2)
    for band, ratio, expected in zip(CHECK_BANDS, ratios, synthesized):
        progress(f"source from {band[0]:g} to {band[1]:g} Hz: {ratio:.3f} of the .noise rms "
                 f"(fit {expected:.3f})")
    worst = max(abs(ratio - 1) for ratio in ratios)
    if worst > CHECK_LIMIT:
        raise NoiseError(f"the simulated source misses the .noise density by {worst * 100:.0f} % in a band")

    # Run the whole circuit without noise and with each seed, two at a time
    netlist = files["SIGNOFF_NETLIST"].read_text(errors="replace")
    chop = float(np.sum(model.frame(run.blocks, run.vbe, run.dvbe).halves))
    bound = 60e-6 + (options.frames + 2) * 2 * chop
    if not SEQUENCER.is_file():
        raise NoiseError("build/seq.vvp is missing (make rtl)")
    cases = [("quiet", 1, silent)] + [(f"seed{seed}", seed, lines) for seed in options.seeds]
    for name, seed, chain in cases:
        (folder / name).mkdir(exist_ok=True)
        (folder / name / "seq.vvp").unlink(missing_ok=True)
        (folder / name / "seq.vvp").symlink_to(SEQUENCER)
        (folder / name / "cells.spice").write_text(integrator_with_noise(netlist, chain))
        (folder / name / "whole.sp").write_text(
            whole_deck(files["SIGNOFF_HEADER"].resolve(), "cells.spice", options.frames, seed, bound))

    def one(case):
        name, _, _ = case
        return simulate(folder / name, "whole.sp", (folder / name / "whole.sp").read_text(), name)

    if options.reuse:
        header = re.compile(r"(?i)^\.include\s.*header")
        for name, _, _ in cases:
            same_file(options.reuse, folder, f"{name}/whole.sp", header)
            same_file(options.reuse, folder, f"{name}/cells.spice")
        cpus = [previous_cpu(options.reuse, name) for name, _, _ in cases]
        outputs = options.reuse
    else:
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            cpus = list(pool.map(one, cases))
        outputs = folder

    # Compare each cycle with the noiseless run
    groups, halves, temps = {}, {}, {}
    for name, _, _ in cases:
        wave = figures.read_wave(outputs / name / "wave.txt", WAVE_COLUMNS)
        groups[name], halves[name] = measured_frames(wave, vdd, options.frames)
        ratios_x = frame_ratios(groups[name])
        temps[name] = model.temperature(ratios_x, constants)
        progress(f"{name}: X " + " ".join(f"{value:.6f}" for value in ratios_x))
    quiet = temps["quiet"]
    departures = {name: temps[name] - quiet for name, _, _ in cases[1:]}
    ratio_departures = np.concatenate([frame_ratios(groups[name]) - frame_ratios(groups["quiet"])
                                       for name, _, _ in cases[1:]])
    group_departures = np.concatenate([(groups[name] - groups["quiet"]).ravel() for name, _, _ in cases[1:]])

    half_departures = np.vstack([halves[name] - halves["quiet"] for name, _, _ in cases[1:]])

    # Evaluate the model for the .noise density and for the injected one
    terms = model_terms(run, constants, run.noise)
    noise_injected = injected_noise(run, np.sqrt(synthesized_density(run.freqs, steps, sigmas ** 2)))
    injected = model_terms(run, constants, noise_injected)

    values = [("frames_per_run", options.frames), ("fit_error_pct", fit_error * 100),
              ("source_cpu_s", cpu)]
    values += [(f"source_ratio_{index + 1}", ratio) for index, ratio in enumerate(ratios)]
    values += [("quiet_spread_c", float(np.std(quiet, ddof=1))), ("quiet_cpu_min", cpus[0] / 60)]
    for (name, seed, _), cpu_time in zip(cases[1:], cpus[1:]):
        sigma, low, high = rms_with_interval(departures[name])
        values += [(f"sigma_t_{name}_c", sigma), (f"sigma_t_{name}_low_c", low),
                   (f"sigma_t_{name}_high_c", high), (f"{name}_cpu_min", cpu_time / 60)]
    values.append(("sigma_x_pooled", rms_with_interval(ratio_departures)[0]))
    sigma, low, high = rms_with_interval(np.concatenate(list(departures.values())))
    values += [("sigma_t_pooled_c", sigma), ("sigma_t_pooled_low_c", low), ("sigma_t_pooled_high_c", high)]

    # Estimate the same from each group on its own, with three times the samples
    group_sigma, group_low, group_high = rms_with_interval(group_departures)
    values += [("sigma_group_ns", group_sigma * 1e9), ("sigma_group_low_ns", group_low * 1e9),
               ("sigma_group_high_ns", group_high * 1e9)]
    values += [(f"sigma_t_groups{suffix}_c", temperature_from_groups(value, groups["quiet"], constants))
               for suffix, value in (("", group_sigma), ("_low", group_low), ("_high", group_high))]

    # Measure each half and its correlation with the next
    values += [("sigma_half_t1_ns", rms_with_interval(half_departures[:, 0::2])[0] * 1e9),
               ("sigma_half_t2_ns", rms_with_interval(half_departures[:, 1::2])[0] * 1e9),
               ("half_correlation", adjacent_correlation(half_departures))]
    values += [(f"sigma_half_{index + 1}_ns", rms_with_interval(half_departures[:, index])[0] * 1e9)
               for index in range(half_departures.shape[1])]

    for label, group in (("model", terms), ("model_injected", injected)):
        values += [(f"{label}_{key}_c", value) for key, value in group.items()]
    values += [("ratio_to_model_injected", sigma / injected["ota"])]

    for name, value in values:
        if not math.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    for name, value in values:
        print(f"{name} = {value:.9g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (NoiseError, readings.ReadingError, model.ModelError, figures.FigureError) as error:
        print(f"noise_check: {error}", file=sys.stderr)
        sys.exit(1)
