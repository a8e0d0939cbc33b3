#!/usr/bin/env python3
"""What sets the untrimmed output offset: the share of each transistor group, a record run.

Schematic core at tt with VC set for 5 MHz and zero input. Every transistor's threshold is
moved by 1 mV in turn, and its sensitivity times its own threshold sigma from the kit's
mismatch terms gives its share of the offset variance.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wasp import bench  # noqa: E402

CELLS = bench.RECORD_CELLS
FOLDER = ROOT / "build" / "records" / "offset_share"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

STEP = 1e-3
# offset_sigma of the offset bench, tt, schematic, 30 fixed-seed samples
BENCH_SIGMA_MV = 11.0
BENCH_SAMPLES = 30
# chi-square quantiles at 2.5 % and 97.5 % for 29 degrees of freedom
CHI2_LOW, CHI2_HIGH = 16.047, 45.722
MC_COPIES = 100
MC_SEED = 11
# gate of the fold's p cascodes above pcas, in a copy of the amplifier
FOLD_SHIFTS = (0.0, 0.04, 0.08, 0.12)

DDOFA_GROUPS = {
    "quad": "xqap xqbp xqan xqbn xtaila xtailb",
    "folding cascode": "xfsink1 xfsink2 xfncas1 xfncas2 xfpcas1 xfpcas2 xfmir1 xfmir2",
    "output transconductor": "xotail xop xon xdcasp xdcasn xdp xdn",
    "x pair": "xtopxp xpcasxp xncasxp xsinkxp xtopxn xpcasxn xncasxn xsinkxn",
    "y pair": "xtopyp xpcasyp xncasyp xsinkyp xtopyn xpcasyn xncasyn xsinkyn",
    "z pair": "xtopzp xpcaszp xncaszp xsinkzp xtopzn xpcaszn xncaszn xsinkzn",
    "cmfb": "xctaila xctailb xcsp xcvp xcsn xcvn xcdiode xcmir xcdummy xpdcas xpdiode",
    "x hold": "xmta xmtb xmxp xmfp xmxn xmfn xmex xmem xst xsxp xsxn xsyp xsyn",
}
CELL_GROUPS = {"bias": "bias block", "triode_pair": "triodes", "switches": "switches", "radio": "bench mirror"}
GROUP_ORDER = list(DDOFA_GROUPS) + list(CELL_GROUPS.values())

# the loops each node of the amplifier lies in
NODE_LOOPS = {
    "ap": "input a: at amplifier 1 a pole with the mixer's 1 kohm, at amplifier 2 beside C1",
    "an": "input a: at amplifier 1 a pole with the mixer's 1 kohm, at amplifier 2 beside C1",
    "bp": "x: differential loop (pm_ddofa1, pm_ddofa2, pm_block) and x hold (xcm1, xcm2)",
    "bn": "x: differential loop (pm_ddofa1, pm_ddofa2, pm_block) and x hold (xcm1, xcm2)",
    "f1": "folding pole near 500 MHz: differential loop (pm_ddofa1, pm_ddofa2, pm_block)",
    "f2": "folding pole near 500 MHz: differential loop (pm_ddofa1, pm_ddofa2, pm_block)",
    "fd": "mirror pole near 500 MHz: differential loop (pm_ddofa1, pm_ddofa2, pm_block)",
    "fe1": "mirror cascode source: differential loop, above the mirror pole",
    "fe2": "output cascode source: differential loop, above the folding pole",
    "g": "compensation node beside 4 pF: sets the differential crossover",
    "sa": "quad tail: common mode of the quad only",
    "sb": "quad tail: common mode of the quad only",
    "dp": "output sinks' diode pole near 500 MHz: differential loop (pm_ddofa1, pm_ddofa2, pm_block)",
    "dn": "output sinks' diode pole near 500 MHz: differential loop (pm_ddofa1, pm_ddofa2, pm_block)",
    "pcm": "tops' gate: common-mode loop (pm_cmfb1, pm_cmfb2)",
    "xp": "x output: differential loop and x hold, beside the 1 pF bypass",
    "xn": "x output: differential loop and x hold, beside the 1 pF bypass",
    "zp": "z output: node a (24.5 pF) at amplifier 1, the output (68 pF) at amplifier 2",
    "zn": "z output: node a (24.5 pF) at amplifier 1, the output (68 pF) at amplifier 2",
    "pcas": "bias line, no loop: start-up time of the cascode gates (bias-wake)",
    "ncas": "bias line, no loop: start-up time of the cascode gates (bias-wake)",
}
# a group's device is scaled only when it carries at least this part of the group's variance
SCALED_SHARE = 0.01
SUPPLIES = ("vdd", "vss")


def kit_coefficients():
    text = (KIT / "models_global.spice").read_text()
    found = dict(re.findall(r"sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([0-9.eE+-]+)", text))
    return {model: float(value) for model, value in found.items()}


def sigma_vt(model, w, l, mult, coefficients):
    """The kit's threshold sigma of one device, volts."""
    sigma = coefficients[model] / math.sqrt(w * l * mult)
    # nfet_01v8 puts its mismatch term inside swx_vth, which the kit scales by its geometry factors
    if model == "sky130_fd_pr__nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def subckt_devices(path):
    """Transistors of a netlist file: name, model, nodes (d g s b) and parameters."""
    devices = []
    for line in (ROOT / path).read_text().splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        models = [t for t in tokens if t.startswith("sky130_fd_pr__") and "fet" in t]
        if not models:
            continue
        params = dict(t.split("=", 1) for t in tokens if "=" in t)
        devices.append({"name": tokens[0].lower(), "model": models[0], "nodes": tokens[1:5],
                        "w": float(params["w"]), "l": float(params["l"]),
                        "mult": float(params.get("mult", 1))})
    return devices


def core_instances():
    """Instances of the core's own cells: name and cell."""
    cells = ("ddofa", "bias", "triode_pair", "switches")
    instances = []
    for line in (ROOT / "circuits/wasp_core.sp").read_text().splitlines():
        tokens = [t for t in line.split() if "=" not in t]
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] in cells:
            instances.append((tokens[0].lower(), tokens[-1]))
    return instances


def all_devices(coefficients):
    by_cell = {cell: subckt_devices(f"circuits/{cell}.sp") for cell in ("ddofa", "bias", "triode_pair", "switches")}
    ddofa_group = {name: group for group, names in DDOFA_GROUPS.items() for name in names.split()}
    missing = [d["name"] for d in by_cell["ddofa"] if d["name"] not in ddofa_group]
    if missing:
        raise bench.BenchError("ddofa devices outside every group: " + ", ".join(missing))
    placed = [(f"xdut.{inst}", cell) for inst, cell in core_instances()]
    placed.append(("xradio", "radio"))
    by_cell["radio"] = subckt_devices("benches/radio.sp")
    devices = []
    for prefix, cell in placed:
        for device in by_cell[cell]:
            entry = dict(device)
            entry["path"] = f"{prefix}.{device['name']}"
            entry["spice"] = f"m.{entry['path']}.m{device['model']}"
            entry["cell"] = cell
            entry["amp"] = prefix.split(".")[-1] if cell == "ddofa" else ""
            entry["group"] = ddofa_group[device["name"]] if cell == "ddofa" else CELL_GROUPS[cell]
            entry["sigma"] = sigma_vt(device["model"], device["w"], device["l"], device["mult"], coefficients)
            devices.append(entry)
    return devices


def values(log):
    """Every 'name = value' line of an ngspice log, in order."""
    found = []
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found.append((match.group(1).lower(), float(match.group(2))))
    return found


def offsets(log):
    return [value for name, value in values(log) if name == "v(voutp)-v(voutn)"]


OP_PARAMS = ("id", "gm", "gds", "vds", "vdsat", "cgg", "capbd", "capbs")
OP_NODES = ("vinp", "vinn", "xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n", "xdut.nap", "xdut.nan", "xdut.vcm") + tuple(
    f"xdut.{amp}.{node}" for amp in ("xamp1", "xamp2") for node in ("g", "fd", "f1", "f2", "fe1", "fe2"))


def sensitivities(corner, vc, devices):
    lines = ["option gminsteps=0", "set numdgt=10", "op", "print v(voutp)-v(voutn)"]
    for device in devices:
        lines.append("print " + " ".join(f"@{device['spice']}[{p}]" for p in OP_PARAMS))
    lines.append("print " + " ".join(f"v({node})" for node in OP_NODES))
    lines.append("destroy all")
    for device in devices:
        name = f"@{device['spice']}[delvto]"
        lines += [f"alter {name} = {name} + {STEP:g}", "op", "print v(voutp)-v(voutn)",
                  f"alter {name} = {name} - {STEP:g}", "destroy all"]
    log = bench.run(corner, "shift", bench.deck(corner, "* threshold shift of every device",
                                                bench.testbench(corner, vc), "\n".join(lines)))
    found = offsets(log)
    if len(found) != len(devices) + 1:
        raise bench.BenchError(f"{len(found)} offsets read for {len(devices)} devices")
    nominal = found[0]
    op = dict(values(log))
    for device, shifted in zip(devices, found[1:]):
        device["sens"] = (shifted - nominal) / STEP
        device["op"] = {p: op[f"@{device['spice']}[{p}]"] for p in OP_PARAMS}
    return nominal, op


def linearity(corner, vc, checked):
    """Offset change against the linear figure for -1 mV and +-3 sigma."""
    lines = ["option gminsteps=0", "set numdgt=10", "op", "print v(voutp)-v(voutn)", "destroy all"]
    shifts = []
    for device in checked:
        for shift in (-STEP, 3 * device["sigma"], -3 * device["sigma"]):
            name = f"@{device['spice']}[delvto]"
            lines += [f"alter {name} = {name} + {shift:.6g}", "op", "print v(voutp)-v(voutn)",
                      f"alter {name} = {name} - {shift:.6g}", "destroy all"]
            shifts.append((device, shift))
    log = bench.run(corner, "linearity", bench.deck(corner, "* linearity of the largest shares",
                                                    bench.testbench(corner, vc), "\n".join(lines)))
    found = offsets(log)
    nominal = found[0]
    return [(device, shift, found[1 + i] - nominal) for i, (device, shift) in enumerate(shifts)]


def measured_sigmas(devices):
    """Short Monte Carlo of each geometry alone: the kit's own delvto over fixed-seed copies."""
    folder = FOLDER / "mismatch"
    corner = bench.record_corner(folder, ())
    header = folder / "header.spice"
    header.write_text(header.read_text().replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    geometries = sorted({(d["model"], d["w"], d["l"], d["mult"]) for d in devices})
    # the seed must be an option of the deck: rndseed set in .spiceinit leaves agauss unseeded
    circuit = [f".option seed={MC_SEED}", "vd d 0 0.1"]
    prints = []
    for index, (model, w, l, mult) in enumerate(geometries):
        names = []
        for copy in range(MC_COPIES):
            circuit.append(f"xg{index}c{copy} d 0 0 0 {model} w={w:g} l={l:g} mult={mult:g}")
            names.append(f"@m.xg{index}c{copy}.m{model}[delvto]")
        prints += ["print " + " ".join(names[i:i + 20]) for i in range(0, len(names), 20)]
    control = "\n".join(["option gminsteps=0", "set numdgt=10", "op"] + prints)
    log = bench.run(corner, "mismatch", bench.deck(corner, "* threshold mismatch of each geometry alone",
                                                   "\n".join(circuit), control, includes=()))
    samples = {}
    for name, value in values(log):
        match = re.match(r"@m\.xg(\d+)c\d+\.", name)
        if match:
            samples.setdefault(int(match.group(1)), []).append(value)
    by_model = {}
    for index, (model, w, l, mult) in enumerate(geometries):
        drawn = np.array(samples[index])
        if drawn.size != MC_COPIES:
            raise bench.BenchError(f"{drawn.size} samples read for {model} w={w:g} l={l:g}")
        formula = sigma_vt(model, w, l, mult, kit_coefficients())
        by_model.setdefault(model, []).append((drawn - drawn.mean()) / formula)
    return {model: (float(np.std(np.concatenate(parts), ddof=1)), sum(p.size for p in parts), len(parts))
            for model, parts in by_model.items()}


def short(model):
    return model.replace("sky130_fd_pr__", "")


def share_table(devices):
    total = sum((d["sens"] * d["sigma"]) ** 2 for d in devices)
    print("| Group | Devices | Share, amplifier 1 | Share, amplifier 2 | Share, other | Share | Sigma (mV) |")
    print("|---|---|---|---|---|---|---|")
    shares = {}
    for group in GROUP_ORDER:
        members = [d for d in devices if d["group"] == group]
        parts = {amp: sum((d["sens"] * d["sigma"]) ** 2 for d in members if d["amp"] == amp)
                 for amp in ("xamp1", "xamp2", "")}
        variance = sum(parts.values())
        shares[group] = variance
        print(f"| {group} | {len(members)} | {100 * parts['xamp1'] / total:.1f} % | "
              f"{100 * parts['xamp2'] / total:.1f} % | {100 * parts[''] / total:.1f} % | "
              f"{100 * variance / total:.1f} % | {1e3 * math.sqrt(variance):.3f} |")
    return total, shares


def largest(devices, count):
    ranked = sorted(devices, key=lambda d: -abs(d["sens"] * d["sigma"]))[:count]
    print("| Device | Model | W x L (um) | Sigma Vt (mV) | Sensitivity (mV/mV) | Sigma at output (mV) |")
    print("|---|---|---|---|---|---|")
    for d in ranked:
        print(f"| {d['path']} | {short(d['model'])} | {d['w']:g} x {d['l']:g} | {1e3 * d['sigma']:.3f} | "
              f"{d['sens']:+.4f} | {1e3 * abs(d['sens'] * d['sigma']):.3f} |")
    return ranked


def area_cost(devices, group, total, shares):
    """Both amplifiers are one cell, so a device is scaled in both; amplifier 1's nodes are shown."""
    variance = {d["path"]: (d["sens"] * d["sigma"]) ** 2 for d in devices}
    members = [d for d in devices if d["group"] == group]
    scaled_names = {d["name"] for d in members if variance[d["path"]] >= SCALED_SHARE * shares[group]}
    scaled = [d for d in members if d["name"] in scaled_names]
    amp_members = [d for d in scaled if d["amp"] == "xamp1"] or scaled
    scaled_var = sum(variance[d["path"]] for d in scaled)
    area = sum(d["w"] * d["l"] * d["mult"] for d in amp_members)
    print(f"dominant group: {group}, sigma {1e3 * math.sqrt(shares[group]):.3f} mV of "
          f"{1e3 * math.sqrt(total):.3f} mV; scaled: {' '.join(sorted(scaled_names))}, "
          f"{100 * scaled_var / shares[group]:.1f} % of the group's variance")
    print("| W and L scaled by | Gate area an amplifier (um2) | Group sigma (mV) | Total sigma (mV) |")
    print("|---|---|---|---|")
    for scale in (1.0, math.sqrt(2), 2.0):
        group_var = shares[group] - scaled_var + scaled_var / scale ** 2
        print(f"| {scale:.3f} | {area * scale ** 2:.1f} | {1e3 * math.sqrt(group_var):.3f} | "
              f"{1e3 * math.sqrt(total - shares[group] + group_var):.3f} |")

    # gate capacitance grows with W L and junctions with W, from the operating point at the present size
    added = {}
    for d in amp_members:
        drain, gate, source, _ = [n.lower() for n in d["nodes"]]
        for node, kind, farad in ((gate, "gate", d["op"]["cgg"]), (drain, "junction", d["op"]["capbd"]),
                                  (source, "junction", d["op"]["capbs"])):
            if node in SUPPLIES:
                continue
            entry = added.setdefault(node, {"gate": 0.0, "junction": 0.0})
            entry[kind] += abs(farad)
    print("| Node | Gate now (fF) | Junction now (fF) | Added at area x2 (fF) | Added at area x4 (fF) | Loops touched |")
    print("|---|---|---|---|---|---|")
    for node, entry in sorted(added.items()):
        extra = [entry["gate"] * (scale ** 2 - 1) + entry["junction"] * (scale - 1)
                 for scale in (math.sqrt(2), 2.0)]
        print(f"| {node} | {1e15 * entry['gate']:.0f} | {1e15 * entry['junction']:.0f} | "
              f"{1e15 * extra[0]:.0f} | {1e15 * extra[1]:.0f} | {NODE_LOOPS.get(node, 'none placed')} |")


def systematic(op, nominal):
    """The folding stage's two halves at zero input, each amplifier."""
    def v(node):
        return op[f"v({node})"]

    def device(amp, name, param):
        model = "nfet_01v8" if name.startswith(("xfsink", "xfncas")) else "pfet_01v8_lvt"
        return abs(op[f"@m.xdut.{amp}.{name}.msky130_fd_pr__{model}[{param}]"])

    ports = {"xamp1": (("vinp", "vinn"), ("xdut.x1p", "xdut.x1n")),
             "xamp2": (("xdut.nap", "xdut.nan"), ("xdut.x2p", "xdut.x2n"))}
    print(f"output offset {1e3 * nominal:+.4f} mV")
    print("| Figure | Amplifier 1 | Amplifier 2 |")
    print("|---|---|---|")
    rows = {}
    for amp, (a, b) in ports.items():
        node = lambda n: v(f"xdut.{amp}.{n}")
        quad_f1 = device(amp, "xqap", "id") + device(amp, "xqbn", "id")
        quad_f2 = device(amp, "xqbp", "id") + device(amp, "xqan", "id")
        gm_quad = np.mean([device(amp, q, "gm") for q in ("xqap", "xqbp", "xqan", "xqbn")])
        sink = device(amp, "xfsink1", "id") - device(amp, "xfsink2", "id")
        mirror = device(amp, "xfmir1", "id") - device(amp, "xfmir2", "id")
        rows.setdefault("input offset, (a+ - a-) - (b+ - b-) (mV)", []).append(
            1e3 * ((v(a[0]) - v(a[1])) - (v(b[0]) - v(b[1]))))
        rows.setdefault("vcm, held on g by the output transconductor (V)", []).append(v("xdut.vcm"))
        rows.setdefault("g, output side of the fold (V)", []).append(node("g"))
        rows.setdefault("fd, diode side of the fold (V)", []).append(node("fd"))
        rows.setdefault("V_SD of the p cascodes, diode and output side (V)", []).append(
            f"{device(amp, 'xfpcas1', 'vds'):.3f}, {device(amp, 'xfpcas2', 'vds'):.3f}")
        rows.setdefault("vdsat of the p cascodes (V)", []).append(
            f"{device(amp, 'xfpcas1', 'vdsat'):.3f}, {device(amp, 'xfpcas2', 'vdsat'):.3f}")
        rows.setdefault("V_SD of the mirror, diode and output side (V)", []).append(
            f"{device(amp, 'xfmir1', 'vds'):.4f}, {device(amp, 'xfmir2', 'vds'):.4f}")
        rows.setdefault("mirror gds (uS)", []).append(1e6 * device(amp, "xfmir2", "gds"))
        rows.setdefault("f1 - f2 (mV)", []).append(1e3 * (node("f1") - node("f2")))
        rows.setdefault("sink current, f1 side less f2 side (nA)", []).append(1e9 * sink)
        rows.setdefault("mirror current, diode less output side (nA)", []).append(1e9 * mirror)
        rows.setdefault("quad current, into f1 less into f2 (nA)", []).append(1e9 * (quad_f1 - quad_f2))
        rows.setdefault("sink less mirror imbalance (nA)", []).append(1e9 * (sink - mirror))
        rows.setdefault("quad gm, one device (uS)", []).append(1e6 * gm_quad)
        rows.setdefault("mirror imbalance / quad gm (mV)", []).append(1e3 * mirror / gm_quad)
        rows.setdefault("sink imbalance / quad gm (mV)", []).append(1e3 * sink / gm_quad)
    for label, (first, second) in rows.items():
        text = [value if isinstance(value, str) else f"{value:.4g}" for value in (first, second)]
        print(f"| {label} | {text[0]} | {text[1]} |")


def fold_copy(name, rewires, source, vc, shifts):
    """A copy of the amplifier with some fold devices rewired and a source added, run at each shift."""
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "circuits/ddofa.sp").read_text()
    for device, old, new in rewires:
        text, count = re.subn(rf"^({device}\b.*?) {old} ", rf"\1 {new} ", text, count=1, flags=re.M)
        if count != 1:
            raise bench.BenchError(f"{device} not found in the amplifier")
    (folder / "ddofa.sp").write_text(text.replace(".ends ddofa", f"{source}\n.ends ddofa"))
    corner = bench.record_corner(folder, (str(folder / "ddofa.sp"),) + CELLS[1:])

    amp = "xdut.xamp1"
    mirror = [f"@m.{amp}.{m}.msky130_fd_pr__pfet_01v8_lvt" for m in ("xfmir1", "xfmir2")]
    probes = (["v(voutp)-v(voutn)", "v(xdut.x1p)-v(xdut.x1n)", f"v({amp}.f1)-v({amp}.f2)"]
              + [f"{m}[vds]" for m in mirror] + [f"{m}[id]" for m in mirror])
    lines = ["option gminsteps=0", "set numdgt=10"]
    for shift in shifts:
        lines += [f"alter @v.xdut.{a}.{source.split()[0]}[dc] = {shift:g}" for a in ("xamp1", "xamp2")]
        lines += ["op", "print " + " ".join(probes), "destroy all"]
    log = bench.run(corner, name, bench.deck(corner, f"* {name}", bench.testbench(corner, vc),
                                             "\n".join(lines)))
    wanted = {p.lower() for p in probes}
    found = [value for key, value in values(log) if key in wanted]
    if len(found) != len(probes) * len(shifts):
        raise bench.BenchError(f"{len(found)} figures read from the {name} run")
    print("| Shift (mV) | Output offset (mV) | x1p - x1n (mV) | f1 - f2 (mV) | "
          "Mirror V_SD, diode and output side (V) | Mirror current, diode less output side (nA) |")
    print("|---|---|---|---|---|---|")
    for index, shift in enumerate(shifts):
        vos, x1, fold, vsd1, vsd2, id1, id2 = found[index * len(probes):(index + 1) * len(probes)]
        print(f"| {1e3 * shift:+.0f} | {1e3 * vos:+.4f} | {1e3 * x1:+.4f} | {1e3 * fold:+.3f} | "
              f"{abs(vsd1):.4f}, {abs(vsd2):.4f} | {1e9 * (abs(id1) - abs(id2)):+.1f} |")


def fold_experiments(vc, op):
    print("\nthe fold's p cascodes on pcas plus a shift, so the diode side gains saturation margin "
          "(copy of the amplifier, both amplifiers)")
    fold_copy("fold_pcas", [("xfpcas1", "pcas", "pcasf"), ("xfpcas2", "pcas", "pcasf")],
              "vfold pcasf pcas dc 0", vc, FOLD_SHIFTS)

    # an ideal level shift between g and the output side's cascode drains leaves the current into g
    # unchanged, and at fd - g both halves of the fold see the same drain voltages
    level = op["v(xdut.xamp1.fd)"] - op["v(xdut.xamp1.g)"]
    print("\nthe output side's cascode drains lifted from g by an ideal source, up to fd - g "
          f"({1e3 * level:.1f} mV) (copy of the amplifier, both amplifiers)")
    fold_copy("fold_level", [("xfncas2", "g", "gx"), ("xfpcas2", "g", "gx")],
              "vlevel gx g dc 0", vc, tuple(level * k for k in (0.0, 0.25, 0.5, 0.75, 1.0)))


def main():
    coefficients = kit_coefficients()
    corner = bench.record_corner(FOLDER / "tt", CELLS)
    vc = bench.find_vc(corner, [5e6])[5e6][0]
    devices = all_devices(coefficients)
    print(f"tt, schematic, vc {vc:.4f} V for 5 MHz, zero input, {len(devices)} transistors")

    print("\nthreshold sigma: kit formula against a short Monte Carlo of each geometry alone "
          f"({MC_COPIES} copies, seed {MC_SEED})")
    print("| Model | A_vt (mV um) | Geometries | Samples | Measured / formula |")
    print("|---|---|---|---|---|")
    for model, (ratio, count, geometries) in sorted(measured_sigmas(devices).items()):
        print(f"| {short(model)} | {1e3 * coefficients[model]:.3f} | {geometries} | {count} | {ratio:.3f} |")

    nominal, op = sensitivities(corner, vc, devices)
    print(f"\nshare of the offset variance, {STEP * 1e3:g} mV threshold shift a device")
    total, shares = share_table(devices)
    estimate = 1e3 * math.sqrt(total)
    low = BENCH_SIGMA_MV * math.sqrt((BENCH_SAMPLES - 1) / CHI2_HIGH)
    high = BENCH_SIGMA_MV * math.sqrt((BENCH_SAMPLES - 1) / CHI2_LOW)
    within = "inside" if low <= estimate <= high else "outside"
    print(f"sum: sigma {estimate:.3f} mV against the offset bench's {BENCH_SIGMA_MV:g} mV "
          f"({BENCH_SAMPLES} samples, 95 % interval of the true sigma {low:.1f} to {high:.1f} mV), "
          f"ratio {estimate / BENCH_SIGMA_MV:.2f}, {within} that interval")

    print("\nlargest single devices")
    ranked = largest(devices, 12)

    print("\nlinearity of the two largest")
    print("| Device | Shift (mV) | Offset change (mV) | Linear figure (mV) | Ratio |")
    print("|---|---|---|---|---|")
    for device, shift, change in linearity(corner, vc, ranked[:2]):
        linear = device["sens"] * shift
        print(f"| {device['path']} | {1e3 * shift:+.3f} | {1e3 * change:+.4f} | {1e3 * linear:+.4f} | "
              f"{change / linear:.3f} |")

    print("\narea of the dominant group")
    area_cost(devices, max(shares, key=shares.get), total, shares)

    print("\nsystematic offset")
    systematic(op, nominal)
    fold_experiments(vc, op)


if __name__ == "__main__":
    main()
