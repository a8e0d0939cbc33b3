"""Shared testbench code: the corner, the filter testbench, ngspice runs and the VC search."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from wasp import measure

ROOT = Path(__file__).resolve().parents[1]

VCM = 0.6
F_START = 10e3
F_STOP = 200e6
POINTS_PER_DECADE = 20
SEARCH_STEPS = 6
SEARCH_TOLERANCE = 0.002
# coarse grid of the vc search; f0 is smooth in vc, so the secant steps close in from 0.1 V
GRID_STEP = 0.1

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

    def __init__(self, env=None):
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


CORE_INCLUDES = ("circuits/wasp_core.sp", "benches/radio.sp")


def deck(corner, title, circuit, control, includes=None):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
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


def sweep(corner, name, circuit_for, vcs):
    """Fits the response at each vc: (vc, fit or None where no lowpass fits, data file)."""
    files = {f"{name}_{index}.txt": vc for index, vc in enumerate(vcs)}
    run(corner, name, deck(corner, f"* {name}", circuit_for(vcs[0]), ac_control(files)))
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
    swept = [entry for entry in sweep(corner, name, circuit_for, grid) if entry[1] is not None]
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
        found[target] = refine(corner, target, points, circuit_for, f"{name}_{target / 1e6:g}mhz")
    return found


def refine(corner, target, points, circuit_for, name):
    points = sorted(points)
    below = [p for p in points if p[1] <= target]
    above = [p for p in points if p[1] >= target]
    if not below or not above:
        span = f"{points[0][1] / 1e6:.3f} to {points[-1][1] / 1e6:.3f} MHz"
        raise BenchError(f"f0 = {target / 1e6:g} MHz lies outside the reach of vc ({span})")
    low, high = below[-1], [p for p in above if p[0] >= below[-1][0]][0]
    for step in range(SEARCH_STEPS):
        if high[1] == low[1]:
            vc = low[0]
        else:
            share = np.log(target / low[1]) / np.log(high[1] / low[1])
            vc = low[0] + share * (high[0] - low[0])
        [(vc, result, path)] = sweep(corner, f"{name}_{step}", circuit_for, [float(vc)])
        if result is None:
            raise BenchError(f"no lowpass response at vc = {vc:.4f} V")
        f0 = result["f0_hz"]
        if abs(f0 / target - 1) < SEARCH_TOLERANCE:
            return float(vc), result, path
        if f0 < target:
            low = (vc, f0)
        else:
            high = (vc, f0)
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
RECORD_CELLS = (
    "circuits/ddofa.sp", "circuits/triode.sp", "circuits/bias.sp", "circuits/switches.sp", "circuits/banks.sp",
)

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


KIT_LIBS = ("parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom", "models_global",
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
    lines += [f".include {kit}/continuous/{lib.format(process=process)}.spice" for lib in KIT_LIBS]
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
