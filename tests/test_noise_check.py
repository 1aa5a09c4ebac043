"""Short tests of the transient noise check."""

import json
import math
import re
import shutil
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import noise_check as check  # noqa: E402
import tsense_model as model  # noqa: E402

US = 1e-6
NS = 1e-9
VDD = 1.8

INTEGRATOR = """\
.subckt tsense_integrator vdd vss vbp vbpc vbn vcm sum vint isrc isnk rst_int
XM1 nd sum tail tail sky130_fd_pr__pfet_01v8_lvt w=45 l=1.5
XM2 n1 vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=45 l=1.5
XM3 nd nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=2
.ends tsense_integrator
"""
COMPARATOR = """\
.subckt tsense_cmp vdd vss vbp inp inn chop blank cmp
XM2 o1 vcm tail tail sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends tsense_cmp
"""


# Held white noise

def test_held_density_keeps_the_variance():
    freqs = np.linspace(0, 2e9, 2_000_001)
    density = check.held_density(freqs, 40 * NS, 2e-6)
    assert np.trapezoid(density, freqs) == pytest.approx(2e-6, rel=2e-3)
    assert density[0] == pytest.approx(2 * 2e-6 * 40 * NS)
    assert check.held_density([25e6], 40 * NS, 1.0)[0] == pytest.approx(0.0, abs=1e-20)


def test_band_steps_are_whole_multiples_of_the_base():
    steps = check.band_steps(40 * NS, 8)
    assert steps / (40 * NS) == pytest.approx([1, 2, 3, 4, 6, 8, 12, 16])


def test_fit_finds_known_bands():
    steps = check.band_steps(40 * NS, 12)
    variances = np.zeros(len(steps))
    variances[[0, 5, 9]] = [1e-8, 4e-8, 2e-8]
    freqs = np.geomspace(1e3, 10e6, 200)
    target = check.synthesized_density(freqs, steps, variances)
    fitted = check.synthesized_density(freqs, steps, check.fit_bands(freqs, target, steps))
    assert np.max(np.abs(fitted / target - 1)) < 0.02


def test_fit_follows_flicker_noise():
    steps = check.band_steps(40 * NS, 26)
    freqs = np.geomspace(1e3, 3e6, 200)
    target = 1e-12 * (1e3 / freqs) + 1e-15
    fitted = check.synthesized_density(freqs, steps, check.fit_bands(freqs, target, steps))
    assert np.max(np.abs(np.sqrt(fitted / target) - 1)) < 0.15


@pytest.mark.parametrize("target", [[1e-12, 0.0, 1e-12], [1e-12, np.nan, 1e-12], [1e-12, -1e-12, 1e-12]])
def test_fit_refuses_bad_targets(target):
    with pytest.raises(check.NoiseError):
        check.fit_bands(np.array([1e3, 1e4, 1e5]), np.array(target), check.band_steps(40 * NS, 2))


def test_source_lines_form_one_chain():
    lines = check.source_lines([40 * NS, 80 * NS, 120 * NS], [1e-4, 0.0, 2e-4], "top", "bottom")
    nets = [line.split()[1:3] for line in lines]
    assert nets[0][0] == "top" and nets[-1][1] == "bottom"
    assert all(before[1] == after[0] for before, after in zip(nets, nets[1:]))
    assert "trrandom(2 4e-08 0 0.0001 0)" in lines[0]
    assert "trrandom(2 1.2e-07 2e-08 0.0002 0)" in lines[2]


def test_source_bands_never_change_together():
    steps = check.band_steps(40 * NS, 10)
    lines = check.source_lines(steps, np.ones(10), "top", "bottom")
    moments = []
    for line, step in zip(lines, steps):
        delay = float(line.split("(")[1].split()[2])
        moments.append(delay + step * np.arange(int(20 * US / step)))
    moments = np.sort(np.concatenate(moments))
    assert np.min(np.diff(moments)) > 3 * NS


@pytest.mark.parametrize("steps, sigmas", [([40 * NS], [1e-4, 1e-4]), ([], []), ([40 * NS], [-1e-4]),
                                           ([0.0], [1e-4]), ([40 * NS], [np.nan])])
def test_source_lines_refuse(steps, sigmas):
    with pytest.raises(check.NoiseError):
        check.source_lines(steps, sigmas, "top", "bottom")


# Deck composition

def test_noise_goes_between_vcm_and_the_integrator_input():
    cells = COMPARATOR + INTEGRATOR
    lines = check.source_lines([40 * NS], [1e-4], check.NOISY_GATE, "vcm")
    text = check.integrator_with_noise(cells, lines)
    integrator = text[text.index(".subckt tsense_integrator"):]
    assert "XM2 n1 vcm_noisy tail tail" in integrator
    assert integrator.index(lines[0]) < integrator.index(".ends tsense_integrator")
    assert "XM2 o1 vcm tail tail" in text[:text.index(".subckt tsense_integrator")]
    assert text.count("trrandom") == 1


@pytest.mark.parametrize("cells", [
    COMPARATOR,
    INTEGRATOR.replace("XM2 n1 vcm tail", "XM2 n1 vcmx tail"),
    INTEGRATOR.replace("XM3", "XM2 n2 vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=45 l=1.5\nXM3"),
])
def test_noise_insertion_needs_the_input_line(cells):
    with pytest.raises(check.NoiseError):
        check.integrator_with_noise(cells, ["Vnoise0 vcm_noisy vcm dc 0"])


def test_harness_loses_its_run_control():
    harness = (ROOT / "benches" / "whole_circuit.inc").read_text()
    text = check.harness_circuit(harness)
    assert '"./seq.vvp"' in text
    assert ".tran" not in text.lower() and ".control" not in text.lower() and ".endc" not in text.lower()
    assert "aseq" in text


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"(?m)^\.tran .*\n", "", text),
    lambda text: text.replace(".endc", ""),
    lambda text: text.replace('"$ROOT/build/seq.vvp"', '"seq.vvp"'),
])
def test_harness_refuses_changes(edit):
    with pytest.raises(check.NoiseError):
        check.harness_circuit(edit((ROOT / "benches" / "whole_circuit.inc").read_text()))


def test_run_control_stops_after_the_last_fall():
    lines = check.run_control(4, 7, 1e-3)
    assert lines[0] == ".tran 20n 0.001"
    assert lines.count("stop when v(frame_pin) < 0.9") == 4
    assert lines.count("run") == 1
    assert "setseed 7" in lines
    assert lines.index("setseed 7") < lines.index("run")


# Density check

def test_slot_values_read_the_held_value():
    time = np.array([0, 40, 41, 80, 81, 120, 121, 160]) * NS
    values = np.array([1, 1, 2, 2, 3, 3, 4, 4], dtype=float)
    assert check.slot_values(time, values, 40 * NS) == pytest.approx([1, 2, 3])


def test_welch_density_of_white_and_a_tone():
    generator = np.random.default_rng(3)
    step = 40 * NS
    white = generator.normal(0, 1e-3, 2 ** 18)
    freqs, density = check.welch_density(white, step, 2 ** 14)
    inside = (freqs > 1e5) & (freqs < 1e6)
    assert np.mean(density[inside]) == pytest.approx(2 * 1e-6 * step, rel=0.05)

    times = np.arange(2 ** 18) * step
    tone = 2e-3 * np.sin(2 * math.pi * 250e3 * times)
    freqs, density = check.welch_density(tone, step, 2 ** 14)
    assert check.band_power(freqs, density, (200e3, 300e3)) == pytest.approx(2e-6, rel=0.02)


def test_band_ratios_of_a_scaled_density():
    freqs = np.geomspace(1e3, 20e6, 300)
    reference = 1e-12 * (1e3 / freqs) + 1e-15
    ratios = check.band_ratios(freqs, 4 * reference, freqs, reference)
    assert ratios == pytest.approx([2.0] * len(check.CHECK_BANDS), rel=0.01)


def test_welch_density_needs_a_segment():
    with pytest.raises(check.NoiseError):
        check.welch_density(np.zeros(100), 40 * NS, 128)


# Frames

def square(time, edges, high_first=False):
    """A level that toggles at each edge, starting low (or high)."""
    count = np.searchsorted(np.sort(edges), time, side="right")
    return VDD * ((count % 2 == 1) ^ high_first)


def frame_wave(groups, release=20 * US, stray_frame=None, drop_tout=0):
    """ph, tout, frame and rst for a run that starts at release and holds the given cycles.

    Each group is four sub-cycles of equal length with ph rising at RISE of each. The offset
    group of the first frame comes before E1, as in the circuit.
    """
    lead = 9.0 * US
    starts = [release + 0.2 * US]
    for duration in [lead] + [value for row in groups for value in row] + [lead]:
        starts.append(starts[-1] + duration)
    starts = np.round(np.array(starts) / NS) * NS + 0.5 * NS
    ph_edges = []
    for start, stop in zip(starts[:-1], starts[1:]):
        quarter = (stop - start) / 4
        for sub in range(4):
            ph_edges += [start + sub * quarter, start + (sub + RISE) * quarter]
    ph_edges = np.round(np.array(ph_edges) / NS) * NS + 0.5 * NS
    tout_edges = starts[1:len(starts) - 1 - drop_tout]
    frame_edges = [value for pair in zip(starts[3:-1:3], starts[4::3]) for value in pair]
    if stray_frame is not None:
        frame_edges += [stray_frame, stray_frame + 0.2 * US]

    time = np.arange(0, starts[-1] + 3 * US, NS)
    return {"time": time, "v(tout_pin)": square(time, tout_edges),
            "v(frame_pin)": square(time, frame_edges), "v(ph_pin)": square(time, ph_edges, True),
            "v(rst_pin)": square(time, [release], True)}


RISE = 0.4
GROUPS = np.array([[10.3, 11.1, 9.2], [10.4, 11.0, 9.3], [10.2, 11.3, 9.1]]) * US


def test_measured_frames_known_answer():
    groups, halves = check.measured_frames(frame_wave(GROUPS), VDD, 3)
    assert groups == pytest.approx(GROUPS, abs=2 * NS)
    quarters = GROUPS.ravel() / 4
    assert halves[:, 0::2] == pytest.approx(np.outer(quarters, [RISE] * 4), abs=2 * NS)
    assert halves[:, 1::2] == pytest.approx(np.outer(quarters, [1 - RISE] * 4), abs=2 * NS)
    assert halves.sum(axis=1) == pytest.approx(GROUPS.ravel(), abs=2 * NS)


def test_measured_frames_reads_the_first_cycles_only():
    groups, halves = check.measured_frames(frame_wave(GROUPS), VDD, 2)
    assert groups == pytest.approx(GROUPS[:2], abs=2 * NS)
    assert halves.shape == (6, 8)


def test_measured_frames_needs_every_edge():
    with pytest.raises(check.NoiseError, match="tout edges"):
        check.measured_frames(frame_wave(GROUPS), VDD, 4)


def test_measured_frames_refuses_a_stray_frame_edge():
    with pytest.raises(check.NoiseError, match="frame moves"):
        check.measured_frames(frame_wave(GROUPS, stray_frame=20.2 * US + 9 * US + 40 * US), VDD, 3)


def test_frame_ratios_known_answer():
    ratios = check.frame_ratios(np.array([[10.0, 12.0, 4.0], [8.0, 4.0, 5.0]]))
    assert ratios == pytest.approx([8 / 6, -1 / 3])


@pytest.mark.parametrize("groups", [np.zeros((2, 2)), np.array([[5.0, 6.0, 5.0]]), np.zeros(3)])
def test_frame_ratios_refuse(groups):
    with pytest.raises(check.NoiseError):
        check.frame_ratios(groups)


# Statistics

@pytest.mark.parametrize("probability, dof, quantile", [
    (0.975, 10, 20.4832), (0.025, 10, 3.24697), (0.5, 1, 0.454936), (0.95, 15, 24.9958),
    (0.025, 3, 0.215795), (0.975, 60, 83.2977)])
def test_chi2_quantiles(probability, dof, quantile):
    assert check.chi2_quantile(probability, dof) == pytest.approx(quantile, rel=1e-5)


def test_rms_with_interval_known_answer():
    sigma, low, high = check.rms_with_interval([3.0, -4.0, 0.0, 5.0, -2.0, 1.0, 4.0, -3.0, 2.0, -1.0])
    assert sigma == pytest.approx(math.sqrt(85 / 10))
    assert low == pytest.approx(sigma * math.sqrt(10 / 20.4832), rel=1e-5)
    assert high == pytest.approx(sigma * math.sqrt(10 / 3.24697), rel=1e-5)


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan], []])
def test_rms_refuses(values):
    with pytest.raises(check.NoiseError):
        check.rms_with_interval(values)


# Model

def model_run(density=5e-7, vcm=2e-7):
    unit = 0.25e-12
    capacitors = model.Capacitors(sampling=40 * unit, vbe=2 * unit, offset1=2 * unit, offset2=unit,
                                  integrating=16 * unit, summing=0.1e-12)
    timing = model.Timing(charges=(2 * unit * 1.8, unit * 1.8) * 4, stop_delays=(1 * NS,) * 8,
                          restart_delays=(1 * US,) * 8, comparator_plus=70 * NS, comparator_minus=70 * NS,
                          unity_gain_hz=8.5e6)
    blocks = model.Blocks(vdd=1.8, source_current=170e-9, sink_current=170e-9, capacitors=capacitors,
                          timing=timing)
    freqs = np.geomspace(1e3, 1e8, 51)
    inputs = np.full(freqs.shape, density)
    noise = model.Noise(ota_density=(freqs, inputs), vcm_density=(freqs, np.full(freqs.shape, vcm)),
                        temp_k=300.15)
    return check.ModelRun(blocks, noise, freqs, np.sqrt(inputs ** 2 + vcm ** 2), 0.65, 0.054)


CONSTANTS = model.Constants(a=679.86, b=-290.76, alpha=0.5623)


def test_model_terms_add_in_quadrature():
    run = model_run()
    terms = check.model_terms(run, CONSTANTS, run.noise)
    assert terms["total"] ** 2 == pytest.approx(terms["ota"] ** 2 + terms["vcm"] ** 2 + terms["ktc"] ** 2,
                                                rel=1e-9)
    counted = model.resolution(run.blocks, CONSTANTS, run.noise, run.vbe, run.dvbe, frames=1)
    assert counted > terms["total"]


def test_model_terms_scale_with_the_density():
    run = model_run()
    double = model_run(density=1e-6, vcm=4e-7)
    for term in ("ota", "vcm"):
        assert check.model_terms(run, CONSTANTS, double.noise)[term] == pytest.approx(
            2 * check.model_terms(run, CONSTANTS, run.noise)[term], rel=1e-9)


def test_injected_noise_is_the_otas_own():
    run = model_run()
    same = check.injected_noise(run, run.input_density)
    assert same.ota_density[1] == pytest.approx(run.input_density)
    assert np.all(same.vcm_density[1] == 0.0)


def write_model_run(folder, corner="tt", temp=27.0, seed="", timing=True):
    run = model_run()
    blocks = asdict(run.blocks)
    if not timing:
        blocks["timing"] = None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.json").write_text(json.dumps({
        "corner": corner, "temp_c": temp, "seed": seed,
        "pnp": {"temps_c": [0, 35, 70], "vbe_v": [0.7, 0.63, 0.56], "dvbe_v": [0.05, 0.056, 0.062]},
        "blocks": blocks}))
    rows = np.column_stack((run.freqs, run.input_density, run.input_density))
    np.savetxt(folder / "noise.txt", rows, header="frequency inoise_spectrum onoise_spectrum", comments="")
    rows = np.column_stack((run.freqs, run.noise.vcm_density[1]))
    np.savetxt(folder / "noise_vcm.txt", rows, header="frequency onoise_spectrum", comments="")
    return folder


def test_load_model_run(tmp_path):
    run = check.load_model_run(write_model_run(tmp_path / "tt", temp=35.0), "tt", 35.0)
    assert run.vbe == pytest.approx(0.63)
    assert run.dvbe == pytest.approx(0.056)
    assert run.blocks.timing.unity_gain_hz == pytest.approx(8.5e6)
    assert run.noise.temp_k == pytest.approx(308.15)


@pytest.mark.parametrize("kind", ["corner", "temp", "seed", "timing", "garbled", "missing", "noise"])
def test_load_model_run_refuses(tmp_path, kind):
    folder = write_model_run(tmp_path / "tt", corner="ss" if kind == "corner" else "tt",
                             temp=0.0 if kind == "temp" else 27.0, seed="3" if kind == "seed" else "",
                             timing=kind != "timing")
    if kind == "garbled":
        (folder / "parameters.json").write_text("{\"corner\": ")
    if kind == "missing":
        (folder / "parameters.json").unlink()
    if kind == "noise":
        (folder / "noise.txt").write_text("frequency inoise_spectrum onoise_spectrum\n1e3 x 1\n")
    with pytest.raises((check.NoiseError, check.readings.ReadingError)):
        check.load_model_run(folder, "tt", 27.0)


# Simulation

def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on the path"
    return path


def test_simulate_fails_on_an_error(tmp_path):
    ngspice()
    with pytest.raises(check.NoiseError, match="failed"):
        check.simulate(tmp_path, "broken.sp", "broken\nR1 a 0 {missing}\n.tran 1n 10n\n.end\n", "broken")


def test_source_deck_repeats_its_seed(tmp_path):
    ngspice()
    steps, sigmas = [40 * NS], [1e-3]
    records = []
    for name, seed in (("first", 5), ("again", 5), ("other", 6)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        check.simulate(folder, "source.sp",
                       check.source_deck(check.source_lines(steps, sigmas, check.NOISY_GATE, "vcm"), seed,
                                         400 * US), name)
        wave = check.figures.read_wave(folder / "source.txt", ["v(vcm_noisy)"])
        records.append(check.slot_values(wave["time"], wave["v(vcm_noisy)"], 40 * NS))
    assert np.array_equal(records[0], records[1])
    assert not np.allclose(records[0], records[2])
    assert np.std(records[0]) == pytest.approx(1e-3, rel=0.05)
    assert abs(np.corrcoef(records[0][1:], records[0][:-1])[0, 1]) < 0.05


def test_bench_refuses_without_environment(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_check.py"), "--model", str(tmp_path)],
                          cwd=tmp_path, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr


def test_temperature_from_groups_known_answer():
    groups = np.array([[10.0, 12.0, 4.0], [10.0, 12.0, 4.0]]) * US
    ratio = 8 / 6
    slope = CONSTANTS.a * CONSTANTS.alpha / (1 + CONSTANTS.alpha * ratio) ** 2
    expected = slope * 10 * NS * math.sqrt(1 + ratio ** 2 + (ratio - 1) ** 2) / (6 * US)
    assert check.temperature_from_groups(10 * NS, groups, CONSTANTS) == pytest.approx(expected)

    # Perturb the groups by 10 ns and compare with the exact change
    moved = model.temperature((12.0 + 0.01 - 4.0) / (10.0 - 4.0), CONSTANTS) - model.temperature(ratio, CONSTANTS)
    assert abs(moved) == pytest.approx(slope * 10 * NS / (6 * US), rel=1e-3)


def test_temperature_from_groups_refuses_an_empty_span():
    with pytest.raises(check.NoiseError):
        check.temperature_from_groups(10 * NS, np.array([[5.0, 6.0, 5.0]]), CONSTANTS)


def test_adjacent_correlation_known_answers():
    assert check.adjacent_correlation([[1.0, -1.0, 1.0, -1.0]]) == pytest.approx(-1.0)
    assert check.adjacent_correlation([[2.0, 2.0], [-1.0, -1.0]]) == pytest.approx(1.0)
    assert check.adjacent_correlation([[1.0, 0.0], [0.0, 1.0]]) == pytest.approx(0.0)


@pytest.mark.parametrize("rows", [[[0.0, 0.0]], [[1.0]], [1.0, 2.0]])
def test_adjacent_correlation_refuses(rows):
    with pytest.raises(check.NoiseError):
        check.adjacent_correlation(rows)


def test_previous_run_must_match(tmp_path):
    previous, ours = tmp_path / "previous", tmp_path / "ours"
    for folder, header in ((previous, "/a/header.spice"), (ours, "/b/header.spice")):
        (folder / "quiet").mkdir(parents=True)
        (folder / "quiet" / "whole.sp").write_text(f"title\n.include {header}\nR1 a 0 1k\n")
    (previous / "command.log").write_text("noise_check: quiet: done in 31.4 CPU minutes, 33.0 minutes\n")
    skip = check.re.compile(r"^\.include\s.*header")
    check.same_file(previous, ours, "quiet/whole.sp", skip)
    assert check.previous_cpu(previous, "quiet") == pytest.approx(31.4 * 60)

    with pytest.raises(check.NoiseError, match="another"):
        check.same_file(previous, ours, "quiet/whole.sp")
    (ours / "quiet" / "whole.sp").write_text("title\n.include /b/header.spice\nR1 a 0 2k\n")
    with pytest.raises(check.NoiseError, match="another"):
        check.same_file(previous, ours, "quiet/whole.sp", skip)
    with pytest.raises(check.NoiseError, match="no seed1"):
        check.same_file(previous, ours, "seed1/whole.sp")
    with pytest.raises(check.NoiseError, match="CPU time"):
        check.previous_cpu(previous, "seed1")


# Whole bench on earlier waves

def write_wave(path, wave):
    names = ["time"] + check.WAVE_COLUMNS
    np.savetxt(path, np.column_stack([wave[name] for name in names]), header=" ".join(names), comments="",
               fmt="%.12g")


def test_bench_on_reused_waves(tmp_path):
    model_folder = tmp_path / "model"
    write_model_run(model_folder / "spec" / "model" / "tt")
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(COMPARATOR + INTEGRATOR)

    # White noise at the .noise density of the model run, four samples to a 40 ns slot
    step = check.BASE_STEP / check.SLOT_SAMPLES
    count = int(check.SOURCE_RECORD / step)
    sigma = math.sqrt((5e-7 ** 2 + 2e-7 ** 2) / (2 * step))
    values = np.random.default_rng(1).normal(0, sigma, count)
    np.savetxt(run / "source.txt", np.column_stack(((np.arange(count) + 0.5) * step, values)),
               header="time v(vcm_noisy)", comments="", fmt="%.10g")

    # Cycles without noise, and each seed's departures from them
    quiet = np.tile([[10.3, 11.1, 9.2]], (4, 1)) * US
    shifts = {1: [20, -10, 0], 2: [-30, 0, 10], 3: [0, 40, -20]}
    cycles = {"quiet": quiet}
    for seed, shift in shifts.items():
        cycles[f"seed{seed}"] = quiet + np.outer([1, -1, 2, 0], shift) * NS
    for name, groups in cycles.items():
        (run / name).mkdir()
        write_wave(run / name / "wave.txt", frame_wave(groups))
    (run / "command.log").write_text("".join(f"noise_check: {name}: done in {minutes} CPU minutes, 1.0 minutes\n"
                                             for name, minutes in (("source alone", 0.5), ("quiet", 30.0),
                                                                   ("seed1", 31.0), ("seed2", 32.0),
                                                                   ("seed3", 33.0))))

    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": ""}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_check.py"), "--model", str(model_folder),
                           "--reuse", str(run)], cwd=ROOT, capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    figures_read = {name: float(value) for name, value in printed.items()}

    # Departures: every group moves by the shifts, so the group rms is known
    departures = np.concatenate([np.outer([1, -1, 2, 0], shift).ravel() for shift in shifts.values()])
    assert figures_read["sigma_group_ns"] == pytest.approx(math.sqrt(np.mean(departures ** 2)), rel=1e-3)
    assert figures_read["quiet_cpu_min"] == pytest.approx(30.0)
    assert figures_read["seed3_cpu_min"] == pytest.approx(33.0)
    assert figures_read["frames_per_run"] == 4
    for index in range(1, len(check.CHECK_BANDS) + 1):
        assert figures_read[f"source_ratio_{index}"] == pytest.approx(1.0, abs=0.1)

    # Temperatures of the seeds against the quiet run
    temps = []
    for seed, shift in shifts.items():
        moved = quiet + np.outer([1, -1, 2, 0], shift) * NS
        temps.append(model.temperature(check.frame_ratios(moved), file_constants())
                     - model.temperature(check.frame_ratios(quiet), file_constants()))
        assert figures_read[f"sigma_t_seed{seed}_c"] == pytest.approx(math.sqrt(np.mean(temps[-1] ** 2)), rel=1e-4)
    assert figures_read["sigma_t_pooled_c"] == pytest.approx(math.sqrt(np.mean(np.concatenate(temps) ** 2)),
                                                             rel=1e-4)
    assert figures_read["ratio_to_model_injected"] == pytest.approx(
        figures_read["sigma_t_pooled_c"] / figures_read["model_injected_ota_c"])


def file_constants():
    data = json.loads((ROOT / "model" / "constants.json").read_text())
    return model.Constants(a=data["a"], b=data["b"], alpha=data["alpha"])
