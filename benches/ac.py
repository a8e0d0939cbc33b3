#!/usr/bin/env python3
"""ac bench: f0, Q, passband gain and stopband with VC set for 5 MHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wasp import bench, measure  # noqa: E402

F0 = 5e6
STOPBAND = 20e6


def main():
    corner = bench.command_corner()
    vc, result, path = bench.find_vc(corner, [F0])[F0]
    freq, response = bench.read_response(corner, path)
    bench.report({
        "vc_v": vc,
        "f0_mhz": result["f0_hz"] / 1e6,
        "q": result["q"],
        "dc_gain_db": measure.gain_db_at(freq, response, freq[0]),
        "atten_20mhz_db": measure.attenuation_db(freq, response, STOPBAND),
    })


if __name__ == "__main__":
    main()
