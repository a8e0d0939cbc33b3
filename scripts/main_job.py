#!/usr/bin/env python3
"""The main job: every bench of the filter at tt, its figures, and the datasheet's plots."""

import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wasp import bench, measure  # noqa: E402

CONFIG = "signoff/wasp.toml"
BENCHES = ("ac", "tune", "stab", "hd3", "noise", "wake", "power")
RUNS = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"
WORKERS = 4


def simulate(name):
    result = subprocess.run(["signoff", "sim", CONFIG, name, "--corner", "tt"], cwd=ROOT,
                            capture_output=True, text=True)
    return name, result.returncode, result.stdout + result.stderr


def run_folder(name):
    return RUNS / f"wasp.sim.{name}" / "spec" / name / "tt"


def plot_response():
    folder = run_folder("tune")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    # the tune bench's coarse grid and its search points, in order of f0
    curves = []
    for path in folder.glob("tune_*.txt"):
        freq, response = bench.read_response(type("run", (), {"dir": folder}), path.name)
        try:
            f0 = bench.fit(freq, response)["f0_hz"]
        except measure.MeasureError:
            continue
        if 3e6 <= f0 <= 8e6:
            curves.append((f0, freq, response))
    for f0, freq, response in sorted(curves, key=lambda curve: curve[0]):
        axes.semilogx(freq, 20 * np.log10(np.abs(response)), lw=1, label=f"{f0 / 1e6:.1f} MHz")
    axes.set(xlim=(1e5, 1e8), ylim=(-50, 5), xlabel="frequency (Hz)", ylabel="gain (dB)",
             title="Response over VC, drawn leaves extracted, tt")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOTS / "response_tt.png", dpi=110)


def plot_wake():
    folder = run_folder("wake")
    time, vout, ready, enable = measure.read_table(folder / "wake.txt", 4).T
    time_vdd, vout_vdd, _, _ = measure.read_table(folder / "wake_vcvdd.txt", 4).T
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(time * 1e6, vout * 1e3, label="vout, VC for 4 MHz (mV, differential)")
    axes.plot(time_vdd * 1e6, vout_vdd * 1e3, label="vout, VC at vdd")
    axes.plot(time * 1e6, ready / ready.max() * 250, label="ready (scaled)")
    axes.plot(time * 1e6, enable / enable.max() * 250, "--", label="en (scaled)")
    axes.set(xlabel="time (us)", ylabel="mV", title="Wake-up with 200 mV held, drawn leaves extracted, tt")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "wake_tt.png", dpi=110)


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    print(f"{len(BENCHES)} benches at tt, {WORKERS} at a time: {', '.join(BENCHES)}", flush=True)
    begin = time.monotonic()
    # a missed row is signoff's verdict, not a failure of the job; a bench that gave no
    # figures is
    failed = False
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = [pool.submit(simulate, name) for name in BENCHES]
        for done, run in enumerate(as_completed(runs), start=1):
            name, code, output = run.result()
            minutes = (time.monotonic() - begin) / 60
            print(f"\n{name} done after {minutes:.1f} min, {len(BENCHES) - done} left", flush=True)
            print(output.strip(), flush=True)
            failed |= f"{name} tt: " not in output or "exited with" in output
    plot_response()
    plot_wake()
    print(f"plots in {PLOTS.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
