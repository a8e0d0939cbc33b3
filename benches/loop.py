#!/usr/bin/env python3
"""loop bench: differential loop margin of the DDOFA alone, over its triode load.

The amplifier is connected as the first integrator's voltage-to-current converter: port A
on the input common mode through the mixer's 1 kohm, port B on its own X pair, X through a
triode pair into the output, Y crossed into the output and Z into the integrating
capacitor. The output is an ac ground behind the filter's bank. The loop is opened at the
B gates and the return ratio taken by double injection, a voltage run and a current run at
the same break. The triodes' gate is set for resistances from the 6 MHz setting with the
capacitors high up to an open triode (VC = 0 V), and the lowest margin over these points
is printed with each point's own margin.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wasp import bench, measure  # noqa: E402

# 6 MHz with both banks 11.5% high: R = sqrt(3) / (2 pi f sqrt(C1 C2)), with C1 and C2 as the
# drawn array gives them with its wiring (23.99 and 70.54 pF a side, signoff extract of banks)
BANK_C1 = 24.0e-12
BANK_C2 = 70.5e-12
CAP_HIGH = 1.115
F_TOP = 6e6
R_MIN = math.sqrt(3) / (2 * math.pi * F_TOP * math.sqrt(BANK_C1 * BANK_C2) * CAP_HIGH)
# resistance steps above R_MIN; the starved side with the input held sits near 4
R_STEPS = (1.0, 1.5, 2.2, 3.3, 4.7, 10.0, 22.0)
OPEN_POINT = "open"
# the 5 MHz setting with nominal banks, where the converter's excess phase is read
R_NOMINAL = R_MIN * CAP_HIGH * F_TOP / 5e6
F_PHASE = 5e6
F_START = 100e3
F_STOP = 5e9
CALIBRATION_VOLTS = 0.01
CALIBRATION_CEILING = 1e6
DIFFERENTIAL = (0.5, -0.5)
OPENED = ("bp", "bn")

# ddofa and bias ports by name; every other port of the amplifier is an error
DUT_NETS = {
    "ap": "ap", "an": "an", "bp": "xp", "bn": "xn", "xp": "xp", "xn": "xn",
    "yp": "outn", "yn": "outp", "zp": "zp", "zn": "zn", "sp": "zp", "sn": "zn",
    "xsp": "xp", "xsn": "xn", "fsp": "outp", "fsn": "outn",
}
SUPPLY_NETS = {"vdd": "vdd", "vss": "vss", "vcm": "vcm", "ib": "ib", "en": "en"}
TRIODE_WELL = ("pw", "pwell", "well", "vw")


# the bias block, the triode pair with its bypass and the banks come in as schematics, since
# this configuration lists the amplifier alone
TRIODE_CELL = "circuits/triode_pair.sp"
BIAS_CELL = "circuits/bias.sp"
LOAD_CELLS = (TRIODE_CELL, BIAS_CELL, "circuits/banks.sp")


def subckt_ports(netlist, name):
    ports = bench.subckt_ports(netlist.read_text(), name)
    if ports is None:
        raise bench.BenchError(f"subcircuit {name} not found in {netlist}")
    return ports


def instance(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise bench.BenchError(f"{cell}: no net for port {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def bias_lines(corner):
    bias_ports = subckt_ports(bench.ROOT / BIAS_CELL, "bias")
    lines = ["vdd vdd 0 {:.4f}".format(corner.vdd), "vss vss 0 0",
             "ven en 0 {:.4f}".format(corner.vdd)]

    # bench reference, 10 uA through a pmos mirror on its own rail
    lines += ["vbr vbr 0 {:.4f}".format(corner.vdd), "iref ibd 0 10u",
              "xmr1 ibd ibd vbr vbr sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xmr2 ib ibd vbr vbr sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    lines.append(instance("xbias", "bias", bias_ports,
                          {**SUPPLY_NETS, **{port: port for port in bias_ports}}))
    return lines


def circuit(corner):
    """The amplifier and its load, with the b gates opened, and the breaks' names."""
    bias_ports = subckt_ports(bench.ROOT / BIAS_CELL, "bias")
    dut_ports = subckt_ports(corner.netlist, "ddofa")
    triode_ports = subckt_ports(bench.ROOT / TRIODE_CELL, "triode_pair")
    lines = bias_lines(corner)

    # amplifier, its b pair on its own x pair
    lines += ["vinp inp 0 dc {:.4f} ac 0".format(bench.VCM),
              "vinn inn 0 dc {:.4f} ac 0".format(bench.VCM),
              "rinp inp ap 1k noisy=0", "rinn inn an 1k noisy=0"]
    nets = {**SUPPLY_NETS, **DUT_NETS}
    nets.update({port: port for port in dut_ports if port not in nets
                 and port in bias_ports})
    lines.append(instance("xdut", "ddofa", dut_ports, nets))

    # triode pair with its bypass into the output, the filter's bank and adc load as an ac ground
    triode_nets = {"ap": "xp", "bp": "outp", "an": "xn", "bn": "outn", "g": "vg", "vss": "vss", "vdd": "vdd"}
    triode_nets.update({port: "vcm" for port in TRIODE_WELL})
    lines.append(instance("xr", "triode_pair", triode_ports, triode_nets))
    lines += ["vvg vg 0 0",
              "voutp outp 0 {:.4f}".format(bench.VCM), "voutn outn 0 {:.4f}".format(bench.VCM),
              "cwxp xp vss 50f", "cwxn xn vss 50f"]

    # the first integrator's bank with its lead, and a 10 kohm stand-in for the hold; z's
    # current is read in its 0 V sources, and the array's c2 sits on the grounded output
    lines += ["vmzp zp zlp 0", "vmzn zn zln 0", "xbanks zlp zln outp outn vss banks",
              "rzd zlp zln 10k", "cwzp zp vss 100f", "cwzn zn vss 100f"]

    text, breaks = "\n".join(lines), []
    for port in OPENED:
        text, brk = bench.open_terminal(text, bench.TOP, "xdut", port, f"diff_{port}",
                                        library=corner.netlist.read_text())
        breaks.append(brk)
    return text, breaks


def calibration_circuit(corner):
    """One half of a triode pair beside the bias block: small-signal resistance against its
    gate, both ends near vcm. The other half has both ends on one source and carries nothing."""
    triode_ports = subckt_ports(bench.ROOT / TRIODE_CELL, "triode_pair")
    calibration = {"ap": "ta", "bp": "tb", "an": "tc", "bn": "tc", "g": "tg", "vss": "vss", "vdd": "vdd"}
    calibration.update({port: "vcm" for port in TRIODE_WELL})
    lines = bias_lines(corner)
    lines.append(instance("xrcal", "triode_pair", triode_ports, calibration))
    lines += ["vta ta 0 {:.4f}".format(bench.VCM + CALIBRATION_VOLTS),
              "vtb tb 0 {:.4f}".format(bench.VCM), "vtc tc 0 {:.4f}".format(bench.VCM), "vtg tg 0 0"]
    return "\n".join(lines)


def gate_for(corner, resistances):
    """The triode gate voltage for each resistance, from a dc sweep of one device."""
    control = f"""
dc vtg 0.6 {corner.vdd:.4f} 0.005
let r = {CALIBRATION_VOLTS}/abs(i(vta))
wrdata calibration.txt r
"""
    bench.run(corner, "loop_calibration",
              bench.deck(corner, "* loop calibration", calibration_circuit(corner), control))
    data = measure.read_table(corner.dir / "calibration.txt", 2)
    # below about 1 Mohm, where leakage no longer sets the reading
    data = data[data[:, 1] < CALIBRATION_CEILING]
    gate, resistance = data[:, 0], data[:, 1]
    if len(gate) < 2:
        raise bench.BenchError("the triode never conducts over the gate sweep")
    if not np.all(np.diff(resistance) < 0):
        raise bench.BenchError("triode resistance does not fall monotonically with its gate")
    gates = {}
    for name, target in resistances.items():
        if not resistance[-1] <= target <= resistance[0]:
            raise bench.BenchError(f"{target:.0f} ohm lies outside the triode's reach at this corner")
        gates[name] = float(np.interp(np.log(target), np.log(resistance[::-1]), gate[::-1]))
    return gates


def loop_control(breaks, gates, phase_gate):
    # closed loop first: z's current against the input at the 5 MHz setting
    lines = ["alter vinp ac = 0.5", "alter vinn ac = -0.5", f"alter vvg dc = {phase_gate:.6f}",
             f"ac dec {bench.POINTS_PER_DECADE} {F_START:g} {F_PHASE:g}",
             "wrdata converter.txt (i(vmzp) - i(vmzn)) / (v(inp) - v(inn))",
             "alter vinp ac = 0", "alter vinn ac = 0"]
    for name, vg in gates.items():
        lines.append(f"alter vvg dc = {vg:.6f}")
        lines += bench.injection_control(breaks, DIFFERENTIAL,
                                         f"ac dec {bench.POINTS_PER_DECADE} {F_START:g} {F_STOP:g}",
                                         f"loop_{name}_v.txt", f"loop_{name}_i.txt")
    return "\n".join(lines)


def crossover_margin(freq, loop_gain):
    """Margin where |T| last falls through 1 after its peak, wrapped into (-180, 180]."""
    start = int(np.argmax(np.abs(loop_gain)))
    pm = measure.phase_margin(freq[start:], loop_gain[start:])["pm_deg"]
    return (pm + 180) % 360 - 180


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", action="store_true",
                        help="print the voltage-injection margins and their difference too")
    args = parser.parse_args()

    corner = bench.Corner()
    # the deck carries its own load, so of the filter's files only the blocks around the
    # amplifier are included
    corner.includes = LOAD_CELLS
    resistances = {f"x{step:g}".replace(".", "p"): R_MIN * step for step in R_STEPS}
    resistances["nominal"] = R_NOMINAL
    gates = gate_for(corner, resistances)
    phase_gate = gates.pop("nominal")
    gates[OPEN_POINT] = 0.0
    text, breaks = circuit(corner)
    bench.run(corner, "loop", bench.deck(corner, "* loop", text, loop_control(breaks, gates, phase_gate)))

    data = measure.read_table(corner.dir / "converter.txt", 3)
    converter = data[:, 1] + 1j * data[:, 2]
    excess = -np.degrees(np.angle(converter[-1] / converter[0]))

    margins, crossings, voltage = {}, {}, {}
    for name in gates:
        freq, tv, gain = bench.read_injection(corner, f"loop_{name}_v.txt", f"loop_{name}_i.txt")
        margins[name] = crossover_margin(freq, gain)
        voltage[name] = crossover_margin(freq, tv)
        start = int(np.argmax(np.abs(gain)))
        crossings[name] = measure.phase_margin(freq[start:], gain[start:])["ugf_hz"]
    figures = {"pm_deg": measure.worst(margins, "min")[1], "r_min_ohm": R_MIN,
               "excess_phase_5mhz_deg": excess}
    figures.update({f"pm_{name}_deg": pm for name, pm in margins.items()})
    figures.update({f"ugf_{name}_mhz": ugf / 1e6 for name, ugf in crossings.items()})
    figures.update({f"vg_{name}_v": vg for name, vg in gates.items() if name != OPEN_POINT})
    if args.record:
        figures.update({f"pm_{name}_vi_deg": pm for name, pm in voltage.items()})
        figures.update({f"dpm_{name}_deg": margins[name] - voltage[name] for name in gates})
    bench.report(figures)


if __name__ == "__main__":
    main()
