#!/usr/bin/env python3
"""tune bench: the continuous tuning range of f0 over VC from 0 to vdd."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wasp import bench  # noqa: E402

STEP = 0.02
TARGET = 5e6
GAIN_WINDOW_DB = 1.0
Q_WINDOW = (0.5, 1.0)


def usable(result):
    """Still the filter: a fitted lowpass of unity gain and no strong peaking."""
    if result is None:
        return False
    gain_db = 20 * np.log10(abs(result["gain_dc"]))
    return abs(gain_db) <= GAIN_WINDOW_DB and Q_WINDOW[0] <= result["q"] <= Q_WINDOW[1]


def continuous_span(results, target):
    """The run of consecutive usable settings, f0 rising with vc, that holds the one
    nearest the target f0: (vc, f0) pairs."""
    runs, current = [], []
    for vc, result, _ in results:
        if usable(result) and (not current or result["f0_hz"] > current[-1][1]):
            current.append((vc, result["f0_hz"]))
            continue
        if current:
            runs.append(current)
        current = [(vc, result["f0_hz"])] if usable(result) else []
    if current:
        runs.append(current)
    if not runs:
        raise bench.BenchError("no vc gives a usable response")
    return min(runs, key=lambda run: min(abs(f0 - target) for _, f0 in run))


def main():
    corner = bench.Corner()
    vcs = [float(v) for v in np.round(np.arange(0.0, corner.vdd + 1e-9, STEP), 4)]
    if vcs[-1] < corner.vdd:
        vcs.append(corner.vdd)
    results = bench.sweep(corner, "tune", lambda vc: bench.testbench(corner, vc), vcs)
    span = continuous_span(results, TARGET)
    bench.report({
        "f0_low_mhz": span[0][1] / 1e6,
        "f0_high_mhz": span[-1][1] / 1e6,
        "vc_low_v": span[0][0],
        "vc_high_v": span[-1][0],
    })


if __name__ == "__main__":
    main()
