#!/usr/bin/env python3
"""noise bench: input-referred noise from 10 kHz to 5 MHz with VC set for 5 MHz.

An estimate from .noise: the output noise density over the differential gain, squared and
integrated. The mixer's 1 kohm source resistors are noiseless, so only the filter counts.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wasp import bench, measure  # noqa: E402

F0 = 5e6
BAND = (10e3, 5e6)
# .noise can stop short of its last decade point, so both sweeps run past the band
SWEEP_STOP = 6e6


def main():
    corner = bench.Corner()
    vc, _, _ = bench.find_vc(corner, [F0])[F0]
    control = f"""
ac dec {bench.POINTS_PER_DECADE} {BAND[0]:g} {SWEEP_STOP:g}
wrdata gain.txt v(voutp)-v(voutn)
noise v(voutp,voutn) vsp dec {bench.POINTS_PER_DECADE} {BAND[0]:g} {SWEEP_STOP:g}
setplot noise1
wrdata onoise.txt onoise_spectrum
"""
    bench.run(corner, "noise", bench.deck(corner, "* noise", bench.testbench(corner, vc), control))
    freq, _, density = densities(corner.dir)
    bench.report({
        "vn_in_uvrms": 1e6 * measure.integrate_noise(freq, density, *BAND),
        "vn_in_1mhz_nv": 1e9 * float(np.interp(np.log(1e6), np.log(freq), density)),
        "vc_v": vc,
    })


def densities(folder):
    """Frequency, output and input-referred noise densities of a run that wrote gain.txt
    and onoise.txt."""
    gain = measure.read_table(folder / "gain.txt", 3)
    onoise = measure.read_table(folder / "onoise.txt", 2)
    freq = onoise[:, 0]
    if freq[0] < gain[0, 0] * (1 - 1e-6) or freq[-1] > gain[-1, 0] * (1 + 1e-6):
        raise bench.BenchError("the noise grid reaches outside the ac grid")
    # ngspice steps .noise and .ac differently in a decade, so the gain is interpolated
    magnitude = np.exp(np.interp(np.log(freq), np.log(gain[:, 0]),
                                 np.log(np.abs(bench.differential_response(gain)))))
    return freq, onoise[:, 1], onoise[:, 1] / magnitude


if __name__ == "__main__":
    main()
