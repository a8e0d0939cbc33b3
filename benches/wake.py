#!/usr/bin/env python3
"""wake bench: enable to ready with 200 mV DC held at the input, with VC set for 4 MHz and
with VC at vdd.

wasp_top starts disabled with the clock running. At the 4 MHz setting the filter is
slowest inside the tuning range; at vdd the triodes' gates start furthest above the tuning
limit. Each settle error is taken against the output of a separate operating point of the
enabled core with hold released at the same VC, so that an output stuck in its clamp
can't pass.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wasp import bench, measure  # noqa: E402

F0 = 4e6
VID = 0.2
T_ENABLE = 100e-9
STOP = 3e-6
# with VC at vdd the gates sit at VC or the limit by the release, and what remains after
# ready is their own drift through 60 kohm and 10 pF (0.6 us), so the run ends 0.9 us after
# ready; a shorter run keeps the bench's time
STOP_VCVDD = 2e-6
EDGE = 0.2e-9
PERIOD = 20e-9
# largest time step: the clock's edges are breakpoints, so 1 ns gives the figures of a 0.1 ns
# step to four digits (tt, schematic) in a third of the time
STEP = 1e-9


def top_circuit(corner, vc, enable=None, supply=None, vid=VID, tone=("", "")):
    """wasp_top in the receiver. enable and supply are waveforms that replace the enable
    at T_ENABLE and the constant vdd; tone holds a transient source for each input."""
    vdd = corner.vdd
    enable = enable or f"pwl(0 0 {T_ENABLE:g} 0 {T_ENABLE + EDGE:g} {vdd})"
    supply = supply or f"{vdd}"
    tone_p, tone_n = tone
    return f"""
vdd vdd 0 {supply}
vss vss 0 0
vbr vbr 0 {vdd}
vsp sp 0 dc {bench.VCM + vid / 2} {tone_p}
vsn sn 0 dc {bench.VCM - vid / 2} {tone_n}
xradio sp sn vinp vinn voutp voutn ib vbr radio
vvc vc 0 {vc}

* enable and clock with real edges through the driver's resistance
ven enx 0 {enable}
ren enx en 100
vclk clkx 0 pulse(0 {vdd} {PERIOD / 4:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
rclk clkx clk 100
xdut vinp vinn voutp voutn vc en clk ib ready vdd vss wasp_top
"""


def main():
    corner = bench.Corner()
    vc, _, _ = bench.find_vc(corner, [F0])[F0]
    figures = wake(corner, vc, "")
    figures["vc_v"] = vc
    figures.update(wake(corner, corner.vdd, "_vcvdd", STOP_VCVDD))
    bench.report(figures)


def wake(corner, vc, suffix, stop=STOP):
    """Ready time, settle error and settled gain of one wake at vc, run to stop; suffix
    names the case in the figures and the run folders."""
    final = final_output(corner, vc, VID, f"final{suffix}")

    control = f"""
save v(voutp) v(voutn) v(ready) v(en)
tran {STEP:g} {stop:g}
wrdata wake{suffix}.txt v(voutp)-v(voutn) v(ready) v(en)
"""
    includes = ("circuits/wasp_core.sp", "circuits/wasp_top.sp", "benches/radio.sp")
    bench.run(corner, f"wake{suffix}",
              bench.deck(corner, "* wake", top_circuit(corner, vc), control, includes))
    data = measure.read_table(corner.dir / f"wake{suffix}.txt", 4)
    time, vout, ready, enable = data.T
    t_enable = measure.first_crossing(time, enable, corner.vdd / 2, "rise")
    t_ready = measure.first_crossing(time, ready, corner.vdd / 2, "rise")
    return {
        f"t_ready{suffix}_us": (t_ready - t_enable) * 1e6,
        f"settle_err{suffix}_pct": measure.settle_error_pct(time, vout, t_ready, final),
        f"final_gain{suffix}_db": 20 * np.log10(abs(final) / VID),
    }


def final_output(corner, vc, vid, name):
    """The differential output of the enabled core at vc with hold released, from an
    operating point run under name."""
    control = f"op\nlet vout = v(voutp) - v(voutn)\nprint vout > {name}.txt"
    bench.run(corner, name, bench.deck(corner, "* final value", bench.testbench(corner, vc, vid=vid),
                                       control))
    return read_print(corner.dir / f"{name}.txt", "vout")


def read_print(path, name):
    """The value of one vector printed by ngspice's print command into a file."""
    if not path.is_file():
        raise bench.BenchError(f"missing {path}")
    for line in path.read_text().splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] == name:
            return float(parts[1])
    raise bench.BenchError(f"{name} not printed in {path}")


if __name__ == "__main__":
    main()
