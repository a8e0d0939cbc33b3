#!/usr/bin/env python3
"""f0 and Q against VC at the five corners, a record run: the model's lines from its block
runs and the filter's points from the model bench's own transistor runs (extracted DDOFA),
both through signoff sim. Writes doc/plots/model_tuning.png and doc/plots/model_tuning.txt."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_runs import ROOT, bench, figures, filter_model, simulate  # noqa: E402
from wasp import measure  # noqa: E402

RUNS = ROOT / "build" / "records" / "model_corners"
PLOTS = ROOT / "doc" / "plots"
WORKERS = 3
VC_STEP = 0.005
F0_WINDOW = (3e6, 8e6)
Q_CEILING = 1.2


def corner_record(corner):
    folder, log = simulate(corner, RUNS / corner)
    model = filter_model(folder, corner)
    vdd = bench.RECORD_CORNERS[corner][2]
    lines = []
    for vc in np.arange(0.5 * vdd, vdd + 1e-9, VC_STEP):
        try:
            result = model.f0_q(float(vc))
        except measure.MeasureError:
            continue
        if F0_WINDOW[0] <= result["f0_hz"] <= F0_WINDOW[1] and result["q"] <= Q_CEILING:
            lines.append((float(vc), result["f0_hz"], result["q"]))

    points = []
    settings = figures(log, [f"vc_{i}_v" for i in range(5)])
    for index in range(5):
        vc = settings[f"vc_{index}_v"]
        freq, response = bench.read_response(type("run", (), {"dir": folder}), f"filter_{index}.txt")
        transistor = bench.fit(freq, response)
        modelled = model.f0_q(vc)
        points.append((vc, transistor["f0_hz"], modelled["f0_hz"], transistor["q"], modelled["q"]))
    return corner, np.array(lines), points


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        records = list(pool.map(corner_record, bench.RECORD_CORNERS))

    table = ["# written by records/model_corners.py (make model-corners): the filter with the",
             "# extracted DDOFA against the model, at the model bench's five VC settings",
             "corner   vc_v    f0_filter_mhz  f0_model_mhz  f0_err_pct  q_filter  q_model  q_err_pct"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 3.6))
    for (corner, lines, points), colour in zip(records, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        left.plot(lines[:, 0], lines[:, 1] / 1e6, color=colour, lw=1, label=corner)
        right.plot(lines[:, 0], lines[:, 2], color=colour, lw=1)
        for vc, f0, f0_model, q, q_model in points:
            left.plot(vc, f0 / 1e6, "o", color=colour, ms=3)
            right.plot(vc, q, "o", color=colour, ms=3)
            table.append(f"{corner:8s} {vc:.4f}  {f0 / 1e6:13.3f}  {f0_model / 1e6:12.3f}  "
                         f"{100 * (f0_model / f0 - 1):+10.2f}  {q:8.3f}  {q_model:7.3f}  "
                         f"{100 * (q_model / q - 1):+9.2f}")
    left.set(xlabel="VC (V)", ylabel="f0 (MHz)")
    right.set(xlabel="VC (V)", ylabel="Q")
    for axes in (left, right):
        axes.grid(True, lw=0.3)
    left.legend(fontsize=6)
    figure.suptitle("f0 and Q against VC: model (lines), extracted DDOFA (points)", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_tuning.png", dpi=110)
    (PLOTS / "model_tuning.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))


if __name__ == "__main__":
    main()
