#!/usr/bin/env python3
"""bias bench: start-up of the bias lines from enable, and the servo's gm.

The bias block alone drives both amplifiers and the triodes' p-wells, so every line carries
the gates that it drives in the filter. Each amplifier holds its X at the input, and the
input and the far ends of the X, Y and Z loads sit at VCM. The quad's own tail current and
gm are printed where the DDOFA is simulated from its schematic, whose device names they
need. The servo's loop margin is taken in the filter by the stab bench.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wasp import bench, measure  # noqa: E402

T_ENABLE = 200e-9
T_STOP = 1.5e-6
# largest time step: 0.25 ns still puts twelve points on a period of the 330 MHz ringing
# that the ncas line once had, and reads t_bias_ns within 0.25 ns of a 0.1 ns step in half
# the time (ss_cold, bias drawn, commit f235995)
T_STEP = 0.25e-9
BAND = 0.01
# each line's voltage is taken from the rail that it is referred to
LINES = {"vcm": "vss", "nbias": "vss", "ncas": "vss", "pbias": "vdd", "pcas": "vdd", "pgm": "vdd"}
PFET = "sky130_fd_pr__pfet_01v8_lvt"
# the replica pair and the source of the reference current, by their nets (drain, gate, source),
# which hold in the schematic and in the drawn block's extraction alike
REPLICA = (("rd", "rbot", "rs"), ("ctl", "rtop", "rs"))
RREF_SOURCE = ("rtop", "pref", "vdd")
QUAD = ("xqap", "xqbp", "xqan", "xqbn")
QUAD_TAIL = "xtaila"


def circuit(corner):
    vdd = corner.vdd
    lines = [f"vdd vdd 0 {vdd}", f"vddb vddb 0 {vdd}"]

    # bench reference, 10 uA from its own rail through a pmos mirror
    lines += [f"vrib rib 0 {vdd}", "iref ribd 0 10u",
              "xribd ribd ribd rib rib sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xribo ib ribd rib rib sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"]

    # enable through the driver's resistance; vhigh holds it high for the enabled op
    lines += [f"ven enx 0 pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + 0.2e-9:g} {vdd})", "vhigh enh enx 0",
              "ren enh en 100",
              "xbias ib en vcm nbias ncas pbias pcas pgm vddb 0 bias"]

    # two amplifiers as load, each with port b on its own x as in the filter, and the
    # input and the far ends of the x, y and z loads held at vcm
    lines += [f"vin in 0 {bench.VCM}", f"vout out 0 {bench.VCM}"]
    for amp in ("1", "2"):
        x, y, z = (f"{name}{amp}" for name in "xyz")
        lines.append(f"xamp{amp} in in {x}p {x}n {x}p {x}n {y}p {y}n {z}p {z}n {z}p {z}n {x}p {x}n out out "
                     "vcm nbias ncas pbias pcas pgm vdd 0 ddofa")
        lines += [f"r{node}{side} {node}{side} out 1.6k" for node in (x, y, z) for side in "pn"]
    # the two triode pairs, whose p-wells sit on vcm
    lines.append("vvg vg 0 0")
    lines += [f"xt{index} in out in out vg vcm vdd 0 triode_pair" for index in range(2)]
    lines.append("cwvcm vcm 0 50f")
    return "\n".join(lines)


def line_voltage(line, rail):
    return f"v({line})" if rail == "vss" else f"v(vddb) - v({line})"


def device_sum(devices, parameter):
    """The sum of one parameter over the devices; ngspice gives each finger's current in the
    sense of its conduction, whichever way round the extraction drew it."""
    return " + ".join(f"@m.xbias.{name}.m{PFET}[{parameter}]" for name in devices)


def operating_point(corner, quad):
    """Final values of the lines and the servo's figures, enabled."""
    text = corner.netlist.read_text()
    replica = [device for nets in REPLICA for device in bench.mos_between(text, "bias", PFET, *nets)]
    source = bench.mos_between(text, "bias", PFET, *RREF_SOURCE)
    lines = [f"alter vhigh dc = {corner.vdd}", "op"]
    lines += [f"let final_{line} = {line_voltage(line, rail)}" for line, rail in LINES.items()]
    lines += [f"let gm_replica_us = 0.5e6 * ({device_sum(replica, 'gm')})",
              f"let itail_replica_ua = 1e6 * ({device_sum(replica, 'id')})",
              f"let rref_ohm = (v(xbias.rtop) - v(xbias.rbot)) / ({device_sum(source, 'id')})"]
    names = [f"final_{line}" for line in LINES] + ["gm_replica_us", "itail_replica_ua", "rref_ohm"]
    lines.append("let gm_rref_replica = 1e-6 * gm_replica_us * rref_ohm")
    names.append("gm_rref_replica")
    if quad:
        total = " + ".join(f"@m.xamp1.{name}.m{PFET}[gm]" for name in QUAD)
        lines += [f"let gm_quad_us = 1e6 * ({total}) / {len(QUAD)}",
                  f"let itail_quad_ua = 1e6 * @m.xamp1.{QUAD_TAIL}.m{PFET}[id]",
                  "let gm_rref = 1e-6 * gm_quad_us * rref_ohm"]
        names += ["gm_quad_us", "itail_quad_ua", "gm_rref"]
    lines += [f'echo "{name} = $&{name}"' for name in names]
    return "\n".join(lines), names


def wake_control():
    columns = " ".join(f"v({line})" for line in LINES)
    return "\n".join([
        "alter vhigh dc = 0",
        f"save v(en) i(vdd) i(vddb) {columns}",
        f"tran {T_STEP:g} {T_STOP:g} 0 {T_STEP:g}",
        f"meas tran ibias_off avg i(vddb) from={0.1 * T_ENABLE:g} to={0.95 * T_ENABLE:g}",
        f"meas tran iamp_off avg i(vdd) from={0.1 * T_ENABLE:g} to={0.95 * T_ENABLE:g}",
        "let idd_off_bias_ua = -1e6 * ibias_off",
        "let idd_off_amps_ua = -1e6 * iamp_off",
        'echo "idd_off_bias_ua = $&idd_off_bias_ua"',
        'echo "idd_off_amps_ua = $&idd_off_amps_ua"',
        f"wrdata wake.txt v(en) {columns}",
    ])


def echoed(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise bench.BenchError(f"{name} not printed once by the bench's run")
        values[name] = float(found[0])
    return values


def settle_time(time, values, final, t_enable):
    """Time from enable until the line stays within BAND of its final value."""
    outside = np.flatnonzero(np.abs(values - final) > BAND * final)
    if outside.size and outside[-1] == len(values) - 1:
        raise bench.BenchError(f"the line is still outside its band at {time[-1] * 1e9:.0f} ns")
    last = time[outside[-1] + 1] if outside.size else time[0]
    return max(last - t_enable, 0.0)


def main():
    corner = bench.command_corner()
    corner.includes = ()
    devices = bench.subckt_devices(corner.netlist.read_text(), "ddofa")
    quad = set(QUAD + (QUAD_TAIL,)) <= devices

    point, names = operating_point(corner, quad)
    log = bench.run(corner, "bias", bench.deck(corner, "* bias", circuit(corner),
                                               point + "\n" + wake_control()))
    figures = echoed(log, names + ["idd_off_bias_ua", "idd_off_amps_ua"])

    data = measure.read_table(corner.dir / "wake.txt", 2 + len(LINES))
    time, enable = data[:, 0], data[:, 1]
    t_enable = measure.first_crossing(time, enable, corner.vdd / 2, "rise")
    times = {}
    for index, (line, rail) in enumerate(LINES.items()):
        values = data[:, 2 + index]
        if rail == "vdd":
            values = corner.vdd - values
        try:
            times[line] = settle_time(time, values, figures[f"final_{line}"], t_enable)
        except bench.BenchError as error:
            raise bench.BenchError(f"{line}: {error}") from None
    figures["t_bias_ns"] = max(times.values()) * 1e9
    figures.update({f"t_{line}_ns": value * 1e9 for line, value in times.items()})

    figures["vcm_v"] = figures.pop("final_vcm")
    bench.report({name: value for name, value in figures.items() if not name.startswith("final_")})


if __name__ == "__main__":
    main()
