#!/usr/bin/env python3
"""stab bench: phase margin of each amplifier's differential and common-mode loop.

The loops are opened at the amplifiers' gate inputs (b port, cmfb sense, x common-mode
sense) in a copy of the netlist, and each return ratio is taken by double injection, a
voltage run and a current run at the same break. Each amplifier's common-mode figure (cm1,
cm2) is the lowest of its two common-mode loops, the cmfb on its s pins and the x
common-mode hold, whose own margins are printed too. VC is set for the ends and the middle
of the required tuning range (or the end of VC's reach, where the range is not reached).
At 4 MHz the loops are also opened with the wake bench's 200 mV DC held at the input,
which starves one side's triodes, and at VC = 0 V, where the triodes are open, with and
without the held input, and at VC = vdd, where the tuning limit holds the triodes' gates
above the range. The lowest margin of each loop over these points is its figure, and each
point's own margin is printed too. The bias block's constant-gm servo is opened at the
gates on its control node ctl (xsvdrv's, or each of its fingers where the bias block is
drawn), at the 5 MHz setting alone, and the tuning limit's loop at its shunt's gate with
VC at vdd.

Every loop is taken by double injection at every point, so each figure is the lowest
double-injection margin of its loop by construction. Reading the points by voltage
injection first and adding the current run near each loop's lowest would rest on the
difference between the two methods staying alike over a loop's points. On commit 66f9bfc
it moved by up to 2.5 deg between the points near a loop's lowest, but by 4.0 deg over all
the second loop's points at ss_cold (-5.1 at VC = 0 V, -9.1 at 6 MHz), and any change to
the compensation moves it again. Each point's operating point is first found once from
scratch, and its solution is the nodeset of that point's own deck. Every analysis there
then starts on the solution, which is checked against the first one, so a current run
costs about as much as its sweep. Each point's margins by both methods go to stderr.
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
          ("vc0", None, 0.0), ("vc0_held", None, 0.2), ("vcvdd", None, 0.0))
# the fixed vc points: open triodes, and the far end of vc (None stands for vdd)
FIXED_VC = {"vc0": 0.0, "vc0_held": 0.0, "vcvdd": None}
DIFFERENTIAL = (0.5, -0.5)
COMMON = (0.5, 0.5)
# loop: subcircuit, instance (or net), opened terminals and the weight each is injected with
LOOPS = {
    "diff1": ("wasp_core", "xamp1", ("bp", "bn"), DIFFERENTIAL),
    "diff2": ("wasp_core", "xamp2", ("bp", "bn"), DIFFERENTIAL),
    "cmfb1": ("wasp_core", "xamp1", ("sp", "sn"), COMMON),
    "cmfb2": ("wasp_core", "xamp2", ("sp", "sn"), COMMON),
    "xcm1": ("wasp_core", "xamp1", ("xsp", "xsn"), COMMON),
    "xcm2": ("wasp_core", "xamp2", ("xsp", "xsn"), COMMON),
    "servo": ("bias", "ctl", ("g",), (1.0,)),
    "limit": ("switches", "xmsh", ("g",), (1.0,)),
}
# loops opened at every gate on a net rather than at one instance
NET_BREAKS = ("servo",)
# the servo sees neither vc nor the input, so it is opened at one point, and the tuning
# limit only acts with vc above it
LOOP_POINTS = {"servo": ("5mhz",), "limit": ("vcvdd",)}
# each amplifier's common-mode figure is the lowest of its own common-mode loops
COMMON_MODE = {"cm1": ("cmfb1", "xcm1"), "cm2": ("cmfb2", "xcm2")}
# a node of the nodeset's solution may move this far before the deck counts as another
# operating point; the high-gain nodes of the amplifiers (dpl, fd) settled 2.3 mV apart at
# ss_cold within newton's tolerances
SAME_POINT_V = 10e-3
# with the triodes open nothing sets the outputs' differential dc level, so the solutions
# found from scratch and from the nodeset may lie 80 mV apart there, both valid; these
# points take the nodeset's solution unchecked
UNCHECKED_POINTS = tuple(point for point, vc in FIXED_VC.items() if vc == 0.0)
# with 200 mV held at the 4 mhz setting the starved triode leaves the first loop little dc
# gain, and at the default reltol source stepping stopped 3.7 mV along it from the point
# that the nodeset's deck and a tighter run agree on (ff_cold)
SCRATCH_RELTOL = 1e-5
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
        opener = bench.open_net if loop in NET_BREAKS else bench.open_terminal
        for terminal in terminals:
            text, brk = opener(text, subckt, instance, terminal, f"{loop}_{terminal}")
            breaks[loop].append(brk)
    seen = text + "\n" + circuit
    probes = {loop: [bench.probe(seen, bench.instance_chain(seen, LOOPS[loop][0]), brk) for brk in group]
              for loop, group in breaks.items()}
    return text, probes


def point_lines(vc, vid):
    return [f"alter vvc dc = {vc:.6f}",
            f"alter vsp dc = {bench.VCM + vid / 2:.6f}",
            f"alter vsn dc = {bench.VCM - vid / 2:.6f}"]


def op_file(point, check=False):
    return f"op_{point}{'_check' if check else ''}.txt"


def check_point(point, reference, nodes):
    """Fails unless the deck's operating point is the one found from scratch."""
    missing = sorted(set(reference) - set(nodes))
    if missing:
        raise bench.BenchError(f"{point}: node {missing[0]} is missing from the deck's operating point")
    name = max(reference, key=lambda node: abs(nodes[node] - reference[node]))
    moved = abs(nodes[name] - reference[name])
    if moved > SAME_POINT_V:
        raise bench.BenchError(f"{point}: the deck's operating point differs from the one found from "
                               f"scratch, {name} by {moved * 1e3:.3g} mV")


def operating_control(points):
    """Each point's operating point, from scratch, printed into its own file."""
    lines = [f"option reltol={SCRATCH_RELTOL:g}"]
    for point, (vc, vid) in points.items():
        lines += point_lines(vc, vid) + ["op", f"print all > {op_file(point)}"]
    return "\n".join(lines)


def saved(loops, probes):
    names = set()
    for loop in loops:
        for brk in probes[loop]:
            names.update({brk.drive, brk.load, f"{brk.vsource}#branch"})
    return "save " + " ".join(sorted(names))


def point_control(point, vc, vid, loops, probes):
    """One point's deck: its operating point for the check, then each loop's voltage and
    current runs, saving only the vectors that they read."""
    lines = ["alter vsp ac = 0", "alter vsn ac = 0"] + point_lines(vc, vid)
    lines += ["op", f"print all > {op_file(point, check=True)}", saved(loops, probes)]
    for loop in loops:
        lines += bench.injection_control(probes[loop], LOOPS[loop][3], ANALYSIS,
                                         voltage_file=data_file(loop, point, True),
                                         current_file=data_file(loop, point, False))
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


def point_figures(name, double, voltage, record):
    """Each point's margin by double injection; with record, by voltage injection too and
    their difference."""
    figures = {}
    for point, di in double.items():
        figures[f"pm_{name}_{point}_deg"] = di
        if record:
            figures[f"pm_{name}_{point}_vi_deg"] = voltage[point]
            figures[f"dpm_{name}_{point}_deg"] = di - voltage[point]
    return figures


def log_margins(double, voltage):
    for loop, point in double:
        di, vi = double[loop, point], voltage[loop, point]
        print(f"stab: {loop} at {point}: {di:.2f} deg by double injection, {vi:.2f} deg by voltage "
              f"injection ({di - vi:+.2f})", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", action="store_true",
                        help="print the voltage-injection margins and their difference as figures too")
    args = parser.parse_args()

    corner = bench.Corner()
    found = bench.find_vc(corner, SETTINGS, clamp=True)
    circuit = bench.testbench(corner, found[SETTINGS[0]][0])
    netlist, probes = opened_netlist(corner, circuit)
    opened = corner.dir / "opened.spice"
    opened.write_text(netlist)
    fixed = {name: corner.vdd if vc is None else vc for name, vc in FIXED_VC.items()}
    points = {name: (fixed[name] if target is None else found[target][0], vid)
              for name, target, vid in POINTS}

    # operating points from scratch
    bench.run(corner, "stab_op", bench.deck(corner, "* stab operating points", circuit,
                                            operating_control(points), netlist=opened))
    solutions = {point: bench.read_nodes(corner.dir / op_file(point)) for point in points}

    # both injections at every point, each deck starting on its point's solution
    voltage, double = {}, {}
    for point, (vc, vid) in points.items():
        loops = [loop for loop in LOOPS if point in LOOP_POINTS.get(loop, points)]
        text = circuit + "\n" + bench.nodeset(solutions[point])
        bench.run(corner, f"stab_{point}", bench.deck(corner, f"* stab at {point}", text,
                                                      point_control(point, vc, vid, loops, probes),
                                                      netlist=opened))
        if point not in UNCHECKED_POINTS:
            check_point(point, solutions[point], bench.read_nodes(corner.dir / op_file(point, check=True)))
        for loop in loops:
            freq, tv, gain = bench.read_injection(corner, data_file(loop, point, True),
                                                  data_file(loop, point, False))
            voltage[loop, point] = crossover_margin(freq, tv)
            double[loop, point] = crossover_margin(freq, gain)
    log_margins(double, voltage)

    figures = {}
    for loop in LOOPS:
        by_point = {point: double[loop, point] for point in points if (loop, point) in double}
        figures[f"pm_{loop}_deg"] = measure.worst(by_point, "min")[1]
        figures.update(point_figures(loop, by_point, {point: voltage[loop, point] for point in by_point},
                                     args.record))
    for name, loops in COMMON_MODE.items():
        by_point = {point: min(double[loop, point] for loop in loops) for point in points}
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
