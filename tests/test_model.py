import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from wasp import bench, model
from wasp.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

C1 = 30e-12
C2 = 40e-12
BOLTZMANN_300K = 4 * 1.380649e-23 * 300.0


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def linear_triode(k=2e-3, vg0=1.0):
    # a knee far below a millivolt and no theta leave g = K (VG - VG0)
    return model.Triode(k, vg0, 0.0, 1e-6)


def ideal_filter(triode, temp=27.0):
    amplifier = model.Amplifier(1e6, 1e15, 1e15, 1e15, 1e16, 0.0, 0.0, 0.0,
                                np.array([1.0, 1e12]), np.full(2, 1e-30))
    return model.Filter(triode, amplifier, model.SeriesRC(0.0, C1),
                        model.SplitBank(0.25 * C2, model.SeriesRC(0.0, 0.75 * C2)),
                        model.SeriesRC(0.0, 0.0), model.Loads(0.0, 0.0, 0.0), temp=temp)


def test_ideal_filter_is_the_rc_pair():
    triode = linear_triode()
    filter_model = ideal_filter(triode)
    vc = 1.5
    r = 1 / triode.conductance(vc)
    freq = np.logspace(4, 8, 41)
    s = 2j * np.pi * freq
    expected = 1 / (1 + s * r * C1 + s**2 * r * r * C1 * C2 / 3)
    assert np.allclose(filter_model.response(freq, vc), expected, rtol=1e-6)
    result = filter_model.f0_q(vc)
    assert result["f0_hz"] == pytest.approx(1 / (2 * math.pi * r * math.sqrt(C1 * C2 / 3)), rel=1e-4)
    assert result["q"] == pytest.approx(math.sqrt(C2 / (3 * C1)), rel=1e-4)


def test_doubling_k_halves_r():
    single, double = linear_triode(2e-3), linear_triode(4e-3)
    for vg in (1.2, 1.5, 1.8):
        assert 1 / double.conductance(vg) == pytest.approx(0.5 / single.conductance(vg), rel=1e-9)
    f0_single = ideal_filter(single).f0_q(1.3)["f0_hz"]
    f0_double = ideal_filter(double).f0_q(1.3)["f0_hz"]
    assert f0_double == pytest.approx(2 * f0_single, rel=1e-4)


def test_vc_for_inverts_f0():
    filter_model = ideal_filter(linear_triode())
    vc = filter_model.vc_for(5e6, 1.05, 1.8)
    assert filter_model.f0_q(vc)["f0_hz"] == pytest.approx(5e6, rel=1e-3)
    with pytest.raises(model.ModelError):
        filter_model.vc_for(500e6, 1.05, 1.8)


def synthetic_sweep(triode, level=0.0):
    gate = np.arange(0.0, 1.8001, 0.005)
    # leakage floor under the channel, as a real sweep has
    return gate, triode.conductance(gate, level) + 1e-9


def test_triode_fit_recovers_k_vg0_theta():
    known = model.Triode(3.2e-3, 1.05, 0.25, 0.045)
    gate, conductance = synthetic_sweep(known)
    fitted = model.fit_triode(gate, conductance)
    assert fitted.k == pytest.approx(known.k, rel=0.01)
    assert fitted.vg0 == pytest.approx(known.vg0, abs=0.002)
    assert fitted.theta == pytest.approx(known.theta, rel=0.05)
    assert fitted.knee == pytest.approx(known.knee, rel=0.05)


def test_level_fit_recovers_the_threshold_shift():
    known = model.Triode(3.2e-3, 1.05, 0.25, 0.045, shift=1.2, curvature=-0.3)
    levels = (-0.1, -0.05, 0.0, 0.05, 0.1)
    sweeps = [synthetic_sweep(known, level) for level in levels]
    gate = sweeps[0][0]
    fitted = model.fit_triode(gate, sweeps[2][1])
    fitted = model.fit_level(fitted, gate, levels, [g for _, g in sweeps])
    assert fitted.shift == pytest.approx(1.2, rel=0.02)
    assert fitted.curvature == pytest.approx(-0.3, abs=0.05)
    assert fitted.vg0 == pytest.approx(1.05, abs=0.002)


def test_pair_third_harmonic_is_the_theta_curvature():
    # g = K u / (1 + theta u), u = VG - VG0 - level: the pair keeps g2 = -K theta / (1 + theta u)^3,
    # and g2 m^2 d / 4 at three times the tone
    triode = model.Triode(3e-3, 1.0, 0.3, 1e-6)
    filter_model = ideal_filter(triode)
    u, mean, across = 0.3, 0.01, 0.003j
    g2 = -3e-3 * 0.3 / (1 + 0.3 * u) ** 3
    current = filter_model.pair_third_harmonic(1.0 + u, mean, across)
    assert current == pytest.approx(g2 * mean**2 * across / 4, rel=1e-3)
    # a linear triode's pair makes none
    assert abs(ideal_filter(linear_triode()).pair_third_harmonic(1.5, mean, across)) < 1e-15


def held_filter(triode, hold):
    amplifier = model.Amplifier(1e6, 1e15, 1e15, 1e15, 1e16, 0.0, 0.0, 0.0,
                                np.array([1.0, 1e12]), np.full(2, 1e-30), np.full(2, 1e-30),
                                np.array([1.0, 1e12]), np.full(2, hold, dtype=complex))
    return model.Filter(triode, amplifier, model.SeriesRC(0.0, C1),
                        model.SplitBank(0.25 * C2, model.SeriesRC(0.0, 0.75 * C2)),
                        model.SeriesRC(0.0, 0.0), model.Loads(0.0, 0.0, 0.0))


def test_common_mode_third_harmonic_is_the_held_second():
    # with a linear law g = K (VG - VG0 - level), g' = -K: the pair's second harmonic
    # g' M D / 2 leaves A2 = -I2 / (Gh + g) across it and A2 / 2 on its mean
    k, hold = 3e-3, 2e-3
    filter_model = held_filter(model.Triode(k, 1.0, 0.0, 1e-6), hold)
    vg, mean, across = 1.3, 0.1, 0.02j
    conductance = k * 0.3
    across_second = -(-k) * mean * across / 2 / (hold + conductance)
    expected = -k / 2 * (mean * across_second + across_second / 2 * across)
    current = filter_model.common_mode_third_harmonic(vg, 1e6, mean, across)
    assert current == pytest.approx(expected, rel=1e-6)
    # a hold that pins the x common mode leaves none
    pinned = held_filter(model.Triode(k, 1.0, 0.0, 1e-6), 1e6)
    assert abs(pinned.common_mode_third_harmonic(vg, 1e6, mean, across)) < 1e-6 * abs(current)


def test_hold_outside_its_band_fails():
    filter_model = held_filter(model.Triode(3e-3, 1.0, 0.0, 1e-6), 2e-3)
    with pytest.raises(model.ModelError):
        filter_model.amplifier.hold([1e13])


def test_hd3_rises_12_db_per_doubling():
    filter_model = ideal_filter(model.Triode(3e-3, 1.0, 0.3, 1e-6))
    small = filter_model.hd3_dbc(1.3, 1e6, 0.02)
    large = filter_model.hd3_dbc(1.3, 1e6, 0.04)
    assert large - small == pytest.approx(20 * math.log10(4), abs=0.01)
    assert -90 < filter_model.hd3_dbc(1.3, 1e6, 0.4) < -40


def test_input_noise_at_low_frequency_is_rf_alone():
    # with ideal amplifiers, Rf's two devices refer 2 x 4kT R to the input well below f0
    triode = linear_triode()
    filter_model = ideal_filter(triode, temp=300.0 - model.CELSIUS)
    vc = 1.5
    r = 1 / triode.conductance(vc)
    density = filter_model.input_noise(np.array([100.0]), vc)[0]
    assert density == pytest.approx(math.sqrt(2 * BOLTZMANN_300K * r), rel=1e-3)


def test_transconductance_fit_recovers_poles():
    amplifier = model.Amplifier(0.3, 60e3, 20e6, 100e6, 200e6, 0.0, 0.0, 0.0)
    freq = np.logspace(4, np.log10(5e8), 60)
    fitted = model.fit_transconductance(freq, amplifier.transconductance(freq))
    assert fitted == pytest.approx((0.3, 60e3, 20e6, 100e6, 200e6), rel=1e-3)


def test_series_rc_fit():
    freq = np.logspace(5, 8, 31)
    impedance = 100 + 1 / (2j * np.pi * freq * 30e-12)
    rc = model.fit_series_rc(freq, impedance)
    assert rc.resistance == pytest.approx(100, rel=1e-9)
    assert rc.capacitance == pytest.approx(30e-12, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.fit_series_rc(freq, -impedance)


def split_impedance(freq, direct=17e-12, resistance=360.0, capacitance=51e-12):
    s = 2j * np.pi * freq
    return 1 / (s * direct + s * capacitance / (1 + s * resistance * capacitance))


def test_split_bank_fit():
    freq = np.logspace(5, 8, 61)
    bank = model.fit_split_bank(freq, split_impedance(freq))
    assert bank.direct == pytest.approx(17e-12, rel=1e-6)
    assert bank.lead.resistance == pytest.approx(360.0, rel=1e-6)
    assert bank.lead.capacitance == pytest.approx(51e-12, rel=1e-6)
    assert bank.capacitance == pytest.approx(68e-12, rel=1e-6)
    # the two parts swapped in size come back swapped, not averaged
    swapped = model.fit_split_bank(freq, split_impedance(freq, 51e-12, 360.0, 17e-12))
    assert swapped.direct == pytest.approx(51e-12, rel=1e-6)
    assert swapped.lead.capacitance == pytest.approx(17e-12, rel=1e-6)


def test_bank_without_a_direct_part_fits():
    freq = np.logspace(5, 8, 61)
    bank = model.fit_split_bank(freq, 100 + 1 / (2j * np.pi * freq * 30e-12))
    assert bank.direct < 1e-3 * 30e-12
    assert bank.lead.resistance == pytest.approx(100, rel=1e-3)
    assert bank.capacitance == pytest.approx(30e-12, rel=1e-3)


@pytest.mark.parametrize("impedance", [
    lambda freq: 1 / (2j * np.pi * freq * 68e-12),
    lambda freq: -split_impedance(freq),
    lambda freq: split_impedance(freq) * (1 + 0.2 * np.sin(np.arange(freq.size))),
    lambda freq: np.full(freq.size, np.nan),
])
def test_bad_split_bank_fails(impedance):
    freq = np.logspace(5, 8, 61)
    with pytest.raises(model.ModelError):
        model.fit_split_bank(freq, impedance(freq))


def test_split_lead_noise_is_its_resistor_alone():
    # the direct part is noiseless: far above the lead's zero the current is 4kT / Rb
    bank = model.SplitBank(17e-12, model.SeriesRC(360.0, 51e-12))
    freq = np.array([10e9])
    assert bank.noise_current(freq, BOLTZMANN_300K)[0] == pytest.approx(BOLTZMANN_300K / 360.0, rel=1e-3)
    low = bank.noise_current(np.array([1e3]), BOLTZMANN_300K)[0]
    assert low == pytest.approx(BOLTZMANN_300K * 360.0 * (2 * math.pi * 1e3 * 51e-12) ** 2, rel=1e-3)


@pytest.mark.parametrize("gate, conductance", [
    (np.arange(20) * 0.1, np.full(20, np.nan)),
    (np.arange(20) * 0.1, np.arange(19) * 1e-4),
    (np.arange(20) * 0.1, np.zeros(20)),
    (np.arange(20)[::-1] * 0.1, np.arange(20) * 1e-4),
    (np.arange(20) * 0.1, np.sin(np.arange(20)) * 1e-3 + 2e-3),
])
def test_bad_triode_sweep_fails(gate, conductance):
    with pytest.raises(model.ModelError):
        model.fit_triode(gate, conductance)


def test_real_transconductance_fails():
    freq = np.logspace(4, 8, 40)
    with pytest.raises(model.ModelError):
        model.fit_transconductance(freq, np.ones(40))


def test_noise_outside_its_band_fails():
    amplifier = model.Amplifier(0.3, 60e3, 20e6, 100e6, 200e6, 0.0, 0.0, 0.0,
                                np.array([1e4, 5e7]), np.array([1e-7, 5e-8]))
    assert amplifier.input_noise(np.array([1e4, 5e7])) == pytest.approx([1e-7, 5e-8])
    with pytest.raises(model.ModelError):
        amplifier.input_noise(np.array([1e3]))


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "not_finite.txt", "short_row.txt", "absent.txt"])
def test_missing_or_garbled_block_result_fails(tmp_path, name):
    module = load_bench()
    for index in range(len(module.LEVELS)):
        source = CASES / name
        if source.exists():
            (tmp_path / f"triode_{index}.txt").write_text(source.read_text())
    with pytest.raises(MeasureError):
        module.build_triode(SimpleNamespace(dir=tmp_path))


def test_unprinted_level_fails():
    module = load_bench()
    assert module.values("z_level = 1.5e-02\nx_hold = -2e-3\n", ("z_level", "x_hold")) == {
        "z_level": 0.015, "x_hold": -0.002}
    with pytest.raises(bench.BenchError):
        module.values("z_level = 1.5e-02\n", ("z_level", "x_hold"))
    with pytest.raises(bench.BenchError):
        module.values("z_level = nan-ish\nx_hold = 0\n", ("z_level", "x_hold"))


def test_capacitor_values_from_the_netlists():
    module = load_bench()
    assert module.capacitor("benches/radio.sp", "clp") == pytest.approx(1e-12)
    assert module.capacitor("circuits/wasp_core.sp", "cwx1p") == pytest.approx(50e-15)
    with pytest.raises(bench.BenchError):
        module.capacitor("circuits/wasp_core.sp", "cnothere")
