import math
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from wasp import bench
from wasp.measure import MeasureError, current_return, double_injection

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stab  # noqa: E402

CASES = Path(__file__).parent / "cases"

NETLIST = """* two levels with a servo in the bias
.subckt bias ib en vref vdd vss
xsvamp vref fb sv vdd vss servo_amp
xsvdrv ib sv vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
rfb ib fb 10k
.ends bias
.subckt servo_amp inp inn out vdd vss
rload out vss 1meg
.ends servo_amp
.subckt core in out en vdd vss
xbias in en vref vdd vss bias
rout vref out 1k
.ends core
"""

TESTBENCH = """
vdd vdd 0 1.8
xdut in out en vdd vss core
"""


def opened(terminal="g"):
    return bench.open_terminal(NETLIST, "bias", "xsvdrv", terminal, "servo")


def block(text, name):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    end = lines.index(f".ends {name}", start)
    return lines[start:end + 1]


# opening a terminal

def test_open_gate_of_a_device_inside_a_subcircuit():
    text, brk = opened()
    assert brk == bench.Break("sv", "brk_servo", "vbrk_servo", "ibrk_servo")
    bias = block(text, "bias")
    assert "xsvdrv ib brk_servo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58" in bias
    assert "vbrk_servo sv brk_servo dc 0 ac 0" in bias
    assert "ibrk_servo 0 sv dc 0 ac 0" in bias
    # the amplifier still drives the net, and nothing else moved
    assert "xsvamp vref fb sv vdd vss servo_amp" in bias
    assert block(text, "core") == block(NETLIST, "core")


def test_open_a_port_of_a_subcircuit_instance():
    text, brk = bench.open_terminal(NETLIST, "bias", "xsvamp", "inn", "fb")
    assert brk.drive == "fb"
    assert "xsvamp vref brk_fb sv vdd vss servo_amp" in block(text, "bias")


def test_open_at_the_top_level_with_a_library():
    text, brk = bench.open_terminal(TESTBENCH, bench.TOP, "xdut", "out", "out", library=NETLIST)
    assert "xdut in brk_out en vdd vss core" in text
    assert text.splitlines()[-2:] == ["vbrk_out out brk_out dc 0 ac 0", "ibrk_out 0 out dc 0 ac 0"]
    assert brk.drive == "out"


def test_two_breaks_on_one_instance():
    text, _ = bench.open_terminal(NETLIST, "bias", "xsvamp", "inp", "a")
    text, _ = bench.open_terminal(text, "bias", "xsvamp", "inn", "b")
    assert "xsvamp brk_a brk_b sv vdd vss servo_amp" in block(text, "bias")


@pytest.mark.parametrize(
    "subckt, instance, terminal, tag, message",
    [
        ("bias", "xnone", "g", "t", "xnone is found 0 times"),
        ("bias", "xsvdrv", "gate", "t", "no terminal gate"),
        ("nobias", "xsvdrv", "g", "t", "nobias is defined 0 times"),
        ("bias", "rfb", "1", "t", "only subcircuit and mos"),
        ("core", "xbias", "vout", "t", "no terminal vout"),
    ],
)
def test_open_refuses_what_is_not_there(subckt, instance, terminal, tag, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.open_terminal(NETLIST, subckt, instance, terminal, tag)


def test_open_refuses_a_tag_used_twice_and_an_unknown_cell():
    text, _ = opened()
    with pytest.raises(bench.BenchError, match="already used"):
        bench.open_terminal(text, "bias", "xsvamp", "inp", "servo")
    with pytest.raises(bench.BenchError, match="no definition of mystery"):
        bench.open_terminal("xa a b mystery\n", bench.TOP, "xa", "a", "t")


EXTRACTED = """* a drawn bias, each finger its own device, one drawn the other way round
.subckt bias ib en vref vdd vss
X0 ib sv vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X1 vss sv ib vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X2 sv sv vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X3 sv vss sky130_fd_pr__cap_mim_m3_1 l=36 w=36
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
C0 sv vss 1f
.ends bias
"""


def test_open_net_opens_every_gate_on_the_net():
    text, brk = bench.open_net(EXTRACTED, "bias", "sv", "g", "servo")
    assert brk == bench.Break("sv", "brk_servo", "vbrk_servo", "ibrk_servo")
    bias = block(text, "bias")
    assert "X0 ib brk_servo vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1" in bias
    assert "X1 vss brk_servo ib vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1" in bias
    assert "X2 sv brk_servo vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1" in bias
    assert "X3 sv vss sky130_fd_pr__cap_mim_m3_1 l=36 w=36" in bias
    assert "C0 sv vss 1f" in bias
    assert bias[-3:] == ["vbrk_servo sv brk_servo dc 0 ac 0", "ibrk_servo 0 sv dc 0 ac 0", ".ends bias"]


def test_open_net_on_a_schematic_matches_open_terminal():
    assert bench.open_net(NETLIST, "bias", "sv", "g", "servo") == opened()


def test_open_net_refuses_a_net_without_the_terminal():
    with pytest.raises(bench.BenchError, match="no terminal g on ctl in subcircuit bias"):
        bench.open_net(EXTRACTED, "bias", "ctl", "g", "servo")


def test_mos_between_finds_fingers_either_way_round():
    found = bench.mos_between(EXTRACTED, "bias", "sky130_fd_pr__nfet_01v8_lvt", "ib", "sv", "vss")
    assert found == ["x0", "x1"]
    assert bench.mos_between(NETLIST, "bias", "sky130_fd_pr__nfet_01v8", "ib", "sv", "vss") == ["xsvdrv"]
    with pytest.raises(bench.BenchError, match="no sky130_fd_pr__pfet_01v8_lvt from ib to vss"):
        bench.mos_between(EXTRACTED, "bias", "sky130_fd_pr__pfet_01v8_lvt", "ib", "sv", "vss")


def test_probe_names_from_the_top_level():
    text, brk = opened()
    seen = text + TESTBENCH
    chain = bench.instance_chain(seen, "bias")
    assert chain == [("xdut", "core"), ("xbias", "bias")]
    names = bench.probe(seen, chain, brk)
    assert names == bench.Break("xdut.xbias.sv", "xdut.xbias.brk_servo", "v.xdut.xbias.vbrk_servo",
                                "i.xdut.xbias.ibrk_servo")
    # a driving net that is a port resolves to the net outside
    text, brk = bench.open_terminal(NETLIST, "bias", "xsvamp", "inp", "ref")
    seen = text + TESTBENCH
    assert bench.probe(seen, bench.instance_chain(seen, "bias"), brk).drive == "xdut.vref"


def test_instance_chain_refuses_two_copies():
    with pytest.raises(bench.BenchError, match="instanced 2 times"):
        bench.instance_chain(NETLIST + TESTBENCH + "xdut2 a b c d e core\n", "bias")


# the return ratio

def test_double_injection_of_a_loaded_loop():
    # gain A behind Ro into a load RL || CL, which draws current: T = A ZL / (ZL + Ro)
    freq = np.logspace(3, 9, 61)
    s = 2j * math.pi * freq
    gain = 100 / (1 + s / (2 * math.pi * 1e6))
    ro, zl = 1e3, 1 / (1 / 2e3 + s * 1e-12)
    expected = gain * zl / (zl + ro)
    tv = gain + ro / zl
    ti = (1 + gain) * zl / ro
    assert np.allclose(double_injection(tv, ti), expected, rtol=1e-12)
    assert not np.allclose(tv, expected, rtol=0.1)


def test_double_injection_equals_tv_with_a_gate_load():
    tv = np.array([10 + 5j, -3 + 1j])
    ti = np.array([1e12, 1e12])
    assert np.allclose(double_injection(tv, ti), tv, rtol=1e-9)


def test_current_return_and_bad_input():
    assert current_return([0.25]) == pytest.approx([3.0])
    with pytest.raises(MeasureError, match="no current"):
        current_return([0.5, 0.0])
    with pytest.raises(MeasureError, match="non-finite"):
        double_injection([1.0, np.nan], [1.0, 1.0])
    with pytest.raises(MeasureError, match="vanishes"):
        double_injection([-1.0], [-1.0])
    with pytest.raises(MeasureError, match="points"):
        double_injection([1.0, 2.0], [1.0])


def write_ac(path, freq, values):
    path.write_text("".join(f" {f:.8e} {v.real:.8e} {v.imag:.8e}\n" for f, v in zip(freq, values)))


@pytest.fixture
def loop_files(tmp_path):
    freq = np.logspace(5, 9, 9)
    write_ac(tmp_path / "v.txt", freq, np.full(9, 10.5 + 0j))
    write_ac(tmp_path / "i.txt", freq, np.full(9, 1 / 23 + 0j))
    return SimpleNamespace(dir=tmp_path), freq


def test_read_injection(loop_files):
    corner, freq = loop_files
    read, tv, gain = bench.read_injection(corner, "v.txt", "i.txt")
    assert np.allclose(read, freq)
    assert np.allclose(tv, 10.5)
    assert np.allclose(gain, 10 * 2 / 3)


def test_read_injection_fails_on_bad_files(loop_files):
    corner, freq = loop_files
    text = (corner.dir / "i.txt").read_text().splitlines()
    text[4] = text[4].replace("e-02", "e-O2")
    (corner.dir / "garbled.txt").write_text("\n".join(text))
    with pytest.raises(MeasureError, match="line 5: .* is not a number"):
        bench.read_injection(corner, "v.txt", "garbled.txt")
    shutil.copy(CASES / "garbled.txt", corner.dir / "two.txt")
    with pytest.raises(MeasureError, match="expected 3 columns"):
        bench.read_injection(corner, "two.txt", "i.txt")
    with pytest.raises(MeasureError, match="file not found"):
        bench.read_injection(corner, "v.txt", "absent.txt")
    (corner.dir / "empty.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        bench.read_injection(corner, "empty.txt", "i.txt")
    write_ac(corner.dir / "short.txt", freq[:-1], np.full(8, 0.5 + 0j))
    with pytest.raises(MeasureError, match="frequencies differ"):
        bench.read_injection(corner, "v.txt", "short.txt")
    write_ac(corner.dir / "zero.txt", freq, np.zeros(9, dtype=complex))
    with pytest.raises(MeasureError, match="no current"):
        bench.read_injection(corner, "v.txt", "zero.txt")


# a differential loop in ngspice: each side's gain A behind Ro into the other side's
# gate, loaded by RL || CL; the common mode has no gain at all
LOOP = """* differential loop
.subckt amp inp inn outp outn
rinp inp 0 2k
cinp inp 0 1p
rinn inn 0 2k
cinn inn 0 1p
ep ep 0 inp inn -5
en en 0 inp inn 5
rop ep outp 1k
ron en outn 1k
.ends amp
xa xp xn xp xn amp
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("weights, gain", [((0.5, -0.5), 10.0), ((0.5, 0.5), 0.0)])
def test_double_injection_in_ngspice(tmp_path, weights, gain):
    text, breaks = LOOP, []
    for terminal in ("inp", "inn"):
        text, brk = bench.open_terminal(text, bench.TOP, "xa", terminal, terminal)
        breaks.append(brk)
    control = bench.injection_control(breaks, weights, "ac dec 10 1k 1g", "v.txt", "i.txt")
    deck = "\n".join([text, ".control", "set wr_singlescale", *control, ".endc", ".end", ""])
    corner = SimpleNamespace(dir=tmp_path)
    bench.run(corner, "loop", deck)
    freq, tv, measured = bench.read_injection(corner, "v.txt", "i.txt")
    zl = 1 / (1 / 2e3 + 2j * math.pi * freq * 1e-12)
    assert np.allclose(measured, gain * zl / (zl + 1e3), rtol=1e-6, atol=1e-6)
    # voltage injection alone adds Ro / ZL, which grows with frequency
    assert np.allclose(tv, gain + 1e3 / zl, rtol=1e-6)


# the stab bench's points

def test_every_amplifier_loop_has_the_held_point_at_vc0_and_vc_at_vdd():
    points = {name: (stab.FIXED_VC.get(name), vid) for name, _, vid in stab.POINTS}
    assert points["vc0_held"] == (0.0, 0.2)
    assert points["vc0"] == (0.0, 0.0)
    # None stands for the corner's vdd
    assert points["vcvdd"] == (None, 0.0)
    assert stab.LOOP_POINTS == {"servo": ("5mhz",), "limit": ("vcvdd",)}
    assert "vcvdd" not in stab.UNCHECKED_POINTS


def test_point_figures_give_double_injection_and_on_record_the_difference():
    figures = stab.point_figures("diff1", {"vc0": 52.0, "4mhz": 88.0}, {"vc0": 57.0, "4mhz": 90.0}, record=False)
    assert figures == {"pm_diff1_vc0_deg": 52.0, "pm_diff1_4mhz_deg": 88.0}
    figures = stab.point_figures("diff1", {"vc0": 52.0}, {"vc0": 57.0}, record=True)
    assert figures == {"pm_diff1_vc0_deg": 52.0, "pm_diff1_vc0_vi_deg": 57.0, "dpm_diff1_vc0_deg": -5.0}


def test_log_margins_names_loop_point_and_method(capsys):
    stab.log_margins({("diff2", "vc0_held"): 41.25, ("diff2", "5mhz"): 70.5},
                     {("diff2", "vc0_held"): 48.0, ("diff2", "5mhz"): 80.0})
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["stab: diff2 at vc0_held: 41.25 deg by double injection, 48.00 deg by voltage injection (-6.75)",
                     "stab: diff2 at 5mhz: 70.50 deg by double injection, 80.00 deg by voltage injection (-9.50)"]


# the operating point that each point's deck starts on

PRINTED = """en = 1.8000000000e+00
m.xdut.xamp1.x0.msky130_fd_pr__nfet_01v8#body = 1.78e-11
xdut.x1p = 6.0968283146e-01
vdd#branch = -3.51e-03
"""


def test_read_nodes_keeps_the_nodes_alone(tmp_path):
    (tmp_path / "op.txt").write_text(PRINTED)
    nodes = bench.read_nodes(tmp_path / "op.txt")
    assert nodes == {"en": 1.8, "xdut.x1p": 0.60968283146}
    assert bench.nodeset(nodes).splitlines() == [".nodeset v(en)=1.8", ".nodeset v(xdut.x1p)=0.6096828315"]


@pytest.mark.parametrize("text, message", [
    ("", "no node voltages"),
    ("vdd#branch = 1e-3\n", "no node voltages"),
    ("en = 1.8\nxdut.x1p 0.6\n", "line 2: not a name = value"),
    ("en = 1.8\nxdut.x1p = O.6\n", "line 2: 'O.6' is not a number"),
    ("en = nan\n", "line 1: 'nan' is not a finite"),
])
def test_read_nodes_refuses_a_garbled_print(tmp_path, text, message):
    (tmp_path / "op.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        bench.read_nodes(tmp_path / "op.txt")
    with pytest.raises(MeasureError, match="file not found"):
        bench.read_nodes(tmp_path / "absent.txt")


def test_check_point_passes_newton_noise_and_catches_another_solution():
    reference = {"a": 0.6, "b": 1.2}
    stab.check_point("5mhz", reference, {"a": 0.6 + 2.3e-3, "b": 1.2 - 4e-6, "c": 0.0})
    with pytest.raises(bench.BenchError, match="b by 20 mV"):
        stab.check_point("5mhz", reference, {"a": 0.6, "b": 1.22})
    with pytest.raises(bench.BenchError, match="b by 20 mV"):
        stab.check_point("5mhz", reference, {"a": 0.6, "b": 1.18})
    with pytest.raises(bench.BenchError, match="node b is missing"):
        stab.check_point("5mhz", reference, {"a": 0.6})


def test_only_the_open_triode_points_go_unchecked():
    assert set(stab.UNCHECKED_POINTS) == {"vc0", "vc0_held"}
    assert set(stab.UNCHECKED_POINTS) <= set(stab.FIXED_VC)


def test_point_control_checks_the_point_before_saving_the_probes():
    brk = bench.Break("xdut.x1p", "xdut.brk_p", "v.xdut.vbrk_p", "i.xdut.ibrk_p")
    lines = stab.point_control("vc0_held", 0.0, 0.2, ["servo"], {"servo": [brk]}).splitlines()
    assert lines[2:7] == ["alter vvc dc = 0.000000", "alter vsp dc = 0.700000", "alter vsn dc = 0.500000",
                          "op", "print all > op_vc0_held_check.txt"]
    assert lines[7] == "save v.xdut.vbrk_p#branch xdut.brk_p xdut.x1p"
    assert "wrdata loop_servo_vc0_held_v.txt tv" in lines
    assert "wrdata loop_servo_vc0_held_i.txt ix" in lines
