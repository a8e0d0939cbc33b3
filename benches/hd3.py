#!/usr/bin/env python3
"""hd3 bench: third harmonic at 400 mVppd output, 1 MHz tone, VC set for 5 MHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wasp import bench, measure  # noqa: E402

F0 = 5e6
TONE = 1e6
OUTPUT_PEAK = 0.2
# two periods settle the tone's onset, and a 2 ns step still puts 167 points on the third
# harmonic: against eight periods at 1 ns both read the same HD3 to 0.001 dB at tt and
# ss_cold (commit f235995) in half the time
PERIODS = 5
MEASURED_PERIODS = 3
STEP = 2e-9


def main():
    corner = bench.Corner()
    vc, circuit = bench.tone_testbench(corner, F0, TONE, OUTPUT_PEAK)
    stop = PERIODS / TONE
    control = f"""
tran {STEP:g} {stop:g} 0 {STEP:g}
wrdata hd3.txt v(voutp)-v(voutn)
"""
    bench.run(corner, "hd3", bench.deck(corner, "* hd3", circuit, control))
    time, signal = settled(corner.dir, stop)
    bench.report({
        "hd3_dbc": measure.hd3_dbc(time, signal, TONE, MEASURED_PERIODS),
        "vout_ppd_mv": 1e3 * (signal.max() - signal.min()),
        "vc_v": vc,
    })


def settled(folder, stop):
    """The last MEASURED_PERIODS of the output that a run ending at stop wrote into hd3.txt."""
    data = measure.read_table(folder / "hd3.txt", 2)
    time, signal = data[:, 0], data[:, 1]
    last = time >= stop - MEASURED_PERIODS / TONE - STEP
    return time[last], signal[last]


if __name__ == "__main__":
    main()
