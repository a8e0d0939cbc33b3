#!/usr/bin/env python3
"""seq bench: the sequencer's RTL against its cycle model, and the reset test of its gate
netlist with the kit's cell models, both in Icarus."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCHES = ROOT / "benches" / "seq"
RTL_SOURCES = (
    TESTBENCHES / "seq_model.sv",
    TESTBENCHES / "seq_check.sv",
    TESTBENCHES / "seq_tb.sv",
    ROOT / "rtl" / "wasp_seq.sv",
)
RESET_TESTBENCH = TESTBENCHES / "seq_reset_tb.sv"
NETLIST = ROOT / "build" / "seq" / "wasp_seq.v"
CELL_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")
# both simulations take about a second
TIMEOUT = 300


class SeqError(RuntimeError):
    pass


def read_count(log, name):
    """The value of the one line 'name = N' in a simulation log."""
    lines = [line for line in log.splitlines() if line.partition("=")[0].strip() == name]
    if not lines:
        raise SeqError(f"no '{name} =' line in the log")
    if len(lines) > 1:
        raise SeqError(f"{len(lines)} '{name} =' lines in the log")
    match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise SeqError(f"unreadable line: {lines[0].strip()!r}")
    return int(match.group(1))


def model_figures(log):
    checks = read_count(log, "checks")
    if checks == 0:
        raise SeqError("the RTL testbench made no checks")
    return {"failures": read_count(log, "failures"), "checks": checks}


def reset_figures(log):
    samples = read_count(log, "samples")
    if samples == 0:
        raise SeqError("the reset test took no samples")
    return {"unknown_outputs": read_count(log, "unknown_outputs"), "reset_samples": samples}


def cell_models(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SeqError("PDK_ROOT is unset")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return (folder / "primitives.v", folder / "sky130_fd_sc_hd.v")


def execute(command, folder, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise SeqError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SeqError(f"{command[0]} timed out after {TIMEOUT} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise SeqError(f"{command[0]} exited with {result.returncode}: {tail}")
    return log


def simulate(folder, name, sources, defines=()):
    """Compiles the sources with Icarus, runs them and returns the log."""
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise SeqError("missing " + ", ".join(missing))
    program = folder / f"{name}.vvp"
    execute(["iverilog", "-g2012", *defines, "-o", str(program), *map(str, sources)], folder, f"{name}_compile")
    return execute(["vvp", "-n", str(program)], folder, name)


def model_bench(folder):
    return model_figures(simulate(folder, "seq_tb", RTL_SOURCES))


def reset_test(folder, netlist=NETLIST, pdk_root=None):
    sources = (RESET_TESTBENCH, Path(netlist), *cell_models(pdk_root))
    return reset_figures(simulate(folder, "seq_reset_tb", sources, CELL_DEFINES))


def run_both(folder):
    figures = model_bench(folder)
    figures.update(reset_test(folder))
    return figures


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            figures = run_both(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="seq_") as temporary:
                figures = run_both(Path(temporary))
    except SeqError as error:
        print(f"seq: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
