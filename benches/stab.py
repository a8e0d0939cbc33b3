#!/usr/bin/env python3
"""stab bench: phase margin of each amplifier's differential and common-mode loop.

The loops are opened at the amplifiers' gate inputs (b port, cmfb sense, x common-mode
sense) in a copy of the netlist, and each return ratio is taken by double injection, a
voltage run and a current run at the same break. Each amplifier's common-mode figure (cm1,
cm2) is the lowest of its two common-mode loops, the cmfb on its s pins and the x
common-mode hold, whose own margins are printed too. VC is set for the ends and the middle
of the required tuning range (or the end of VC's reach, where the range is not reached).
At 4 MHz the loops are also opened with the wake bench's 200 mV DC held at the input,
which starves one side's triodes, and at VC = 0 V, where the triodes are open. The lowest
margin of each loop over these points is printed, and each point's own margin. At VC = vdd
f0 lies far above the tuning range, and the margins there are printed apart. The bias
block's constant-gm servo is opened at the gate of xsvdrv, at the 5 MHz setting alone.

Every point is first read by voltage injection alone, and the current run is added where
that margin lies within WINDOW_DEG of its loop's lowest. A point read by voltage injection
alone prints its margin as pm_LOOP_POINT_vi_deg.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wasp import bench, measure  # noqa: E402

SETTINGS = (4e6, 5e6, 6e6)
# name, f0 setting (or None for a fixed vc) and differential dc input of each point
POINTS = (("4mhz", 4e6, 0.0), ("5mhz", 5e6, 0.0), ("6mhz", 6e6, 0.0), ("4mhz_held", 4e6, 0.2),
          ("vc0", None, 0.0))
# the fixed vc points: open triodes, and the far end of vc
FIXED_VC = {"vc0": 0.0}
TOP_POINT = "vcvdd"
DIFFERENTIAL = (0.5, -0.5)
COMMON = (0.5, 0.5)
# loop: subcircuit, instance, opened terminals and the weight each is injected with
LOOPS = {
    "diff1": ("wasp_core", "xamp1", ("bp", "bn"), DIFFERENTIAL),
    "diff2": ("wasp_core", "xamp2", ("bp", "bn"), DIFFERENTIAL),
    "cmfb1": ("wasp_core", "xamp1", ("sp", "sn"), COMMON),
    "cmfb2": ("wasp_core", "xamp2", ("sp", "sn"), COMMON),
    "xcm1": ("wasp_core", "xamp1", ("xsp", "xsn"), COMMON),
    "xcm2": ("wasp_core", "xamp2", ("xsp", "xsn"), COMMON),
    "servo": ("bias", "xsvdrv", ("g",), (1.0,)),
}
# the servo sees neither vc nor the input, so it is opened at one point
LOOP_POINTS = {"servo": ("5mhz",)}
# each amplifier's common-mode figure is the lowest of its own common-mode loops
COMMON_MODE = {"cm1": ("cmfb1", "xcm1"), "cm2": ("cmfb2", "xcm2")}
# against voltage injection, double injection moved a loop's margins by up to 8.6 deg, but
# by no more than 2.5 deg at one point than at another point of the same loop (tt and
# ss_cold, extracted ddofa)
WINDOW_DEG = 15.0
F_START = 100e3
F_STOP = 3e9
ANALYSIS = f"ac dec {bench.POINTS_PER_DECADE} {F_START:g} {F_STOP:g}"


def opened_netlist(corner, circuit):
    """The cells and wasp_core with every loop's inputs opened, and each loop's breaks in
    the names that the testbench sees."""
    text = corner.netlist.read_text() + "\n" + (bench.ROOT / "circuits" / "wasp_core.sp").read_text()
    breaks = {}
    for loop, (subckt, instance, terminals, _) in LOOPS.items():
        breaks[loop] = []
        for terminal in terminals:
            text, brk = bench.open_terminal(text, subckt, instance, terminal, f"{loop}_{terminal}")
            breaks[loop].append(brk)
    seen = text + "\n" + circuit
    probes = {loop: [bench.probe(seen, bench.instance_chain(seen, LOOPS[loop][0]), brk) for brk in group]
              for loop, group in breaks.items()}
    return text, probes


def point_lines(vc, vid):
    return [f"alter vvc dc = {vc:.6f}",
            f"alter vsp dc = {bench.VCM + vid / 2:.6f}",
            f"alter vsn dc = {bench.VCM - vid / 2:.6f}"]


def control(points, runs, probes, voltage):
    """One deck's runs: for each point, each listed loop's voltage run or current run."""
    lines = ["alter vsp ac = 0", "alter vsn ac = 0"]
    for point, (vc, vid) in points.items():
        loops = [loop for loop, name in runs if name == point]
        if not loops:
            continue
        lines += point_lines(vc, vid)
        for loop in loops:
            files = {"voltage_file" if voltage else "current_file": data_file(loop, point, voltage)}
            lines += bench.injection_control(probes[loop], LOOPS[loop][3], ANALYSIS, **files)
    return "\n".join(lines)


def data_file(loop, point, voltage):
    return f"loop_{loop}_{point}_{'v' if voltage else 'i'}.txt"


def crossover_margin(freq, loop_gain):
    """Phase margin where |T| last falls through 1, wrapped into (-180, 180] degrees.

    With the filter around it, an amplifier's return ratio also carries the outer
    two-integrator loop, which sets its phase near -180 degrees far below crossover.
    The margin is read on the slope after the largest |T|.
    """
    start = int(np.argmax(np.abs(loop_gain)))
    pm = measure.phase_margin(freq[start:], loop_gain[start:])["pm_deg"]
    return (pm + 180) % 360 - 180


def chosen(voltage_margins, record):
    """The (loop, point) pairs that get a current run: those whose voltage-injection margin
    lies within the window of the lowest of their loop's tuning points, and the top point,
    which its own rows hold."""
    if record:
        return set(voltage_margins)
    runs = set()
    for loop in LOOPS:
        tuning = {point: pm for (name, point), pm in voltage_margins.items()
                  if name == loop and point != TOP_POINT}
        lowest = min(tuning.values())
        runs.update((loop, point) for point, pm in tuning.items() if pm <= lowest + WINDOW_DEG)
        if (loop, TOP_POINT) in voltage_margins:
            runs.add((loop, TOP_POINT))
    return runs


def point_figures(name, by_point, voltage_by_point, record):
    """Each point's margin: the double-injection value where there is one, else the
    voltage-injection value under a name that says so; with record, both and their
    difference."""
    figures = {}
    for point, vi in voltage_by_point.items():
        di = by_point.get(point)
        if di is None:
            figures[f"pm_{name}_{point}_vi_deg"] = vi
            continue
        figures[f"pm_{name}_{point}_deg"] = di
        if record:
            figures[f"pm_{name}_{point}_vi_deg"] = vi
            figures[f"dpm_{name}_{point}_deg"] = di - vi
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", action="store_true",
                        help="double injection at every point, with both margins and their difference")
    args = parser.parse_args()

    corner = bench.Corner()
    found = bench.find_vc(corner, SETTINGS, clamp=True)
    circuit = bench.testbench(corner, found[SETTINGS[0]][0])
    netlist, probes = opened_netlist(corner, circuit)
    opened = corner.dir / "opened.spice"
    opened.write_text(netlist)
    points = {name: (FIXED_VC[name] if target is None else found[target][0], vid)
              for name, target, vid in POINTS}
    points[TOP_POINT] = (corner.vdd, 0.0)

    # voltage injection everywhere
    every = [(loop, point) for point in points for loop in LOOPS if point in LOOP_POINTS.get(loop, points)]
    bench.run(corner, "stab", bench.deck(corner, "* stab", circuit, control(points, every, probes, True),
                                         netlist=opened))
    voltage = {}
    for loop, point in every:
        freq, tv, _ = bench.read_injection(corner, data_file(loop, point, True))
        voltage[loop, point] = crossover_margin(freq, tv)

    # the current runs where a margin can be set
    runs = chosen(voltage, args.record)
    bench.run(corner, "stab_current",
              bench.deck(corner, "* stab current runs", circuit,
                         control(points, sorted(runs), probes, False), netlist=opened))
    double = {}
    for loop, point in runs:
        freq, _, gain = bench.read_injection(corner, data_file(loop, point, True),
                                             data_file(loop, point, False))
        double[loop, point] = crossover_margin(freq, gain)

    figures = {}
    for loop in LOOPS:
        by_point = {point: double[loop, point] for point in points if (loop, point) in double}
        tuning = {point: pm for point, pm in by_point.items() if point != TOP_POINT}
        figures[f"pm_{loop}_deg"] = measure.worst(tuning, "min")[1]
        figures.update(point_figures(loop, by_point, {point: voltage[loop, point] for point in points
                                                      if (loop, point) in voltage}, args.record))
    for name, loops in COMMON_MODE.items():
        by_point = {point: min(double[loop, point] for loop in loops) for point in points
                    if all((loop, point) in double for loop in loops)}
        figures[f"pm_{name}_deg"] = min(figures[f"pm_{loop}_deg"] for loop in loops)
        figures.update(point_figures(name, by_point,
                                     {point: min(voltage[loop, point] for loop in loops) for point in points},
                                     args.record))
    figures.update({f"f0_{target / 1e6:g}mhz_setting_mhz": found[target][1]["f0_hz"] / 1e6
                    for target in SETTINGS})
    figures.update({f"q_{target / 1e6:g}mhz_setting": found[target][1]["q"] for target in (4e6, 6e6)})
    bench.report(figures)


if __name__ == "__main__":
    main()
