#!/usr/bin/env python3
"""The model against VC and the tone at the five corners, a record run.

f0 and Q against VC: the model's lines from its block runs and the filter's points from the
model bench's own transistor runs. HD3 against output amplitude and against the tone, at
the VC settings for 4, 5 and 6 MHz: the model's lines, and the hd3 bench's transistor
figure at its own point (1 MHz, 400 mVppd, VC for 5 MHz) beside them. Both benches run
through signoff sim (extracted DDOFA). Writes doc/plots/model_tuning.png, model_hd3.png and
a table of each.
"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_runs import ROOT, bench, figures, filter_model, simulate  # noqa: E402
from wasp import measure, model as wasp_model  # noqa: E402

import hd3  # noqa: E402

RUNS = ROOT / "build" / "records" / "model_corners"
PLOTS = ROOT / "doc" / "plots"
WORKERS = 3
VC_STEP = 0.005
F0_WINDOW = (3e6, 8e6)
Q_CEILING = 1.2
SETTINGS_HZ = (4e6, 5e6, 6e6)
AMPLITUDES_MVPPD = np.arange(100, 801, 50)
TONES_HZ = np.array([0.2e6, 0.3e6, 0.5e6, 0.7e6, 1.0e6, 1.5e6, 2.0e6])
CHECK_MVPPD = 2e3 * hd3.OUTPUT_PEAK
STYLES = {4e6: ":", 5e6: "-", 6e6: "--"}


def tuning_lines(model, vdd):
    lines = []
    for vc in np.arange(0.5 * vdd, vdd + 1e-9, VC_STEP):
        try:
            result = model.f0_q(float(vc))
        except measure.MeasureError:
            continue
        if F0_WINDOW[0] <= result["f0_hz"] <= F0_WINDOW[1] and result["q"] <= Q_CEILING:
            lines.append((float(vc), result["f0_hz"], result["q"]))
    return np.array(lines)


def settings(model, lines):
    """The model's VC for each f0 setting, or None where its usable range misses it."""
    found = {}
    for target in SETTINGS_HZ:
        below = lines[lines[:, 1] <= target]
        above = lines[lines[:, 1] >= target]
        if not below.size or not above.size:
            found[target] = None
            continue
        try:
            found[target] = model.vc_for(target, below[-1, 0], above[0, 0])
        except (wasp_model.ModelError, ValueError):
            found[target] = None
    return found


def corner_record(corner):
    folder, log = simulate(corner, RUNS / corner)
    model = filter_model(folder, corner)
    vdd = bench.RECORD_CORNERS[corner][2]
    lines = tuning_lines(model, vdd)

    points = []
    printed = figures(log, [f"vc_{i}_v" for i in range(5)])
    for index in range(5):
        vc = printed[f"vc_{index}_v"]
        freq, response = bench.read_response(type("run", (), {"dir": folder}), f"filter_{index}.txt")
        transistor = bench.fit(freq, response)
        modelled = model.f0_q(vc)
        points.append((vc, transistor["f0_hz"], modelled["f0_hz"], transistor["q"], modelled["q"]))

    _, hd3_log = simulate(corner, RUNS / f"{corner}_hd3", "hd3")
    check = figures(hd3_log, ("hd3_dbc", "vc_v"))
    distortion = {}
    for target, vc in settings(model, lines).items():
        if vc is None:
            continue
        distortion[target] = (vc, [model.hd3_dbc(vc, hd3.TONE, a / 1e3) for a in AMPLITUDES_MVPPD],
                              [model.hd3_dbc(vc, tone, CHECK_MVPPD / 1e3) for tone in TONES_HZ])
    check_model = model.hd3_dbc(check["vc_v"], hd3.TONE, CHECK_MVPPD / 1e3)
    return corner, lines, points, distortion, (check["vc_v"], check["hd3_dbc"], check_model)


def tuning_outputs(records, colours):
    table = ["# written by records/model_corners.py (make model-corners): the filter with the",
             "# extracted DDOFA against the model, at the model bench's five VC settings",
             "corner   vc_v    f0_filter_mhz  f0_model_mhz  f0_err_pct  q_filter  q_model  q_err_pct"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 3.6))
    for (corner, lines, points, _, _), colour in zip(records, colours):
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
    return table


def distortion_outputs(records, colours):
    table = ["# written by records/model_corners.py (make model-corners): the model's HD3 at the",
             f"# VC settings for 4, 5 and 6 MHz, against the amplitude at {hd3.TONE / 1e6:g} MHz and against",
             f"# the tone at {CHECK_MVPPD:.0f} mVppd; the transistors (hd3 bench, extracted DDOFA) at its own point",
             "corner   setting_mhz  vc_v    " + "  ".join(f"{a:.0f}mvppd" for a in AMPLITUDES_MVPPD[::2])
             + "  " + "  ".join(f"{t / 1e6:g}mhz" for t in TONES_HZ)]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.8), sharey=True)
    for (corner, _, _, distortion, check), colour in zip(records, colours):
        for target, (vc, by_amplitude, by_tone) in distortion.items():
            label = corner if target == SETTINGS_HZ[1] else None
            left.plot(AMPLITUDES_MVPPD, by_amplitude, STYLES[target], color=colour, lw=1, label=label)
            right.plot(TONES_HZ / 1e6, by_tone, STYLES[target], color=colour, lw=1)
            table.append(f"{corner:8s} {target / 1e6:11g}  {vc:.4f}  "
                         + "  ".join(f"{v:9.1f}" for v in by_amplitude[::2]) + "  "
                         + "  ".join(f"{v:6.1f}" for v in by_tone))
        missing = [f"{t / 1e6:g}" for t in SETTINGS_HZ if t not in distortion]
        if missing:
            table.append(f"# {corner}: the model's usable range misses {', '.join(missing)} MHz")
        vc, transistor, modelled = check
        left.plot(CHECK_MVPPD, transistor, "o", color=colour, ms=4)
        right.plot(hd3.TONE / 1e6, transistor, "o", color=colour, ms=4)
        table.append(f"# {corner} check at vc {vc:.4f} V, {hd3.TONE / 1e6:g} MHz, {CHECK_MVPPD:.0f} mVppd: "
                     f"transistors {transistor:.2f} dBc, model {modelled:.2f} dBc, "
                     f"difference {modelled - transistor:+.2f} dB")
    left.set(xlabel="output (mVppd)", ylabel="HD3 (dBc)", title=f"at {hd3.TONE / 1e6:g} MHz")
    right.set(xlabel="tone (MHz)", title=f"at {CHECK_MVPPD:.0f} mVppd")
    for axes in (left, right):
        axes.grid(True, lw=0.3)
    left.legend(fontsize=6)
    figure.suptitle("HD3: model at 4 (dotted), 5 (solid) and 6 MHz (dashed); "
                    "transistors at the hd3 bench's point (dots)", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_hd3.png", dpi=110)
    (PLOTS / "model_hd3.txt").write_text("\n".join(table) + "\n")
    return table


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    corners = list(bench.RECORD_CORNERS)
    print(f"model and hd3 benches at {len(corners)} corners, {WORKERS} at a time", flush=True)
    begin = time.monotonic()
    done = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {pool.submit(corner_record, corner): corner for corner in corners}
        for count, run in enumerate(as_completed(runs), start=1):
            record = run.result()
            done[record[0]] = record
            minutes = (time.monotonic() - begin) / 60
            print(f"{record[0]} done after {minutes:.1f} min, {len(corners) - count} left", flush=True)
    records = [done[corner] for corner in corners]
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    print("\n".join(tuning_outputs(records, colours)))
    print("\n".join(distortion_outputs(records, colours)))


if __name__ == "__main__":
    main()
