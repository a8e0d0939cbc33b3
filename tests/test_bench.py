import math
import sys
from pathlib import Path

import numpy as np
import pytest

from wasp import bench
from wasp.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import stab  # noqa: E402
import tune  # noqa: E402

FREQ = np.logspace(4, np.log10(2e8), 87)


def lowpass(f0, q, gain=1.0):
    w0 = 2 * math.pi * f0
    s = 2j * math.pi * FREQ
    return gain * w0**2 / (s**2 + s * w0 / q + w0**2)


def fit(f0, q=0.7, gain=1.0):
    return {"f0_hz": f0, "q": q, "gain_dc": gain}


def test_phase_crossing_is_f0():
    assert bench.phase_crossing(FREQ, lowpass(5e6, 0.7)) == pytest.approx(5e6, rel=2e-3)
    assert bench.phase_crossing(FREQ, lowpass(2.5e6, 0.6)) == pytest.approx(2.5e6, rel=2e-3)


def test_phase_crossing_needs_a_lowpass():
    with pytest.raises(MeasureError, match="-90"):
        bench.phase_crossing(FREQ, np.ones_like(FREQ, dtype=complex))


def test_fit_recovers_f0_and_q():
    result = bench.fit(FREQ, lowpass(4e6, 0.8, 0.95))
    assert result["f0_hz"] == pytest.approx(4e6, rel=5e-3)
    assert result["q"] == pytest.approx(0.8, rel=5e-3)


def test_crossover_margin_with_outer_loop():
    # an integrator loop inside a two-integrator filter: T = wu/s (1 + wz/s) / (1 + s/wp)
    s = 2j * math.pi * FREQ
    wu, wz, wp = 2 * math.pi * 40e6, 2 * math.pi * 3e6, 2 * math.pi * 120e6
    loop = wu / s * (1 + wz / s) / (1 + s / wp)
    expected = 180 + math.degrees(np.angle(np.interp(1.0, np.abs(loop)[::-1], loop[::-1])))
    assert stab.crossover_margin(FREQ, loop) == pytest.approx(expected, abs=1.5)
    assert 50 < stab.crossover_margin(FREQ, loop) < 75


def test_crossover_margin_sign():
    s = 2j * math.pi * FREQ
    stable = 2 * math.pi * 40e6 / s / (1 + s / (2 * math.pi * 80e6))
    unstable = stable / (1 + s / (2 * math.pi * 20e6)) ** 2 * 4
    assert stab.crossover_margin(FREQ, stable) > 45
    assert stab.crossover_margin(FREQ, unstable) < 0


def test_continuous_span_picks_the_run_around_the_target():
    low_run = [(0.1 * i, fit(1e6 * i), "") for i in range(1, 4)]
    broken = [(0.4, None, "")]
    high_run = [(0.5 + 0.1 * i, fit(4e6 + 1e6 * i), "") for i in range(3)]
    for results in (low_run + broken + high_run, high_run + broken + low_run):
        span = tune.continuous_span(results, 5e6)
        assert [f0 for _, f0 in span] == [4e6, 5e6, 6e6]


def test_continuous_span_stops_where_f0_falls():
    results = [(0.1, fit(3e6), ""), (0.2, fit(5e6), ""), (0.3, fit(4e6), ""), (0.4, fit(7e6), "")]
    assert [f0 for _, f0 in tune.continuous_span(results, 5e6)] == [3e6, 5e6]


def test_continuous_span_rejects_peaking_and_gain():
    results = [(0.1, fit(4e6, q=1.3), ""), (0.2, fit(5e6, gain=0.5), ""), (0.3, fit(6e6), "")]
    assert [f0 for _, f0 in tune.continuous_span(results, 5e6)] == [6e6]
    with pytest.raises(bench.BenchError):
        tune.continuous_span([(0.1, None, "")], 5e6)


def test_vc_for_interpolates_in_log_f0():
    span = [(1.0, 4e6), (1.1, 5e6), (1.2, 7e6)]
    vc, reached = tune.vc_for(span, 6e6)
    assert reached
    assert vc == pytest.approx(1.1 + 0.1 * math.log(6 / 5) / math.log(7 / 5))
    assert tune.vc_for(span, 4e6) == (1.0, True)


def test_vc_for_extrapolates_past_the_top_unreached():
    span = [(1.4, 4e6), (1.5, 5e6)]
    vc, reached = tune.vc_for(span, 6e6)
    assert not reached
    assert vc == pytest.approx(1.5 + 0.1 * math.log(6 / 5) / math.log(5 / 4))


def test_vc_for_refuses_a_short_span_or_a_low_target():
    with pytest.raises(bench.BenchError):
        tune.vc_for([(1.5, 5e6)], 6e6)
    with pytest.raises(bench.BenchError):
        tune.vc_for([(1.4, 5e6), (1.5, 6.5e6)], 4e6)


def test_corner_needs_signoff(tmp_path):
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.Corner({"SIGNOFF_DIR": str(tmp_path)})
    env = {"SIGNOFF_HEADER": str(tmp_path / "absent.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    with pytest.raises(bench.BenchError, match="missing"):
        bench.Corner(env)


def test_report_refuses_a_non_number(capsys):
    bench.report({"q": 0.7})
    assert capsys.readouterr().out == "q = 0.7\n"
    with pytest.raises(bench.BenchError, match="q"):
        bench.report({"q": float("nan")})


def synthetic_fit(vc):
    # usable from 0.93 V; q passes 1.0 near 1.47 V
    if vc < 0.93:
        return None
    return fit(1e6 * math.exp(6 * (vc - 1.1)), q=0.6 + 0.4 * (vc - 0.9) / 0.57)


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_coarse_sweep_and_refinement_match_the_fine_sweep(vdd):
    fine = tune.grid(vdd)
    assert fine[-1] == vdd and fine[1] == 0.02
    full = tune.continuous_span([(vc, synthetic_fit(vc), "") for vc in fine], 5e6)
    coarse = tune.coarse(fine)
    assert len(coarse) < len(fine) / 4
    results = [(vc, synthetic_fit(vc), "") for vc in coarse]
    extra = tune.refinement(fine, coarse, tune.continuous_span(results, 5e6), 6e6)
    assert set(extra) <= set(fine) - set(coarse)
    span = tune.continuous_span(sorted(results + [(vc, synthetic_fit(vc), "") for vc in extra]), 5e6)
    assert span[0] == full[0] and span[-1] == full[-1]
    assert tune.vc_for(span, 6e6) == tune.vc_for(full, 6e6)
    assert tune.vc_for(span, 9e6) == tune.vc_for(full, 9e6)


# f0 of a triode filter just above threshold: log f0 is steeply concave in vc
THRESHOLD = 0.895


def curved_f0(vc):
    return 5e6 * (vc - THRESHOLD) / (0.95 - THRESHOLD)


def fake_sweep(calls, f0_of=curved_f0):
    def sweep(corner, name, circuit_for, vcs, start=""):
        calls.extend(vcs)
        return [(vc, None if f0_of(vc) is None else fit(f0_of(vc)), f"{name}.txt") for vc in vcs]
    return sweep


def plain_false_position(low, high, target, steps):
    for _ in range(steps):
        error_low, error_high = math.log(curved_f0(low) / target), math.log(curved_f0(high) / target)
        vc = low - error_low * (high - low) / (error_high - error_low)
        if abs(curved_f0(vc) / target - 1) < bench.SEARCH_TOLERANCE:
            return vc
        low, high = (vc, high) if curved_f0(vc) < target else (low, vc)
    return None


GRID = [(vc, curved_f0(vc)) for vc in (0.9, 1.0, 1.1)]


@pytest.mark.parametrize("target", [4e6, 5e6, 6e6])
def test_refine_converges_where_plain_false_position_stalls(monkeypatch, target):
    assert plain_false_position(0.9, 1.0, target, bench.SEARCH_STEPS) is None
    calls = []
    monkeypatch.setattr(bench, "sweep", fake_sweep(calls))
    vc, result, path = bench.refine(None, target, GRID, None, "search")
    expected = THRESHOLD + (0.95 - THRESHOLD) * target / 5e6
    assert vc == pytest.approx(expected, abs=2e-4)
    assert result["f0_hz"] == pytest.approx(target, rel=bench.SEARCH_TOLERANCE)
    assert len(calls) <= bench.SEARCH_STEPS
    assert path == f"search_{len(calls) - 1}.txt"


def test_refine_finds_a_falling_f0_in_either_order(monkeypatch):
    points = [(1.0, 7e6), (1.1, 5.5e6), (1.2, 4e6)]
    monkeypatch.setattr(bench, "sweep", fake_sweep([], lambda vc: 7e6 * math.exp(-2.8 * (vc - 1.0))))
    vc = bench.refine(None, 5e6, points[::-1], None, "search")[0]
    assert vc == pytest.approx(1.0 + math.log(7 / 5) / 2.8, abs=bench.SEARCH_TOLERANCE / 2.8)


def test_refine_refuses_a_bad_bracket_or_sweep(monkeypatch):
    monkeypatch.setattr(bench, "sweep", fake_sweep([], lambda vc: None))
    with pytest.raises(bench.BenchError, match="outside the reach"):
        bench.refine(None, 30e6, GRID, None, "search")
    with pytest.raises(bench.BenchError, match="two swept settings"):
        bench.refine(None, 5e6, GRID[:1], None, "search")
    with pytest.raises(bench.BenchError, match="no usable f0"):
        bench.refine(None, 5e6, [(0.9, float("nan"))] + GRID[1:], None, "search")
    with pytest.raises(bench.BenchError, match="no lowpass"):
        bench.refine(None, 5e6, GRID, None, "search")


def test_bracket_keeps_to_the_working_branch():
    # below threshold the fit gave 2.28 GHz at 0.99 V on an ff_cold sample
    points = [(0.99, 2.28e9), (1.09, 0.90e6), (1.19, 3.06e6), (1.29, 7.38e6), (1.39, 9.81e6)]
    assert bench.bracket(5e6, points) == ((1.19, 3.06e6), (1.29, 7.38e6))
    assert bench.bracket(5e6, list(reversed(points))) == ((1.19, 3.06e6), (1.29, 7.38e6))


def test_leaf_schematics_bring_in_the_undrawn_leaves():
    drawn = (bench.ROOT / "circuits" / "ddofa.sp").read_text()
    names = [path.name for path in bench.leaf_schematics(drawn)]
    assert "ddofa.sp" not in names
    assert "bias.sp" in names
    assert not any(name in bench.LEVELS for name in names)


def test_leaf_schematics_refuse_a_file_drawn_in_part(tmp_path):
    (tmp_path / "banks.sp").write_text(".subckt c1_bank top vss\n.ends\n.subckt c2_bank top vss\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.leaf_schematics(".subckt c1_bank top vss\n.ends\n", tmp_path)


def test_resolution_takes_the_steepest_segment_in_range():
    span = [(1.0, 3e6), (1.1, 4.2e6), (1.2, 5e6), (1.3, 5.6e6), (1.4, 6.1e6), (1.5, 6.5e6)]
    step = tune.resolution(span, 4e6, 6e6)
    assert step == pytest.approx(0.01 / (math.log(4.2 / 3) / 0.1))


def test_resolution_refuses_a_span_outside_the_range():
    with pytest.raises(bench.BenchError):
        tune.resolution([(1.0, 1e6), (1.1, 2e6)], 4e6, 6e6)


def jumping_f0(vc):
    # a fitted f0 that steps from 4.83 to 5.04 MHz at 1.2184 V, as a low-Q response's did
    return (4.83e6 if vc < 1.2184 else 5.04e6) * math.exp(8 * (vc - 1.2184))


def test_refine_takes_the_nearer_side_of_a_jump(monkeypatch, capsys):
    monkeypatch.setattr(bench, "sweep", fake_sweep([], jumping_f0))
    points = [(1.2, jumping_f0(1.2)), (1.3, jumping_f0(1.3))]
    vc, result, _ = bench.refine(None, 5e6, points, None, "search")
    assert abs(vc - 1.2184) < bench.JUMP_VC
    assert result["f0_hz"] == pytest.approx(5.04e6, rel=0.01)
    assert "jumps" in capsys.readouterr().err


def test_refine_refuses_a_jump_far_from_the_target(monkeypatch):
    monkeypatch.setattr(bench, "sweep", fake_sweep([], lambda vc: (4e6 if vc < 1.2184 else 6e6)))
    with pytest.raises(bench.BenchError, match="not found"):
        bench.refine(None, 5e6, [(1.2, 4e6), (1.3, 6e6)], None, "search")
