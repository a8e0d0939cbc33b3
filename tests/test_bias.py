import sys
from pathlib import Path

import numpy as np
import pytest

from wasp import bench
from wasp.bench import BenchError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bias  # noqa: E402

CELL = """* bias
.subckt bias ib en ctl pgm vdd vss
xsvdrv pgm ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8
xpgm pgm pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16
.ends bias
"""


def test_subckt_devices_names_each_instance_of_the_cell():
    text = CELL + ".subckt ddofa ap an\nxqap f1 ap sa sa sky130_fd_pr__pfet_01v8_lvt w=15\n+ l=0.75\n.ends ddofa\n"
    assert bench.subckt_devices(text, "bias") == {"xsvdrv", "xpgm"}
    assert bench.subckt_devices(text, "DDOFA") == {"xqap"}


def test_subckt_devices_needs_one_definition():
    with pytest.raises(BenchError, match="ddofa is defined 0 times"):
        bench.subckt_devices(CELL, "ddofa")
    with pytest.raises(BenchError, match="bias is defined 2 times"):
        bench.subckt_devices(CELL + CELL, "bias")
    with pytest.raises(BenchError, match="no .ends"):
        bench.subckt_devices(CELL.replace(".ends bias", ""), "bias")


def test_settle_time_of_a_first_order_step():
    time = np.linspace(0, 1e-6, 10001)
    t_enable, tau = 100e-9, 20e-9
    values = np.where(time < t_enable, 0.0, 1.0 - np.exp(-(time - t_enable) / tau))
    expected = tau * np.log(100)
    assert bias.settle_time(time, values, 1.0, t_enable) == pytest.approx(expected, rel=2e-3)


def test_settle_time_fails_when_the_line_never_settles():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(BenchError, match="outside its band"):
        bias.settle_time(time, time * 1e6, 2.0, 0.0)
