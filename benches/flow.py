#!/usr/bin/env python3
"""flow bench: the sequencer routed by the kit's OpenROAD flow, then its routing
violations, its slack at each corner alone and the clock pin's net."""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run as flow_run  # noqa: E402

SDC = ROOT / "flow" / "wasp_seq.sdc"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
AND_GATE = re.compile(r"^sky130_fd_sc_hd__and2_\d+$")
CELL = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def corner_libs(config):
    """The flow's slow and fast Liberty views as flow/config.mk names them."""
    libs = {}
    for corner in ("slow", "fast"):
        found = re.findall(rf"^export {corner.upper()}_LIB_FILES = \$\(LIB_DIR\)/(\S+\.lib)$",
                           config, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the flow's configuration names no single {corner} view")
        libs[corner] = LIB_DIR / found[0]
    return libs


def router_violations(route_log, drc_report):
    """The detailed router's last violation count, which its DRC report must agree with."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router counts {count} violations but its report lists {listed}")
    return count


def antenna_violations(text):
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError("check_antennas gave no count")
    return int(nets[-1])


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack reads {found[0]!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack is {found[0]}: no constrained path")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def check_clock_pin(text):
    """The clk port's net must reach exactly one and2 input, whose other input is en."""
    ports = re.findall(r"^clock port (\S+)$", text, re.MULTILINE)
    pins = [line.split() for line in re.findall(r"^clock pin (.+)$", text, re.MULTILINE)]
    gate = [line.split() for line in re.findall(r"^gate pin (.+)$", text, re.MULTILINE)]
    if ports != ["clk"]:
        raise FlowError(f"the clk net reaches the ports {ports}")
    if len(pins) != 1:
        raise FlowError(f"the clk net reaches {len(pins)} cell pins: {pins}")
    instance, master, pin, direction = pins[0]
    if not AND_GATE.match(master) or direction != "INPUT":
        raise FlowError(f"the clk net drives {instance}/{pin} of {master}, not an and2 input")
    inputs = {name: net for name, net, kind in gate if kind == "INPUT"}
    if sorted(inputs.values()) != ["clk", "en"]:
        raise FlowError(f"{instance} gates {sorted(inputs.values())}, not clk with en")
    return instance


def cells(verilog):
    """How many of each kit cell a netlist holds."""
    found = Counter(master for master, _ in CELL.findall(verilog))
    if not found:
        raise FlowError("no kit cell in the netlist")
    return found


def compare_cells(simulated, routed):
    """The routed netlist must hold exactly the simulated cells. Names may differ, since the
    flow replaces each tie cell with one beside its load."""
    changes = [f"{master} {simulated[master]} -> {routed[master]}"
               for master in sorted(set(simulated) | set(routed))
               if simulated[master] != routed[master]]
    if changes:
        raise FlowError("the routed netlist's cells differ from the simulated ones: "
                        + ", ".join(changes))


def openroad(script, log):
    result = subprocess.run(["openroad", "-no_splash", "-exit", str(script)], cwd=ROOT,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"openroad failed on {script}, see {log}")
    return text


def timing_script(results, lib):
    return f"""read_liberty {lib}
read_db {results / '6_final.odb'}
read_sdc {SDC}
read_spef {results / '6_final.spef'}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -fields {{slew cap}} -digits 3
"""


def netlist_script(results):
    return f"""read_db {results / '6_final.odb'}
check_antennas
set block [ord::get_db_block]
set net [[$block findBTerm clk] getNet]
foreach bterm [$net getBTerms] {{ puts "clock port [$bterm getName]" }}
foreach iterm [$net getITerms] {{
    set instance [$iterm getInst]
    puts "clock pin [$instance getName] [[$instance getMaster] getName] [[$iterm getMTerm] getName] [$iterm getIoType]"
    foreach pin [$instance getITerms] {{
        if {{[$pin getNet] ne "NULL" && ![$pin isSpecial]}} {{
            puts "gate pin [[$pin getMTerm] getName] [[$pin getNet] getName] [$pin getIoType]"
        }}
    }}
}}
"""


def measure(paths):
    results, reports, logs = paths["results"], paths["reports"], paths["logs"]
    for path in (results / "6_final.odb", results / "6_final.spef", results / "6_final.v",
                 logs / "5_2_route.log", reports / "5_route_drc.rpt"):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    drc = router_violations((logs / "5_2_route.log").read_text(),
                            (reports / "5_route_drc.rpt").read_text())

    script = reports / "measure_netlist.tcl"
    script.write_text(netlist_script(results))
    text = openroad(script, reports / "measure_netlist.log")
    antennas = antenna_violations(text)
    check_clock_pin(text)
    compare_cells(cells(flow_run.NETLIST.read_text()), cells((results / "6_final.v").read_text()))

    figures = {"route_violations": drc + antennas}
    for corner, lib in corner_libs(flow_run.CONFIG.read_text()).items():
        if not lib.is_file():
            raise FlowError(f"missing {lib}")
        script = reports / f"measure_{corner}.tcl"
        script.write_text(timing_script(results, lib))
        setup, hold = worst_slacks(openroad(script, reports / f"measure_{corner}.log"))
        print(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns", file=sys.stderr)
        figures[f"slack_{corner}_ns"] = min(setup, hold)
    print(f"router {drc}, antenna nets {antennas}", file=sys.stderr)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", default="base")
    arguments = parser.parse_args()
    try:
        figures = measure(flow_run.run(arguments.variant))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
