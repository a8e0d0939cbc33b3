#!/usr/bin/env python3
"""A 20 mV differential input step with VC at vdd, a record run.

With VC at vdd the tuning limit holds f0 above the tuning range, where Q is highest (the
stab bench's pm_diff1_vcvdd_deg gives the first loop's margin there). The step shows
whether that loop rings at its crossover or the output settles as the filter's own
response. Schematic cells.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wasp import bench  # noqa: E402

STEP = 0.02
T_STEP = 100e-9
EDGE = 0.2e-9
STOP = 700e-9
WINDOW = 50e-9


def step(name):
    process, temp, vdd, passives = bench.RECORD_CORNERS[name]
    folder = ROOT / "build" / "records" / "vc_top_step" / name
    corner = bench.record_corner(folder, bench.RECORD_CELLS, process, temp, vdd, passives, name)
    high_p, high_n = bench.VCM + STEP / 2, bench.VCM - STEP / 2
    circuit = bench.testbench(
        corner, vdd,
        tran_p=f"pwl(0 {bench.VCM} {T_STEP:g} {bench.VCM} {T_STEP + EDGE:g} {high_p})",
        tran_n=f"pwl(0 {bench.VCM} {T_STEP:g} {bench.VCM} {T_STEP + EDGE:g} {high_n})")
    control = f"tran 0.05n {STOP:g}\nwrdata step.txt v(voutp)-v(voutn)"
    bench.run(corner, "step", bench.deck(corner, f"* step at vc = vdd, {name}", circuit, control))

    table = np.loadtxt(folder / "step.txt")
    time, vout = table[:, 0], table[:, 1]
    before = np.mean(vout[(time > T_STEP / 2) & (time < T_STEP)])
    final = np.mean(vout[time > STOP - WINDOW])
    overshoot = 100 * (vout[time > T_STEP].max() - final) / (final - before)
    windows = []
    for start in np.arange(T_STEP, STOP, 2 * WINDOW):
        inside = (time >= start) & (time < start + WINDOW)
        windows.append(f"{1e6 * np.ptp(vout[inside]):.0f}")
    return (f"{name}: step {1e3 * (final - before):.2f} mV, overshoot {overshoot:.1f}%, peak to peak "
            f"in 50 ns windows from {T_STEP * 1e9:.0f} ns every 100 ns (uV): {' '.join(windows)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("corners", nargs="*", default=list(bench.RECORD_CORNERS))
    args = parser.parse_args()
    with ThreadPoolExecutor(args.jobs) as pool:
        for line in pool.map(step, args.corners):
            print(line)


if __name__ == "__main__":
    main()
