import sys
from pathlib import Path

import numpy as np
import pytest

from wasp.bench import BenchError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bias  # noqa: E402

CELL = """* bias
.subckt bias ib en ctl pgm vdd vss
xsvdrv pgm ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8
xpgm pgm pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16
.ends bias
"""


def test_opened_bias_breaks_the_driver_gate():
    opened = bias.opened_bias(CELL.splitlines()).splitlines()
    assert opened[0] == ".subckt bias_open ib en ctl pgm vdd vss"
    assert "xsvdrv pgm svgate vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=8" in opened
    assert "vz ctl svgate dc 0 ac 0" in opened
    assert "iz 0 ctl dc 0 ac 0" in opened
    assert opened[-1] == ".ends bias_open"


def test_opened_bias_needs_the_driver_once():
    lines = CELL.replace("xsvdrv", "xdrive").splitlines()
    with pytest.raises(BenchError, match="xsvdrv"):
        bias.opened_bias(lines)
    lines = CELL.replace("xpgm", "xsvdrv").splitlines()
    with pytest.raises(BenchError, match="xsvdrv"):
        bias.opened_bias(lines)


def test_subckt_must_be_found_once():
    with pytest.raises(BenchError, match="ddofa"):
        bias.subckt(CELL.splitlines(), "ddofa")
    with pytest.raises(BenchError, match="bias"):
        bias.subckt((CELL + CELL).splitlines(), "bias")
    with pytest.raises(BenchError, match=".ends"):
        bias.subckt(CELL.splitlines()[:-1], "bias")


def test_netlist_lines_reads_includes(tmp_path):
    (tmp_path / "bias.sp").write_text(CELL)
    (tmp_path / "cells.spice").write_text(f".include {tmp_path / 'bias.sp'}\n* end\n")
    lines = bias.netlist_lines(tmp_path / "cells.spice")
    assert bias.has_devices(lines, "bias", ("xsvdrv", "xpgm"))
    assert not bias.has_devices(lines, "bias", ("xtaila",))
    assert lines[-1] == "* end"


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
