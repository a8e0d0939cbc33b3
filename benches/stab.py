#!/usr/bin/env python3
"""stab bench: phase margin of each amplifier's differential and common-mode loop.

The loops are opened by voltage injection at the amplifiers' gate inputs (b port, cmfb
sense, x common-mode sense), which draw no current, in a copy of wasp_core. Each
amplifier's common-mode figure (cm1, cm2) is the lowest of its two common-mode loops, the
cmfb on its s pins and the x common-mode hold, whose own margins are printed too. VC is set for the ends and the
middle of the required tuning range (or the end of VC's reach, where the range is not
reached). At 4 MHz the loops are also opened with the wake bench's 200 mV DC held at the
input, which starves one side's triodes, and at VC = 0 V, where the triodes are open. The
lowest margin of each loop over these points is printed, and each point's own margin.
At VC = vdd f0 lies far above the tuning range, and the margins there are printed apart.
"""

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
PORTS = ("ap", "an", "bp", "bn", "xp", "xn", "yp", "yn", "zp", "zn", "sp", "sn", "xsp", "xsn",
         "fsp", "fsn")
# amplifier, opened inputs, sign of the n-side injection (-1 differential, +1 common mode)
LOOPS = {
    "diff1": ("xamp1", ("bp", "bn"), -1),
    "diff2": ("xamp2", ("bp", "bn"), -1),
    "cmfb1": ("xamp1", ("sp", "sn"), 1),
    "cmfb2": ("xamp2", ("sp", "sn"), 1),
    "xcm1": ("xamp1", ("xsp", "xsn"), 1),
    "xcm2": ("xamp2", ("xsp", "xsn"), 1),
}
# each amplifier's common-mode figure is the lowest of its own common-mode loops
COMMON_MODE = {"cm1": ("cmfb1", "xcm1"), "cm2": ("cmfb2", "xcm2")}
F_START = 100e3
F_STOP = 3e9


def opened_core():
    """wasp_core_open, with a source in series with each opened input, and each loop's
    injected and returned node pairs."""
    lines = (bench.ROOT / "circuits" / "wasp_core.sp").read_text().splitlines()
    sources, nodes = [], {}
    for loop, (instance, ports, _) in LOOPS.items():
        matches = [i for i, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(matches) != 1:
            raise bench.BenchError(f"{instance} not found once in wasp_core")
        tokens = lines[matches[0]].split()
        injected, returned = [], []
        for port in ports:
            position = 1 + PORTS.index(port)
            node = f"inj_{loop}_{port}"
            sources.append(f"vinj_{loop}_{port} {node} {tokens[position]} dc 0 ac 0")
            injected.append(node)
            returned.append(tokens[position])
            tokens[position] = node
        lines[matches[0]] = " ".join(tokens)
        nodes[loop] = (injected, returned)
    body = "\n".join(lines)
    header = next((line.split() for line in lines if line.startswith(".subckt wasp_core ")), None)
    if header is None or ".ends wasp_core" not in body:
        raise bench.BenchError("wasp_core subcircuit not found")
    body = body.replace(".subckt wasp_core ", ".subckt wasp_core_open ")
    body = body.replace(".ends wasp_core", "\n".join(sources) + "\n.ends wasp_core_open")
    # the testbench wires the core's ports to nets of the same names
    ports = set(header[2:])
    probes = {loop: tuple([node if node in ports else f"xdut.{node}" for node in group]
                          for group in pairs) for loop, pairs in nodes.items()}
    return body, probes


def control(files, nodes):
    lines = ["alter vsp ac = 0", "alter vsn ac = 0"]
    for path, (loop, vc, vid) in files.items():
        _, ports, sign = LOOPS[loop]
        (inj_p, inj_n), (ret_p, ret_n) = nodes[loop]
        src_p, src_n = (f"v.xdut.vinj_{loop}_{port}" for port in ports)
        op = "-" if sign < 0 else "+"
        lines += [
            f"alter vvc dc = {vc:.6f}",
            f"alter vsp dc = {bench.VCM + vid / 2:.6f}",
            f"alter vsn dc = {bench.VCM - vid / 2:.6f}",
            f"alter {src_p} ac = 0.5",
            f"alter {src_n} ac = {0.5 * sign}",
            f"ac dec {bench.POINTS_PER_DECADE} {F_START:g} {F_STOP:g}",
            f"let t = -(v({ret_p}) {op} v({ret_n})) / (v({inj_p}) {op} v({inj_n}))",
            f"wrdata {path} t",
            f"alter {src_p} ac = 0",
            f"alter {src_n} ac = 0",
        ]
    return "\n".join(lines)


def crossover_margin(freq, loop_gain):
    """Phase margin where |T| last falls through 1, wrapped into (-180, 180] degrees.

    With the filter around it, an amplifier's return ratio also carries the outer
    two-integrator loop, which sets its phase near -180 degrees far below crossover.
    The margin is read on the slope after the largest |T|.
    """
    start = int(np.argmax(np.abs(loop_gain)))
    pm = measure.phase_margin(freq[start:], loop_gain[start:])["pm_deg"]
    return (pm + 180) % 360 - 180


def main():
    corner = bench.Corner()
    found = bench.find_vc(corner, SETTINGS, clamp=True)
    core, nodes = opened_core()
    circuit = core + "\n" + bench.testbench(corner, found[SETTINGS[0]][0]).replace(
        " wasp_core\n", " wasp_core_open\n")
    vcs = {name: FIXED_VC[name] if target is None else found[target][0]
           for name, target, _ in POINTS}
    vcs[TOP_POINT] = corner.vdd
    inputs = {name: vid for name, _, vid in POINTS}
    inputs[TOP_POINT] = 0.0
    files = {f"loop_{loop}_{name}.txt": (loop, vcs[name], inputs[name])
             for name in vcs for loop in LOOPS}
    bench.run(corner, "stab", bench.deck(corner, "* stab", circuit, control(files, nodes)))

    margins = {loop: {} for loop in LOOPS}
    for path, (loop, _, _) in files.items():
        data = measure.read_table(corner.dir / path, 3)
        point = path[len(f"loop_{loop}_"):-len(".txt")]
        margins[loop][point] = crossover_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])
    for name, loops in COMMON_MODE.items():
        margins[name] = {point: min(margins[loop][point] for loop in loops) for point in vcs}
    figures = {}
    for loop, by_point in margins.items():
        rows = {point: pm for point, pm in by_point.items() if point != TOP_POINT}
        figures[f"pm_{loop}_deg"] = measure.worst(rows, "min")[1]
        figures.update({f"pm_{loop}_{point}_deg": pm for point, pm in by_point.items()})
    figures.update({f"f0_{target / 1e6:g}mhz_setting_mhz": found[target][1]["f0_hz"] / 1e6
                    for target in SETTINGS})
    bench.report(figures)


if __name__ == "__main__":
    main()
