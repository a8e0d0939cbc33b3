#!/usr/bin/env python3
"""tune bench: the continuous tuning range of f0 over VC from 0 to vdd.

VC is swept on a coarse grid, and then on the fine grid between the coarse settings that
hold each end of the usable span and 6 MHz, which gives the figures of a sweep on the fine
grid alone as long as f0 is smooth in VC inside the span.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wasp import bench  # noqa: E402

STEP = 0.02
# fine steps to a coarse one
COARSE = 5
TARGET = 5e6
TOP = 6e6
BOTTOM = 4e6
# the step of f0 that the tuning source must resolve
F0_STEP = 0.01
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


def vc_for(span, target):
    """The vc that gives the target f0, interpolated in log f0 along the span: (vc, reached).

    A target above the span's top is extrapolated from its last two settings and comes
    back unreached, so that its figure still prints and shows how far off it lies.
    """
    if len(span) < 2:
        raise bench.BenchError("the usable span holds a single setting")
    vcs = np.array([vc for vc, _ in span])
    logs = np.log([f0 for _, f0 in span])
    if np.log(target) < logs[0]:
        raise bench.BenchError(f"f0 = {target / 1e6:g} MHz lies below the usable span")
    if np.log(target) <= logs[-1]:
        return float(np.interp(np.log(target), logs, vcs)), True
    slope = (vcs[-1] - vcs[-2]) / (logs[-1] - logs[-2])
    return float(vcs[-1] + slope * (np.log(target) - logs[-1])), False


def resolution(span, low, high):
    """The VC step that moves f0 by F0_STEP where the law is steepest in log f0 between the
    low and high targets, from the span's segments that overlap them."""
    steepest = 0.0
    for (vc_a, f0_a), (vc_b, f0_b) in zip(span, span[1:]):
        if f0_b >= low and f0_a <= high:
            steepest = max(steepest, np.log(f0_b / f0_a) / (vc_b - vc_a))
    if steepest <= 0:
        raise bench.BenchError(f"no segment of the usable span lies between {low / 1e6:g} and {high / 1e6:g} MHz")
    return F0_STEP / steepest


def grid(vdd):
    vcs = [float(v) for v in np.round(np.arange(0.0, vdd + 1e-9, STEP), 4)]
    if vcs[-1] < vdd:
        vcs.append(vdd)
    return vcs


def coarse(fine):
    return [fine[index] for index in sorted(set(range(0, len(fine), COARSE)) | {len(fine) - 1})]


def refinement(fine, swept, span, target):
    """The fine settings not yet swept around each end of the span and between the two
    settings that bracket the target: those the fine sweep alone would have used."""
    wanted = set()

    def between(low, high):
        wanted.update(vc for vc in fine if low < vc < high)

    below = [vc for vc in swept if vc < span[0][0]]
    if below:
        between(below[-1], span[0][0])
    above = [vc for vc in swept if vc > span[-1][0]]
    if above:
        between(span[-1][0], above[0])
    # the fine setting under the top, from which an unreached target is extrapolated
    top = fine.index(span[-1][0])
    if top > 0:
        wanted.add(fine[top - 1])
    for (vc_low, f0_low), (vc_high, f0_high) in zip(span, span[1:]):
        if f0_low <= target <= f0_high:
            between(vc_low, vc_high)
    return sorted(wanted - set(swept))


def main():
    corner = bench.Corner()
    fine = grid(corner.vdd)

    def circuit_for(vc):
        return bench.testbench(corner, vc)

    start = bench.starting_point(corner, "tune", circuit_for(fine[len(fine) // 2]))
    results = bench.sweep(corner, "tune", circuit_for, coarse(fine), start)
    extra = refinement(fine, [vc for vc, _, _ in results], continuous_span(results, TARGET), TOP)
    if extra:
        results = sorted(results + bench.sweep(corner, "tune_fine", circuit_for, extra, start),
                         key=lambda entry: entry[0])
    span = continuous_span(results, TARGET)
    vc_top, reached = vc_for(span, TOP)
    if not reached:
        print(f"tune: {TOP / 1e6:g} MHz lies above the usable span, which ends at "
              f"{span[-1][1] / 1e6:.3f} MHz, vc = {span[-1][0]:.3f} V; vc_6mhz_v is extrapolated",
              file=sys.stderr)
    vc_bottom, _ = vc_for(span, BOTTOM)
    bench.report({
        "f0_low_mhz": span[0][1] / 1e6,
        "f0_high_mhz": span[-1][1] / 1e6,
        "vc_low_v": span[0][0],
        "vc_high_v": span[-1][0],
        "vc_6mhz_v": vc_top,
        "reach_6mhz": float(reached),
        "vc_4mhz_v": vc_bottom,
        "slope_mhz_per_v": (TOP - BOTTOM) / 1e6 / (vc_top - vc_bottom),
        "vc_step_1pct_mv": 1e3 * resolution(span, BOTTOM, TOP),
    })


if __name__ == "__main__":
    main()
