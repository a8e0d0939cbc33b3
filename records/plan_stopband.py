#!/usr/bin/env python3
"""Stopband of the architecture's first topology at tt, VC set for 5 MHz (a record run)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wasp import bench, measure  # noqa: E402

F0 = 5e6


def main():
    cells = ["circuits/ddofa.sp", "circuits/bias.sp", "circuits/switches.sp"]
    corner = bench.typical_corner(bench.ROOT / "build" / "plan_stopband", cells)
    corner.includes = ("records/plan_core.sp", "benches/radio.sp")
    vc, result, path = bench.find_vc(corner, [F0])[F0]
    freq, response = bench.read_response(corner, path)
    bench.report({
        "vc_v": vc,
        "q": result["q"],
        "atten_20mhz_db": measure.attenuation_db(freq, response, 20e6),
    })


if __name__ == "__main__":
    main()
