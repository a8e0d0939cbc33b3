#!/usr/bin/env python3
"""The first amplifier's loop with VC at vdd, with and without the filter's outer loop, a
record run.

The stab bench opens the first loop at the B gates, and with VC at vdd its return ratio
can cross 0 dB near the filter's f0 rather than at the amplifier's own crossover. To tell
the two apart, the loop is opened again on a copy of the netlist in which node A is held at
ac ground by 1 uF on each side, which breaks the path through the second integrator and
leaves the amplifier's own loop. Both runs use double injection. Schematic cells.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wasp import bench  # noqa: E402

ANALYSIS = f"ac dec {bench.POINTS_PER_DECADE} 100k 3g"
WEIGHTS = (0.5, -0.5)
# node a's wire loads, raised to an ac ground for the broken case
HELD = {"cwnap nap vss 100f": "cwnap nap vss 1u", "cwnan nan vss 100f": "cwnan nan vss 1u"}


def opened(corner, circuit, held):
    core = (ROOT / "circuits" / "wasp_core.sp").read_text()
    if held:
        for old, new in HELD.items():
            if old not in core:
                raise bench.BenchError(f"wasp_core has no line '{old}'")
            core = core.replace(old, new)
    cells = "".join((ROOT / cell).read_text() + "\n" for cell in bench.RECORD_CELLS)
    text = cells + core
    breaks = []
    for terminal in ("bp", "bn"):
        text, brk = bench.open_terminal(text, "wasp_core", "xamp1", terminal, f"diff1_{terminal}")
        breaks.append(brk)
    seen = text + "\n" + circuit
    chain = bench.instance_chain(seen, "wasp_core")
    return text, [bench.probe(seen, chain, brk) for brk in breaks]


def crossings(freq, gain):
    """Each frequency where |T| falls through 1, with the margin there."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.flatnonzero((np.abs(gain[:-1]) > 1) & (np.abs(gain[1:]) <= 1))
    return [(freq[index], (180 + phase[index] + 180) % 360 - 180) for index in falls]


def loop(name):
    process, temp, vdd, passives = bench.RECORD_CORNERS[name]
    lines = [f"{name}, vc = vdd:"]
    for held in (False, True):
        label = "node a held" if held else "filter"
        folder = ROOT / "build" / "records" / "vc_top_loop" / name / ("held" if held else "filter")
        corner = bench.record_corner(folder, bench.RECORD_CELLS, process, temp, vdd, passives, name)
        circuit = bench.testbench(corner, vdd)
        netlist, probes = opened(corner, circuit, held)
        (folder / "opened.spice").write_text(netlist)
        control = ["alter vsp ac = 0", "alter vsn ac = 0"]
        control += bench.injection_control(probes, WEIGHTS, ANALYSIS, "loop_v.txt", "loop_i.txt")
        bench.run(corner, "loop", bench.deck(corner, f"* first loop at vc = vdd, {label}", circuit,
                                             "\n".join(control), netlist=folder / "opened.spice"))
        freq, _, gain = bench.read_injection(corner, "loop_v.txt", "loop_i.txt")
        above = np.abs(gain[freq > 20e6]).max()
        found = ", ".join(f"{f / 1e6:.2f} MHz with {pm:.1f} deg" for f, pm in crossings(freq, gain))
        lines.append(f"  {label}: |T| at 0 dB at {found or 'no frequency'}; "
                     f"largest |T| above 20 MHz {20 * np.log10(above):.1f} dB")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("corners", nargs="*", default=["ff_hot", "ff_cold"])
    args = parser.parse_args()
    with ThreadPoolExecutor(args.jobs) as pool:
        for text in pool.map(loop, args.corners):
            print(text)


if __name__ == "__main__":
    main()
