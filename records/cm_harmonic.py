#!/usr/bin/env python3
"""Second harmonic of the X and output common modes in the hd3 run, a record run.

The hd3 bench's tone (1 MHz, 400 mVppd at the output, VC for 5 MHz) drives the core at tt
and ff_cold. The run prints the amplitude at 2 MHz of the common mode of X1, X2 and the
output, and the differential HD3. --tree takes the circuits of another tree (make
cm-harmonic unpacks the circuits from before the X hold into one), so that the same bench
measures both.
"""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from wasp import bench, measure  # noqa: E402
from hd3 import F0, MEASURED_PERIODS, OUTPUT_PEAK, PERIODS, STEP, TONE  # noqa: E402

CORNERS = {name: bench.RECORD_CORNERS[name] for name in ("tt", "ff_cold")}
# name: the two nodes whose mean is taken
COMMON_MODES = {
    "x1": ("xdut.x1p", "xdut.x1n"),
    "x2": ("xdut.x2p", "xdut.x2n"),
    "out": ("voutp", "voutn"),
}


def amplitude(time, values, harmonic):
    """Peak amplitude of the given harmonic of the tone over the last measured periods."""
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, values = time[keep], values[keep]
    span = MEASURED_PERIODS / TONE
    count = 256 * MEASURED_PERIODS
    grid = time[-1] - span + span * np.arange(count) / count
    resampled = CubicSpline(time, values)(grid)
    spectrum = np.fft.rfft(resampled - resampled.mean()) * 2 / count
    return float(abs(spectrum[harmonic * MEASURED_PERIODS]))


def record(tree, label, name):
    process, temp, vdd, passives = CORNERS[name]
    folder = ROOT / "build" / "records" / "cm_harmonic" / label / name
    tree = Path(tree).resolve()
    cells = [str(path) for path in bench.leaf_schematics("", tree / "circuits")]
    corner = bench.record_corner(folder, cells, process, temp, vdd, passives, name)
    corner.includes = (str(tree / "circuits" / "wasp_core.sp"), "benches/radio.sp")
    vc, circuit = bench.tone_testbench(corner, F0, TONE, OUTPUT_PEAK)
    stop = PERIODS / TONE
    vectors = "v(voutp)-v(voutn) " + " ".join(f"(v({p})+v({n}))/2" for p, n in COMMON_MODES.values())
    control = f"tran {STEP:g} {stop:g} 0 {STEP:g}\nwrdata cm.txt {vectors}"
    bench.run(corner, "cm", bench.deck(corner, f"* cm harmonic {name}", circuit, control))
    table = measure.read_table(folder / "cm.txt", 2 + len(COMMON_MODES))
    time = table[:, 0]
    last = time >= stop - MEASURED_PERIODS / TONE - STEP
    parts = [f"hd3 {measure.hd3_dbc(time[last], table[last, 1], TONE, MEASURED_PERIODS):.1f} dBc"]
    for index, key in enumerate(COMMON_MODES):
        parts.append(f"{key} cm at 2 MHz {1e3 * amplitude(time[last], table[last, index + 2], 2):.2f} mV")
    return f"{label} {name} (vc {vc:.4f} V): " + ", ".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tree", default=str(ROOT), help="project tree whose circuits/ are run")
    parser.add_argument("--label", default="now", help="name of the run folder and the lines")
    args = parser.parse_args()
    for name in CORNERS:
        print(record(args.tree, args.label, name), flush=True)


if __name__ == "__main__":
    main()
