#!/usr/bin/env python3
"""Fit the host's conversion constants."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import tsense_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "model" / "constants.json"
FIT_DEGREE = 4
GRID = np.arange(model.RANGE_C[0], model.RANGE_C[1] + 0.5, 1.0)
ALPHA_RANGE = (0.2, 3.0)


def blocks_from(data):
    """The Blocks that the model bench wrote into parameters.json."""
    block = data["blocks"]
    capacitors = model.Capacitors(**block["capacitors"])
    timing = None
    if block.get("timing"):
        fields = dict(block["timing"])
        for name in ("charges", "stop_delays", "restart_delays"):
            fields[name] = tuple(fields[name])
        timing = model.Timing(**fields)
    return model.Blocks(vdd=block["vdd"], source_current=block["source_current"],
                        sink_current=block["sink_current"], capacitors=capacitors, timing=timing)


def pnp_on_grid(data):
    pnp = data["pnp"]
    temps = np.array(pnp["temps_c"])
    curves = []
    for name in ("vbe_v", "dvbe_v"):
        fit = np.polynomial.Polynomial.fit(temps, np.array(pnp[name]), min(FIT_DEGREE, len(temps) - 1))
        curves.append(fit(GRID))
    return curves


def linear_fit(ratios, alpha):
    """A and B of the least-squares line from mu to the true temperature."""
    mus = model.mu(ratios, alpha)
    a, b = np.polyfit(mus, GRID, 1)
    return model.Constants(a=float(a), b=float(b), alpha=float(alpha))


def trimmed_worst(ratios, constants):
    computed = model.temperature(ratios, constants)
    trim = computed[np.flatnonzero(np.isclose(GRID, model.TRIM_C))[0]] - model.TRIM_C
    return float(np.max(np.abs(computed - trim - GRID)))


def fit(ratios):
    """alpha that makes the trimmed error at this run smallest, with A and B by least squares."""
    low, high = ALPHA_RANGE
    candidates = np.linspace(low, high, 281)
    worst = [trimmed_worst(ratios, linear_fit(ratios, alpha)) for alpha in candidates]
    best = int(np.argmin(worst))
    if best in (0, len(candidates) - 1):
        raise SystemExit(f"alpha fits at the end of its range ({candidates[best]:.3f})")
    # Refine around the best grid point by golden-section search
    left, right = candidates[best - 1], candidates[best + 1]
    ratio = (5 ** 0.5 - 1) / 2
    for _ in range(60):
        one = right - ratio * (right - left)
        two = left + ratio * (right - left)
        if trimmed_worst(ratios, linear_fit(ratios, one)) < trimmed_worst(ratios, linear_fit(ratios, two)):
            right = two
        else:
            left = one
    return linear_fit(ratios, (left + right) / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="parameters.json of a model run at tt without a seed")
    parser.add_argument("--run", required=True, help="the run that made the parameters, named in the output")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    data = json.loads(arguments.parameters.read_text())
    if data.get("corner") != "tt" or data.get("seed"):
        raise SystemExit(f"{arguments.parameters} is not a run at tt without a seed")
    print(f"fitting to {arguments.parameters} (corner {data['corner']}, {data['temp_c']} C)")
    blocks = blocks_from(data)
    vbe, dvbe = pnp_on_grid(data)
    ratios = np.array([model.frame(blocks, v, d).ratio for v, d in zip(vbe, dvbe)])
    constants = fit(ratios)
    worst = trimmed_worst(ratios, constants)
    untrimmed = float(np.max(np.abs(model.temperature(ratios, constants) - GRID)))
    print(f"alpha {constants.alpha:.6f}, A {constants.a:.4f} C, B {constants.b:.4f} C")
    print(f"worst error at this run: {untrimmed:.4f} C before trim, {worst:.4f} C after")

    arguments.output.write_text(json.dumps({
        "generated_by": "model/fit_constants.py; do not edit",
        "source": f"{arguments.run}, tt without mismatch, PNP core extracted",
        "a": round(constants.a, 6),
        "b": round(constants.b, 6),
        "alpha": round(constants.alpha, 8),
        "worst_error_c_at_source": round(worst, 5),
    }, indent=1) + "\n")
    print(f"wrote {arguments.output.relative_to(ROOT) if arguments.output.is_relative_to(ROOT) else arguments.output}")


if __name__ == "__main__":
    main()
