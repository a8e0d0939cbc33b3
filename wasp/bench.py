"""Shared testbench code: the corner, the filter testbench, ngspice runs, loop breaks and the VC search."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from wasp import measure

ROOT = Path(__file__).resolve().parents[1]

VCM = 0.6
F_START = 10e3
F_STOP = 200e6
POINTS_PER_DECADE = 20
SEARCH_STEPS = 10
SEARCH_TOLERANCE = 0.002
# a fitted f0 that jumps across the target within this much vc is taken at the nearer
# setting, as long as it lies this close to the target
JUMP_VC = 1e-3
JUMP_TOLERANCE = 0.02
# coarse grid of the vc search; f0 is smooth in vc, so the secant steps close in from 0.1 V
GRID_STEP = 0.1
# the grid ends here: the tuning limit holds the triodes' gates at 1.41 to 1.53 V over the
# corners, so f0 is flat above it, and each setting above the limit falls back on source
# stepping (about 6 s)
GRID_TOP = 1.6

ERROR_PATTERNS = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown (?:subckt|model|device)", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner that signoff runs a command bench at, read from its environment."""

    def __init__(self, env=None, schematics=False):
        env = os.environ if env is None else env
        needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [key for key in needed if not env.get(key)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(env["SIGNOFF_HEADER"])
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.dir = Path(env["SIGNOFF_DIR"])
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.name = env.get("SIGNOFF_CORNER", "")
        self.includes = CORE_INCLUDES
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.dir.mkdir(parents=True, exist_ok=True)

        # a drawn leaf's own configuration lists that leaf alone, and the rest come in as schematics
        if schematics:
            drawn = self.netlist
            self.netlist = self.dir / "leaves.spice"
            text = drawn.read_text()
            self.netlist.write_text("\n".join([text, *(path.read_text() for path in leaf_schematics(text))]))


def command_corner():
    """The corner of a command bench that a drawn leaf's own configuration also runs: with
    --schematics, the leaves that the configuration does not list come in as schematics."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematics", action="store_true",
                        help="bring in every leaf that the configuration does not list as its schematic")
    return Corner(schematics=parser.parse_args().schematics)


# the levels above the leaves, which the benches include themselves
LEVELS = ("wasp_core.sp", "wasp_top.sp")


def subckt_names(text):
    """The names of the subcircuits that a netlist text defines, in lower case."""
    return [line.lower().split()[1] for line in netlist_lines(text) if line.lower().split()[:1] == [".subckt"]]


def leaf_schematics(text, folder=ROOT / "circuits"):
    """The leaf schematics in folder whose cells the netlist text does not define."""
    defined = set(subckt_names(text))
    files = []
    for path in sorted(folder.glob("*.sp")):
        if path.name in LEVELS:
            continue
        cells = subckt_names(path.read_text())
        missing = [cell for cell in cells if cell not in defined]
        if len(missing) == len(cells):
            files.append(path)
        elif missing:
            raise BenchError(f"{path.name} defines {', '.join(sorted(set(cells) - set(missing)))} "
                             f"beside the netlist's own")
    return files


CORE_INCLUDES = ("circuits/wasp_core.sp", "benches/radio.sp")


def deck(corner, title, circuit, control, includes=None, netlist=None):
    lines = [title, f".include {corner.header}", f".include {netlist or corner.netlist}"]
    lines += [f".include {ROOT / name}" for name in (includes or corner.includes)]
    lines += [circuit.strip(), ".control", "set num_threads=1", "set wr_singlescale",
              control.strip(), ".endc", ".end", ""]
    return "\n".join(lines)


def run(corner, name, text):
    """Writes the deck into the run folder, runs ngspice there and returns its log."""
    path = corner.dir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (corner.dir / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if any(p.search(line) for p in ERROR_PATTERNS)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed on {path}: {detail}")
    return log


# terminals of the kit's mos devices, which no netlist text here defines
MOS_TERMINALS = ("d", "g", "s", "b")
TOP = None


class Break(NamedTuple):
    """An opened terminal: the net that drove it, its new node, and the zero-volt source
    between them and the current source into the net, both at ac 0 until a run sets them."""
    drive: str
    load: str
    vsource: str
    isource: str


def netlist_lines(text):
    """The lines of a netlist text, each continuation joined onto the line it continues."""
    lines = []
    last = None
    for line in text.splitlines():
        if line.startswith("+") and last is not None:
            lines[last] += " " + line[1:].strip()
            continue
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(lines)
        lines.append(line)
    return lines


def _owners(lines):
    """The subcircuit that holds each line (TOP outside every one), and where each ends."""
    owners, ends, stack = [], {}, []
    for index, line in enumerate(lines):
        tokens = line.lower().split()
        key = tokens[0] if tokens else ""
        if key == ".subckt":
            if len(tokens) < 2:
                raise BenchError(f"line {index + 1}: .subckt without a name")
            owners.append(TOP)
            stack.append(tokens[1])
        elif key == ".ends":
            if not stack:
                raise BenchError(f"line {index + 1}: .ends outside a subcircuit")
            owners.append(TOP)
            ends.setdefault(stack.pop(), []).append(index)
        else:
            owners.append(stack[-1] if stack else TOP)
    if stack:
        raise BenchError(f"subcircuit {stack[-1]} has no .ends")
    return owners, ends


def subckt_ports(text, cell):
    """The port names of cell in a netlist text, or None where the text does not define it."""
    found = [line.lower().split() for line in netlist_lines(text)
             if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(found) > 1:
        raise BenchError(f"subcircuit {cell} is defined {len(found)} times")
    if not found:
        return None
    return [token for token in found[0][2:] if "=" not in token and token != "params:"]


def subckt_devices(text, cell):
    """The instance names inside the one definition of cell in a netlist text, in lower case."""
    lines = netlist_lines(text)
    owners, ends = _owners(lines)
    key = cell.lower()
    if len(ends.get(key, [])) != 1:
        raise BenchError(f"subcircuit {cell} is defined {len(ends.get(key, []))} times")
    return {lines[index].split()[0].lower() for index, owner in enumerate(owners)
            if owner == key and lines[index].split() and not lines[index].lstrip().startswith(("*", "."))}


def _instance(tokens, text):
    """The nodes of an instance line and the names of the terminals they sit on."""
    letter = tokens[0][0].lower()
    if letter == "m":
        return tokens[1:5], list(MOS_TERMINALS)
    if letter != "x":
        raise BenchError(f"{tokens[0]}: only subcircuit and mos instances can be opened")
    names = [token for token in tokens[1:] if "=" not in token]
    if len(names) < 2:
        raise BenchError(f"{tokens[0]}: instance line without nodes")
    cell, nodes = names[-1], names[:-1]
    ports = subckt_ports(text, cell)
    if ports is None and "fet" in cell.lower() and len(nodes) == len(MOS_TERMINALS):
        ports = list(MOS_TERMINALS)
    if ports is None:
        raise BenchError(f"{tokens[0]}: no definition of {cell} and no known terminals")
    if len(ports) != len(nodes):
        raise BenchError(f"{tokens[0]}: {len(nodes)} nodes against {len(ports)} ports of {cell}")
    return nodes, ports


def _subckt_block(lines, subckt):
    """The lines of one subcircuit (TOP for the top level), where its sources go, and its name
    for messages."""
    owners, ends = _owners(lines)
    where = "the top level" if subckt is TOP else f"subcircuit {subckt}"
    key = TOP if subckt is TOP else subckt.lower()
    if key is not TOP and len(ends.get(key, [])) != 1:
        raise BenchError(f"subcircuit {subckt} is defined {len(ends.get(key, []))} times")
    block = [index for index, owner in enumerate(owners) if owner == key]
    if key is TOP:
        block = [index for index in block if not lines[index].lower().startswith((".subckt", ".ends"))]
        end = [index for index in block if lines[index].lower().split()[:1] == [".end"]]
        at = end[0] if end else len(lines)
    else:
        at = ends[key][0]
    return block, at, where


def _open(lines, block, at, where, openings, tag):
    """Moves each (line, position) of openings onto one new node and adds the break's sources."""
    brk = Break("", f"brk_{tag}", f"vbrk_{tag}", f"ibrk_{tag}")
    taken = {token.lower() for index in block for token in lines[index].split()}
    clash = [name for name in brk[1:] if name.lower() in taken]
    if clash:
        raise BenchError(f"{clash[0]} is already used in {where}")
    for index, position in openings:
        tokens = lines[index].split()
        brk = brk._replace(drive=tokens[position])
        tokens[position] = brk.load
        lines[index] = " ".join(tokens)
    sources = [f"{brk.vsource} {brk.drive} {brk.load} dc 0 ac 0", f"{brk.isource} 0 {brk.drive} dc 0 ac 0"]
    lines[at:at] = sources
    return "\n".join(lines) + "\n", brk


def open_terminal(text, subckt, instance, terminal, tag, library=""):
    """Opens one terminal of an instance inside a subcircuit (TOP for the top level) of a
    netlist text for double injection: the terminal moves onto a new node, a zero-volt
    source runs from the net to it and a current source feeds the net, both inside the
    same subcircuit. library holds definitions of the instanced cells that the text lacks.
    Returns the new text and the Break, in the subcircuit's own names."""
    lines = netlist_lines(text)
    block, at, where = _subckt_block(lines, subckt)
    matches = [index for index in block if lines[index].split()[:1]
               and lines[index].split()[0].lower() == instance.lower()]
    if len(matches) != 1:
        raise BenchError(f"{instance} is found {len(matches)} times in {where}")
    nodes, ports = _instance(lines[matches[0]].split(), text + "\n" + library)
    if terminal.lower() not in ports:
        raise BenchError(f"{instance} has no terminal {terminal} (it has {' '.join(ports)})")
    return _open(lines, block, at, where, [(matches[0], 1 + ports.index(terminal.lower()))], tag)


def open_net(text, subckt, net, terminal, tag, library=""):
    """Opens as open_terminal does, at once, the named terminal of every instance inside a
    subcircuit whose terminal sits on net: one device in a schematic, each of its fingers in
    an extraction. Instances without that terminal, or whose terminals are unknown (the kit's
    resistors and capacitors), are left alone."""
    lines = netlist_lines(text)
    block, at, where = _subckt_block(lines, subckt)
    definitions = text + "\n" + library
    openings = []
    for index in block:
        tokens = lines[index].split()
        if not tokens or tokens[0][0].lower() not in "mx":
            continue
        try:
            nodes, ports = _instance(tokens, definitions)
        except BenchError:
            continue
        if terminal.lower() in ports and nodes[ports.index(terminal.lower())].lower() == net.lower():
            openings.append((index, 1 + ports.index(terminal.lower())))
    if not openings:
        raise BenchError(f"no terminal {terminal} on {net} in {where}")
    return _open(lines, block, at, where, openings, tag)


def mos_between(text, cell, model, drain, gate, source):
    """The names of the mos instances of one model inside cell with their gate on gate and
    their channel between drain and source, either way round, as an extraction draws some
    fingers reversed."""
    lines = netlist_lines(text)
    block, _, where = _subckt_block(lines, cell)
    channel = {drain.lower(), source.lower()}
    found = []
    for index in block:
        names = [token.lower() for token in lines[index].split() if "=" not in token]
        if len(names) != 6 or names[0][0] != "x" or names[-1] != model.lower():
            continue
        if names[2] == gate.lower() and {names[1], names[3]} == channel and names[1] != names[3]:
            found.append(names[0])
    if not found:
        raise BenchError(f"no {model} from {drain} to {source} with its gate on {gate} in {where}")
    return found


def instance_chain(text, subckt, library=""):
    """The instances from the top level down to the one copy of subckt, as (instance,
    cell) pairs; empty for the top level itself."""
    if subckt is TOP:
        return []
    lines = netlist_lines(text)
    owners, _ = _owners(lines)
    definitions = text + "\n" + library
    found = []

    def descend(cell, chain):
        if cell is not TOP and cell == subckt.lower():
            found.append(chain)
            return
        if len(chain) > 20:
            raise BenchError("the netlist's hierarchy is deeper than 20 levels")
        for index, owner in enumerate(owners):
            tokens = lines[index].split()
            if owner != cell or not tokens or tokens[0][0].lower() != "x":
                continue
            if cell is TOP and tokens[0].lower().startswith((".subckt", ".ends")):
                continue
            names = [token for token in tokens[1:] if "=" not in token]
            if names and subckt_ports(definitions, names[-1]) is not None:
                descend(names[-1].lower(), chain + [(tokens[0], names[-1])])

    descend(TOP, [])
    if len(found) != 1:
        raise BenchError(f"subcircuit {subckt} is instanced {len(found)} times")
    return found[0]


def probe(text, chain, brk, library=""):
    """A break's node and source names as ngspice gives them at the top level."""
    if not chain:
        return brk
    lines = netlist_lines(text)
    definitions = text + "\n" + library
    owners, _ = _owners(lines)
    # the instance line of each level, in its parent
    calls = []
    for depth, (instance, _) in enumerate(chain):
        parent = TOP if depth == 0 else chain[depth - 1][1].lower()
        line = next((lines[index] for index, owner in enumerate(owners) if owner == parent
                     and lines[index].split()[:1] and lines[index].split()[0].lower() == instance.lower()),
                    None)
        if line is None:
            raise BenchError(f"{instance} not found in {parent or 'the top level'}")
        calls.append(_instance(line.split(), definitions))

    def node(name):
        for depth in range(len(chain) - 1, -1, -1):
            nodes, ports = calls[depth]
            if name.lower() not in ports:
                path = ".".join(instance for instance, _ in chain[:depth + 1])
                return f"{path}.{name}"
            name = nodes[ports.index(name.lower())]
        return name

    path = ".".join(instance for instance, _ in chain)
    return Break(node(brk.drive), node(brk.load), f"v.{path}.{brk.vsource}", f"i.{path}.{brk.isource}")


def _signed(terms, weights):
    text = ""
    for term, weight in zip(terms, weights):
        if weight > 0:
            text += f" + {term}" if text else term
        else:
            text += f" - {term}"
    return text


def injection_control(breaks, weights, analysis, voltage_file=None, current_file=None):
    """Control lines for one loop, each side's break injected with its weight (+0.5 and
    -0.5 for a differential loop, +0.5 and +0.5 for a common-mode one): the voltage run
    writes Tv into voltage_file, and the current run the share of the injected current
    that flows into the opened terminals into current_file."""
    if len(breaks) != len(weights) or not breaks or 0 in weights:
        raise BenchError("each break needs one nonzero weight")
    total = sum(abs(weight) for weight in weights)
    lines = []
    if voltage_file is not None:
        drive = _signed([f"v({brk.drive})" for brk in breaks], weights)
        load = _signed([f"v({brk.load})" for brk in breaks], weights)
        lines += [f"alter {brk.vsource} ac = {weight:g}" for brk, weight in zip(breaks, weights)]
        lines += [analysis, f"let tv = -({drive}) / ({load})", f"wrdata {voltage_file} tv"]
        lines += [f"alter {brk.vsource} ac = 0" for brk in breaks]
    if current_file is None:
        return lines
    current = _signed([f"i({brk.vsource})" for brk in breaks], weights)
    lines += [f"alter {brk.isource} ac = {weight:g}" for brk, weight in zip(breaks, weights)]
    lines += [analysis, f"let ix = ({current}) / {total:g}", f"wrdata {current_file} ix"]
    lines += [f"alter {brk.isource} ac = 0" for brk in breaks]
    return lines


def read_injection(corner, voltage_file, current_file=None):
    """Frequency, Tv and, given the current run's file, T by double injection."""
    voltage = measure.read_table(corner.dir / voltage_file, 3)
    tv = voltage[:, 1] + 1j * voltage[:, 2]
    if current_file is None:
        return voltage[:, 0], tv, None
    current = measure.read_table(corner.dir / current_file, 3)
    if current.shape != voltage.shape or not np.allclose(current[:, 0], voltage[:, 0], rtol=1e-9):
        raise measure.MeasureError(f"{current_file}: frequencies differ from {voltage_file}")
    ti = measure.current_return(current[:, 1] + 1j * current[:, 2])
    return voltage[:, 0], tv, measure.double_injection(tv, ti)


def testbench(corner, vc, vid=0.0, hold="0", tran_p="", tran_n=""):
    """The filter as the receiver uses it, with the core's hold pin driven directly."""
    vdd = corner.vdd
    return f"""
vdd vdd 0 {vdd}
vss vss 0 0
vbr vbr 0 {vdd}
vsp sp 0 dc {VCM + vid / 2} ac 0.5 {tran_p}
vsn sn 0 dc {VCM - vid / 2} ac -0.5 {tran_n}
xradio sp sn vinp vinn voutp voutn ib vbr radio
vvc vc 0 {vc}
ven en 0 {vdd}
vhold hold 0 {hold}
xdut vinp vinn voutp voutn vc en hold ib vdd vss wasp_core
"""


def frequencies(data):
    return data[:, 0]


def differential_response(data):
    return data[:, 1] + 1j * data[:, 2]


def ac_control(files):
    """One ac run a file, with vc altered before each; files maps a data file to its vc."""
    lines = []
    for path, vc in files.items():
        lines += [f"alter vvc dc = {vc:.6f}",
                  f"ac dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}",
                  f"wrdata {path} v(voutp)-v(voutn)"]
    return "\n".join(lines)


def read_response(corner, path):
    data = measure.read_table(corner.dir / path, 3)
    return frequencies(data), differential_response(data)


def phase_crossing(freq, response):
    """f0 estimate: where the phase of a second-order lowpass passes -90 degrees."""
    phase = np.unwrap(np.angle(response))
    below = np.nonzero(phase <= -np.pi / 2)[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("the phase never passes -90 degrees")
    i = below[0]
    fraction = (-np.pi / 2 - phase[i - 1]) / (phase[i] - phase[i - 1])
    return float(np.exp(np.log(freq[i - 1]) + fraction * np.log(freq[i] / freq[i - 1])))


def fit(freq, response):
    """f0, Q and DC gain of the filter, fitted from DC to twice the f0 estimate."""
    estimate = phase_crossing(freq, response)
    keep = freq <= 2 * estimate
    return measure.fit_lowpass(freq[keep], response[keep])


def read_nodes(path):
    """Node voltages of an operating point printed by ngspice's print all, without the
    devices' internal nodes and the branch currents, whose names carry a #."""
    nodes = {}
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise measure.MeasureError(f"{path}: file not found") from None
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 3 or tokens[1] != "=":
            raise measure.MeasureError(f"{path}, line {number}: not a name = value line")
        try:
            value = float(tokens[2])
        except ValueError:
            raise measure.MeasureError(f"{path}, line {number}: '{tokens[2]}' is not a number") from None
        if not np.isfinite(value):
            raise measure.MeasureError(f"{path}, line {number}: '{tokens[2]}' is not a finite number")
        if "#" not in tokens[0]:
            nodes[tokens[0].lower()] = value
    if not nodes:
        raise measure.MeasureError(f"{path}: no node voltages")
    return nodes


def nodeset(nodes):
    return "\n".join(f".nodeset v({name})={value:.10g}" for name, value in sorted(nodes.items()))


def starting_point(corner, name, circuit):
    """.nodeset lines from the circuit's operating point found from scratch.

    Source stepping from zero takes about 4.5 s a point in the filter; from the solution of
    another vc, newton converges in well under 1 s, to within 0.3 mV of the point found from
    scratch at 0.9 and 1.8 V at tt.
    """
    run(corner, f"op_{name}", deck(corner, f"* {name} operating point", circuit,
                                   f"op\nprint all > op_{name}.txt"))
    return nodeset(read_nodes(corner.dir / f"op_{name}.txt"))


def sweep(corner, name, circuit_for, vcs, start=""):
    """Fits the response at each vc: (vc, fit or None where no lowpass fits, data file).
    start is a nodeset for every operating point of the run."""
    files = {f"{name}_{index}.txt": vc for index, vc in enumerate(vcs)}
    run(corner, name, deck(corner, f"* {name}", circuit_for(vcs[0]) + "\n" + start, ac_control(files)))
    results = []
    for path, vc in files.items():
        freq, response = read_response(corner, path)
        try:
            results.append((vc, fit(freq, response), path))
        except measure.MeasureError:
            results.append((vc, None, path))
    return results


def find_vc(corner, targets_hz, circuit_for=None, name="search", clamp=False):
    """For each target f0: the vc that gives it, the fit there and the file of its ac data.

    A coarse sweep brackets each target, then a few secant steps in log f0 close in. With
    clamp, a target beyond the reach of vc takes the end of the swept range instead.
    """
    circuit_for = circuit_for or (lambda vc: testbench(corner, vc))
    grid = list(np.round(np.arange(0.5 * corner.vdd, corner.vdd + 1e-9, GRID_STEP), 4))
    # the starting point stays at the middle of the grid up to vdd
    start = starting_point(corner, name, circuit_for(grid[len(grid) // 2]))
    grid = [vc for vc in grid if vc <= GRID_TOP + 1e-9]
    swept = [entry for entry in sweep(corner, name, circuit_for, grid, start) if entry[1] is not None]
    points = [(vc, result["f0_hz"]) for vc, result, _ in swept]
    if len(points) < 2:
        raise BenchError("no vc gives a lowpass response")
    reach = [f0 for _, f0 in points]
    found = {}
    for target in targets_hz:
        if clamp and not min(reach) <= target <= max(reach):
            end = max if target > max(reach) else min
            found[target] = end(swept, key=lambda entry: entry[1]["f0_hz"])
            continue
        found[target] = refine(corner, target, points, circuit_for, f"{name}_{target / 1e6:g}mhz", start)
    return found


def bracket(target, points):
    """The two neighbouring settings, in order of vc, whose f0 lie on either side of the
    target: the first such pair from the high end of vc.

    Below the triodes' threshold the response is no lowpass within the ac sweep, and a fit
    there can return any f0 (2 GHz with Q 0.0003 at ff_cold), so the pair is taken on the
    working branch at the top of vc.
    """
    points = sorted(points)
    if len(points) < 2:
        raise BenchError(f"f0 = {target / 1e6:g} MHz needs at least two swept settings, got {len(points)}")
    bad = [vc for vc, f0 in points if not (np.isfinite(vc) and np.isfinite(f0) and f0 > 0)]
    if bad:
        raise BenchError(f"the setting at vc = {bad[0]} has no usable f0")
    for low, high in reversed(list(zip(points, points[1:]))):
        if min(low[1], high[1]) <= target <= max(low[1], high[1]):
            return low, high
    span = f"{min(f0 for _, f0 in points) / 1e6:.3f} to {max(f0 for _, f0 in points) / 1e6:.3f} MHz"
    raise BenchError(f"f0 = {target / 1e6:g} MHz lies outside the reach of vc ({span})")


def refine(corner, target, points, circuit_for, name, start=""):
    """The vc for the target f0: (vc, fit, data file).

    Regula falsi in log f0 inside the bracket, with the Anderson-Bjorck weight on the end
    that stays. log f0 is concave in vc, steeply so near the triodes' threshold, and a plain
    false position there moves one end alone and takes more than SEARCH_STEPS steps. The
    weight pulls the next step towards the kept end, so both ends close in.

    Far from a second-order response, as with Q near 0.4, the fit's window moves by a grid
    point as the phase estimate does, and the fitted f0 can jump across the target within
    a fraction of a millivolt. When the steps end on such a jump, the nearer setting is
    taken, if it lies within JUMP_TOLERANCE, and said on stderr.
    """
    ends = [(vc, np.log(f0 / target)) for vc, f0 in bracket(target, points)]
    kept = None
    simulated = {}
    for step in range(SEARCH_STEPS):
        (vc_a, error_a), (vc_b, error_b) = ends
        vc = vc_a if error_a == error_b else vc_a - error_a * (vc_b - vc_a) / (error_b - error_a)
        [(vc, result, path)] = sweep(corner, f"{name}_{step}", circuit_for, [float(vc)], start)
        if result is None:
            raise BenchError(f"no lowpass response at vc = {vc:.4f} V")
        f0 = result["f0_hz"]
        if abs(f0 / target - 1) < SEARCH_TOLERANCE:
            return float(vc), result, path
        error = float(np.log(f0 / target))
        simulated[float(vc)] = (error, result, path)

        # the end whose error has the same sign is replaced, and the other one stays
        moved = 0 if np.sign(error) == np.sign(error_a) else 1
        stays = 1 - moved
        if kept == stays:
            weight = 1 - error / ends[moved][1]
            ends[stays] = (ends[stays][0], ends[stays][1] * (weight if weight > 0 else 0.5))
        ends[moved] = (vc, error)
        kept = stays
    return jump(target, [vc for vc, _ in ends], simulated)


def jump(target, ends, simulated):
    """The nearer of the two simulated settings that close the bracket across a jump of
    the fitted f0, or an error where the search did not close in."""
    if len(ends) == 2 and all(vc in simulated for vc in ends) and abs(ends[1] - ends[0]) < JUMP_VC:
        vc = min(ends, key=lambda vc: abs(simulated[vc][0]))
        error, result, path = simulated[vc]
        if abs(error) < np.log1p(JUMP_TOLERANCE):
            others = [simulated[end][1]["f0_hz"] for end in ends]
            print(f"search: f0 jumps from {min(others) / 1e6:.3f} to {max(others) / 1e6:.3f} MHz within "
                  f"{1e3 * abs(ends[1] - ends[0]):.2f} mV of vc; vc = {vc:.5f} V gives "
                  f"{result['f0_hz'] / 1e6:.3f} MHz for {target / 1e6:g} MHz", file=sys.stderr)
            return float(vc), result, path
    raise BenchError(f"vc for f0 = {target / 1e6:g} MHz not found in {SEARCH_STEPS} steps")


def tone_circuit(corner, vc, path, tone, output_peak):
    """The filter at vc driven by a tone sized for output_peak at the output, from the gain
    of the ac run that wrote path."""
    freq, response = read_response(corner, path)
    gain = 10 ** (measure.gain_db_at(freq, response, tone) / 20)
    side = output_peak / gain / 2
    return testbench(corner, vc, tran_p=f"sin({VCM} {side:.6f} {tone:g})",
                     tran_n=f"sin({VCM} {-side:.6f} {tone:g})")


def tone_testbench(corner, f0, tone, output_peak):
    """VC for f0 and the filter driven by a tone sized for output_peak at the output."""
    vc, _, path = find_vc(corner, [f0])[f0]
    return vc, tone_circuit(corner, vc, path, tone, output_peak)


# the filter's leaf cells as schematics, for record runs outside signoff
RECORD_CELLS = tuple(str(path.relative_to(ROOT)) for path in leaf_schematics(""))

# record corners outside signoff: process, temperature, vdd, passives, as signoff's own
RECORD_CORNERS = {
    "tt": ("tt", 27, 1.80, "typical"),
    "ss_cold": ("ss", -40, 1.62, "high"),
    "ss_hot": ("ss", 85, 1.62, "high"),
    "ff_cold": ("ff", -40, 1.98, "low"),
    "ff_hot": ("ff", 85, 1.98, "low"),
}


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def typical_corner(folder, cells):
    """A tt corner for runs outside signoff (make targets): models, 1.80 V, 27 C."""
    return record_corner(folder, cells)


KIT_LIBS = ("parameters_fet_{process}", "parameters_res_{level}", "parameters_cap_{level}", "models_global",
            "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def record_corner(folder, cells, process="tt", temp=27.0, vdd=1.8, passives="typical", name="tt"):
    """A corner for record runs outside signoff, with the same model files as its own runs.

    passives is typical, low or high, for the resistors and capacitors together.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    rescap = f"res_{passives}__cap_{passives}"
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    # the sheet resistances and capacitor densities follow the passives, as in signoff's own runs
    level = {"typical": "nom"}.get(passives, passives)
    lines += [f".include {kit}/continuous/{lib.format(process=process, level=level)}.spice" for lib in KIT_LIBS]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice",
              f".include {kit}/rescap/{rescap}__lin.spice",
              f".temp {temp:g}", f".param vdd={vdd:g}"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("".join(f".include {ROOT / cell}\n" for cell in cells))
    # the kit's start-up settings, as signoff gives its own runs
    (folder / ".spiceinit").write_text((ROOT / "records" / ".spiceinit").read_text())
    return Corner({"SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_TEMP": f"{temp:g}",
                   "SIGNOFF_CORNER": name})
