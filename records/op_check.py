#!/usr/bin/env python3
"""One DC operating point: .op against the end of a power-up transient, a record run.

At each corner the core runs with VC set for 5 MHz and 200 mV DC at the input, once as
an operating point and once from vdd at 0 V: vdd ramps over 1 us with en low, en rises
at 1.5 us and the run ends 8 us later. The largest difference over the nodes below, and
the DC gain of each, are printed. A second DC solution would show as a difference of
tens of millivolts or more.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wasp import bench  # noqa: E402

CELLS = bench.RECORD_CELLS
CORNERS = bench.RECORD_CORNERS
NODES = ("voutp", "voutn", "xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n", "xdut.nap", "xdut.nan",
         "xdut.vcm")
VID = 0.2
RAMP = 1e-6
T_ENABLE = 1.5e-6
STOP = 9.5e-6


def powered_up(corner, vc):
    vdd = corner.vdd
    circuit = bench.testbench(corner, vc, vid=VID)
    circuit = circuit.replace(f"vdd vdd 0 {vdd}\n", f"vdd vdd 0 pwl(0 0 {RAMP:g} {vdd})\n")
    circuit = circuit.replace(f"ven en 0 {vdd}\n",
                              f"ven en 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 1e-9:g} {vdd})\n")
    if "pwl(0 0" not in circuit:
        raise bench.BenchError("the testbench's supply or enable line was not found")
    return circuit


def check(name):
    process, temp, vdd, passives = CORNERS[name]
    folder = ROOT / "build" / "records" / "op_check" / name
    corner = bench.record_corner(folder, CELLS, process, temp, vdd, passives, name)
    vc = bench.find_vc(corner, [5e6])[5e6][0]
    vectors = " ".join(f"v({node})" for node in NODES)

    bench.run(corner, "op", bench.deck(corner, f"* op {name}", bench.testbench(corner, vc, vid=VID),
                                       f"op\nprint {vectors} > op.txt"))
    op = {}
    for line in (folder / "op.txt").read_text().splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2:
            op[parts[0].lower()] = float(parts[1])

    control = f"tran 1n {STOP:g}\nwrdata tran.txt {vectors}"
    bench.run(corner, "tran", bench.deck(corner, f"* power-up {name}", powered_up(corner, vc), control))
    table = np.loadtxt(folder / "tran.txt")
    end = table[-1, 1:]
    differences = {}
    for node, value in zip(NODES, end):
        key = f"v({node})"
        if key not in op:
            raise bench.BenchError(f"{key} missing from the operating point of {name}")
        differences[node] = value - op[key]
    gain_op = (op["v(voutp)"] - op["v(voutn)"]) / VID
    gain_tran = (end[0] - end[1]) / VID
    worst = max(differences, key=lambda node: abs(differences[node]))
    return (f"{name}: vc {vc:.4f} V, largest difference {1e3 * differences[worst]:+.3f} mV at {worst}, "
            f"dc gain {20 * np.log10(abs(gain_op)):+.3f} dB (op) and {20 * np.log10(abs(gain_tran)):+.3f} dB "
            f"(power-up), output common mode {op['v(voutp)'] / 2 + op['v(voutn)'] / 2:.4f} V against vcm "
            f"{op['v(xdut.vcm)']:.4f} V (op)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    with ThreadPoolExecutor(args.jobs) as pool:
        for line in pool.map(check, args.corners):
            print(line)


if __name__ == "__main__":
    main()
