#!/usr/bin/env python3
"""HD3 against output amplitude and output noise density from the model at tt, a record
run with VC for 5 MHz. The model bench runs once through signoff sim, and its own transistor
runs (extracted DDOFA) check each curve at one point: HD3 at 400 mVppd and the noise
densities at 1 MHz. Writes doc/plots/model_hd3_tt.png, model_noise_tt.png and a table of each."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

from model_runs import ROOT, figures, filter_model, simulate  # noqa: E402

import hd3  # noqa: E402
import noise  # noqa: E402

CORNER = "tt"
RUNS = ROOT / "build" / "records" / "model_tt"
PLOTS = ROOT / "doc" / "plots"
AMPLITUDES_MVPPD = np.arange(100, 801, 50)
CHECK_MVPPD = 2e3 * hd3.OUTPUT_PEAK
NOISE_BAND = (10e3, 50e6)
NOISE_CHECK = 1e6
HEADER = "# written by records/model_tt.py (make model-tt): model at tt, VC for 5 MHz ({vc:.4f} V)"


def at(freq, density, point):
    return float(np.exp(np.interp(np.log(point), np.log(freq), np.log(density))))


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    folder, log = simulate(CORNER, RUNS)
    model = filter_model(folder, CORNER)
    printed = figures(log, ("vc_5mhz_v", "hd3_filter_dbc"))
    vc = printed["vc_5mhz_v"]

    # hd3 against amplitude
    hd3_model = [model.hd3_dbc(vc, hd3.TONE, amplitude / 1e3) for amplitude in AMPLITUDES_MVPPD]
    check_model = model.hd3_dbc(vc, hd3.TONE, CHECK_MVPPD / 1e3)
    check_filter = printed["hd3_filter_dbc"]
    table = [HEADER.format(vc=vc), f"# {hd3.TONE / 1e6:g} MHz tone", "vout_mvppd  hd3_model_dbc"]
    table += [f"{amplitude:10.0f}  {value:13.2f}" for amplitude, value in zip(AMPLITUDES_MVPPD, hd3_model)]
    table += [f"# check at {CHECK_MVPPD:.0f} mVppd: transistors {check_filter:.2f} dBc, model "
              f"{check_model:.2f} dBc, difference {check_model - check_filter:+.2f} dB"]
    (PLOTS / "model_hd3_tt.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))

    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(AMPLITUDES_MVPPD, hd3_model, lw=1, label="model")
    axes.plot(CHECK_MVPPD, check_filter, "o", ms=4, label="transistors, extracted DDOFA")
    axes.set(xlabel="output (mVppd)", ylabel="HD3 (dBc)",
             title=f"HD3 at {hd3.TONE / 1e6:g} MHz, VC for 5 MHz, tt")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_hd3_tt.png", dpi=110)

    # noise densities
    decades = np.log10(NOISE_BAND[1] / NOISE_BAND[0])
    freq = np.logspace(*np.log10(NOISE_BAND), round(decades * 20) + 1)
    output = model.output_noise(freq, vc)
    referred = model.input_noise(freq, vc)
    filter_freq, filter_output, filter_referred = noise.densities(folder)
    checks = {
        "output": (at(filter_freq, filter_output, NOISE_CHECK), at(freq, output, NOISE_CHECK)),
        "input-referred": (at(filter_freq, filter_referred, NOISE_CHECK), at(freq, referred, NOISE_CHECK)),
    }
    table = [HEADER.format(vc=vc), "freq_hz  output_nv_rthz  input_nv_rthz"]
    table += [f"{f:9.4g}  {1e9 * o:14.2f}  {1e9 * i:13.2f}" for f, o, i in zip(freq, output, referred)]
    table += [f"# check at {NOISE_CHECK / 1e6:g} MHz, {name}: transistors {1e9 * transistor:.2f} nV/rtHz "
              f"(.noise estimate), model {1e9 * modelled:.2f} nV/rtHz, difference "
              f"{100 * (modelled / transistor - 1):+.1f}%" for name, (transistor, modelled) in checks.items()]
    (PLOTS / "model_noise_tt.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table[-2:]))

    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.loglog(freq, 1e9 * output, lw=1, label="model, output")
    axes.loglog(freq, 1e9 * referred, lw=1, label="model, input-referred")
    axes.loglog(filter_freq, 1e9 * filter_output, ".", ms=2, label="transistors, output (.noise)")
    axes.loglog(filter_freq, 1e9 * filter_referred, ".", ms=2, label="transistors, input-referred (.noise)")
    axes.set(xlabel="frequency (Hz)", ylabel="nV/rtHz, differential",
             title="Noise density, VC for 5 MHz, tt")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(PLOTS / "model_noise_tt.png", dpi=110)


if __name__ == "__main__":
    main()
