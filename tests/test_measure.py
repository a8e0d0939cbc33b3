import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from wasp.measure import (
    MeasureError,
    attenuation_db,
    first_crossing,
    fit_lowpass,
    gain_db_at,
    hd3_dbc,
    integrate_noise,
    phase_margin,
    read_table,
    settle_error_pct,
    worst,
)

CASES = Path(__file__).parent / "cases"
F0 = 5e6


def lowpass(freq, f0, q, gain):
    w0 = 2 * math.pi * f0
    s = 2j * math.pi * np.asarray(freq)
    return gain * w0**2 / (s**2 + s * w0 / q + w0**2)


def uneven_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# read_table

def test_read_table_wrdata_pairs():
    table = read_table(CASES / "wrdata_two.txt", 4)
    assert table.shape == (4, 4)
    assert table[3, 0] == pytest.approx(3e-9)
    assert table[1, 1] == pytest.approx(0.601)
    assert table[1, 3] == pytest.approx(0.599)


def test_read_table_complex_ac_then_fit():
    table = read_table(CASES / "lowpass_ac.txt", 3)
    fit = fit_lowpass(table[:, 0], table[:, 1] + 1j * table[:, 2])
    assert fit["f0_hz"] == pytest.approx(F0, rel=5e-3)
    assert fit["q"] == pytest.approx(0.707, rel=5e-3)


@pytest.mark.parametrize(
    "name, columns, message",
    [
        ("absent.txt", 2, "absent.txt: file not found"),
        ("empty.txt", 2, "empty.txt: file is empty"),
        ("blank.txt", 2, "blank.txt: file is empty"),
        ("short_row.txt", 4, "short_row.txt, line 3: expected 4 columns, found 3"),
        ("wrdata_two.txt", 2, "wrdata_two.txt, line 1: expected 2 columns, found 4"),
        ("garbled.txt", 2, "garbled.txt, line 2: '6.0l000000e-01' is not a number"),
        ("not_finite.txt", 2, "not_finite.txt, line 3: 'nan' is not a finite number"),
    ],
)
def test_read_table_bad_input(name, columns, message):
    with pytest.raises(MeasureError, match=message.replace(".", r"\.")):
        read_table(CASES / name, columns)


# fit_lowpass

@pytest.mark.parametrize("q, gain", [(0.707, 1.0), (0.6, 0.9), (0.82, -1.0)])
def test_fit_lowpass_recovers_known_filter(q, gain):
    freq = np.logspace(5, math.log10(2 * F0), 40)
    fit = fit_lowpass(freq, lowpass(freq, F0, q, gain))
    assert fit["f0_hz"] == pytest.approx(F0, rel=5e-3)
    assert fit["q"] == pytest.approx(q, rel=5e-3)
    assert fit["gain_dc"] == pytest.approx(gain, rel=5e-3)


def test_fit_lowpass_band_below_f0():
    freq = np.logspace(5, math.log10(0.8 * F0), 30)
    fit = fit_lowpass(freq, lowpass(freq, 4.5e6, 0.75, 1.0))
    assert fit["f0_hz"] == pytest.approx(4.5e6, rel=5e-3)
    assert fit["q"] == pytest.approx(0.75, rel=5e-3)


def test_fit_lowpass_extra_pole_stays_close():
    freq = np.logspace(5, math.log10(2 * F0), 40)
    response = lowpass(freq, F0, 0.707, 1.0) / (1 + 1j * freq / 200e6)
    fit = fit_lowpass(freq, response)
    assert fit["f0_hz"] == pytest.approx(F0, rel=0.03)
    assert fit["q"] == pytest.approx(0.707, rel=0.05)


def test_fit_lowpass_rejects_bad_data():
    freq = np.logspace(5, 7, 20)
    with pytest.raises(MeasureError, match="at least 5 points"):
        fit_lowpass(freq[:4], lowpass(freq[:4], F0, 0.707, 1.0))
    response = lowpass(freq, F0, 0.707, 1.0)
    response[7] = np.nan
    with pytest.raises(MeasureError, match="non-finite value at index 7"):
        fit_lowpass(freq, response)
    with pytest.raises(MeasureError, match="stable lowpass"):
        fit_lowpass(freq, lowpass(freq, F0, -0.707, 1.0))


# gain and attenuation

def test_gain_db_at_interpolates_in_log_frequency():
    freq = np.logspace(5, 8, 61)
    response = lowpass(freq, F0, 1 / math.sqrt(2), 2.0)
    assert gain_db_at(freq, response, F0) == pytest.approx(20 * math.log10(2) - 3.0103, abs=0.01)
    assert gain_db_at(freq, response, 1e5) == pytest.approx(20 * math.log10(2), abs=1e-3)
    with pytest.raises(MeasureError, match="outside the data"):
        gain_db_at(freq, response, 2e8)
    with pytest.raises(MeasureError, match="outside the data"):
        gain_db_at(freq, response, 5e4)


def test_attenuation_of_butterworth_at_four_f0():
    freq = np.logspace(5, 8, 121)
    response = lowpass(freq, F0, 1 / math.sqrt(2), 0.5)
    assert attenuation_db(freq, response, 4 * F0) == pytest.approx(24.1, abs=0.02)
    assert attenuation_db(freq, response, 2 * F0) == pytest.approx(10 * math.log10(17), abs=0.02)


# hd3

def test_hd3_minus_40_dbc_on_uneven_grid():
    tone = 1e6
    time = uneven_time(10.37e-6, 1 / tone / 150, seed=1)
    phase = 2 * math.pi * tone * time
    signal = 0.6 + 0.2 * np.sin(phase) + 0.006 * np.sin(2 * phase + 0.4) + 0.002 * np.sin(3 * phase + 1.1)
    assert hd3_dbc(time, signal, tone, 8) == pytest.approx(-40.0, abs=0.1)


def test_hd3_skips_the_start_of_the_record():
    tone = 1e6
    time = uneven_time(12e-6, 1 / tone / 150, seed=2)
    phase = 2 * math.pi * tone * time
    signal = 0.2 * np.sin(phase) + 0.002 * np.sin(3 * phase)
    signal += np.where(time < 4e-6, 0.05 * np.sin(3 * phase), 0.0)
    assert hd3_dbc(time, signal, tone, 8) == pytest.approx(-40.0, abs=0.1)


def test_hd3_rejects_short_record_and_missing_tone():
    tone = 1e6
    time = uneven_time(5.5e-6, 1 / tone / 150, seed=3)
    signal = 0.2 * np.sin(2 * math.pi * tone * time)
    with pytest.raises(MeasureError, match="shorter than 8 periods"):
        hd3_dbc(time, signal, tone, 8)
    noise = np.random.default_rng(4).normal(0, 1e-3, time.size)
    with pytest.raises(MeasureError, match="no tone"):
        hd3_dbc(time, noise, tone, 4)
    with pytest.raises(MeasureError, match="no tone"):
        hd3_dbc(time, signal + 1e-3 * noise, tone / 2, 2)


# phase margin

def single_pole_loop(freq, unity, pole):
    s = 2j * math.pi * freq
    return 2 * math.pi * unity / s / (1 + s / (2 * math.pi * pole))


@pytest.mark.parametrize("pole", [10e6, 40e6])
def test_phase_margin_integrator_with_pole(pole):
    unity = 10e6
    freq = np.logspace(3, 9, 601)
    ratio = math.sqrt((math.sqrt(1 + 4 * (unity / pole) ** 2) - 1) / 2)
    result = phase_margin(freq, single_pole_loop(freq, unity, pole))
    assert result["ugf_hz"] == pytest.approx(ratio * pole, rel=2e-3)
    assert result["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.1)


def test_phase_margin_unwraps_past_minus_180():
    poles = np.array([1e5, 2e6, 3e6])
    dc_gain = 3000.0
    freq = np.logspace(2, 9, 701)
    loop = dc_gain / np.prod(1 + 1j * freq[:, None] / poles, axis=1)
    crossing = brentq(lambda f: dc_gain / np.prod(np.abs(1 + 1j * f / poles)) - 1, 1e5, 1e9)
    expected = 180 - np.degrees(np.arctan(crossing / poles)).sum()
    result = phase_margin(freq, loop)
    assert expected < 0
    assert result["pm_deg"] == pytest.approx(expected, abs=0.2)
    assert result["ugf_hz"] == pytest.approx(crossing, rel=2e-3)


def test_phase_margin_takes_first_unity_crossing():
    freq = np.array([1e6, 2e6, 4e6, 8e6, 16e6, 32e6])
    magnitude = np.array([4.0, 2.0, 0.5, 2.0, 0.5, 0.1])
    phase = np.radians([-90, -100, -120, -130, -150, -170])
    result = phase_margin(freq, magnitude * np.exp(1j * phase))
    assert result["ugf_hz"] == pytest.approx(2e6 * 2 ** 0.5, rel=1e-6)
    assert result["pm_deg"] == pytest.approx(70.0, abs=1e-6)


def test_phase_margin_rejects_loop_without_crossing():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="never falls to 1"):
        phase_margin(freq, single_pole_loop(freq, 1e9, 1e9))
    with pytest.raises(MeasureError, match="starts below 1"):
        phase_margin(freq, single_pole_loop(freq, 1e2, 1e9))


# noise

def test_integrate_white_noise():
    freq = np.logspace(3, 8, 51)
    density = np.full(freq.size, 20e-9)
    rms = integrate_noise(freq, density, 10e3, 5e6)
    assert rms == pytest.approx(20e-9 * math.sqrt(5e6 - 10e3), rel=1e-6)


def test_integrate_flicker_and_rising_noise():
    freq = np.logspace(3, 8, 26)
    flicker = 1e-6 / np.sqrt(freq)
    assert integrate_noise(freq, flicker, 10e3, 5e6) == pytest.approx(1e-6 * math.sqrt(math.log(500)), rel=1e-6)
    rising = 1e-12 * freq
    expected = 1e-12 * math.sqrt((5e6**3 - 10e3**3) / 3)
    assert integrate_noise(freq, rising, 10e3, 5e6) == pytest.approx(expected, rel=1e-6)


def test_integrate_noise_rejects_band_outside_data():
    freq = np.logspace(4, 7, 31)
    density = np.full(freq.size, 1e-9)
    with pytest.raises(MeasureError, match="not inside the data"):
        integrate_noise(freq, density, 1e3, 5e6)
    with pytest.raises(MeasureError, match="not inside the data"):
        integrate_noise(freq, density, 1e4, 2e7)


# crossings

def test_first_crossing_rise_and_fall():
    time = np.linspace(0, 4e-6, 401)
    pulse = np.interp(time, [0, 1e-6, 1.2e-6, 3e-6, 3.4e-6, 4e-6], [0, 0, 1.8, 1.8, 0, 0])
    assert first_crossing(time, pulse, 0.9, "rise") == pytest.approx(1.1e-6, rel=1e-6)
    assert first_crossing(time, pulse, 0.9, "fall") == pytest.approx(3.2e-6, rel=1e-6)
    dip = 1.8 - pulse
    assert first_crossing(time, dip, 0.9, "fall") == pytest.approx(1.1e-6, rel=1e-6)
    assert first_crossing(time, dip, 0.9, "rise") == pytest.approx(3.2e-6, rel=1e-6)


@pytest.mark.parametrize("slow_first", [True, False])
def test_first_crossing_takes_earlier_of_two(slow_first):
    time = np.linspace(0, 10e-6, 1001)
    slow = [0, 0, 1, 1]
    fast = [0, 0, 2, 2]
    first, second = (slow, fast) if slow_first else (fast, slow)
    signal = np.interp(time, [0, 1e-6, 3e-6, 4e-6], first)
    signal = np.where(time < 5e-6, signal, np.interp(time, [5e-6, 6e-6, 6.5e-6, 10e-6], second))
    expected = 1e-6 + 0.5 / (first[2] / 2e-6)
    assert first_crossing(time, signal, 0.5, "rise") == pytest.approx(expected, rel=1e-6)


def test_first_crossing_rejects_missing_edge():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="never crosses"):
        first_crossing(time, time * 1e6, 0.5, "fall")
    with pytest.raises(MeasureError, match="direction"):
        first_crossing(time, time * 1e6, 0.5, "up")


# settling

@pytest.mark.parametrize("final", [0.2, -0.2])
def test_settle_error_of_exponential(final):
    tau = 100e-9
    time = uneven_time(1e-6, 2e-9, seed=5)
    signal = final * (1 - np.exp(-time / tau))
    assert settle_error_pct(time, signal, 460e-9, final) == pytest.approx(100 * math.exp(-4.6), rel=2e-3)


def test_settle_error_ignores_overshoot_before_start():
    time = np.linspace(0, 2e-6, 2001)
    signal = 0.2 + 0.1 * np.exp(-time / 100e-9) * np.cos(2 * math.pi * 5e6 * time)
    t_from = 1e-6
    expected = 50 * np.max(np.abs(np.exp(-time / 100e-9) * np.cos(2 * math.pi * 5e6 * time))[time >= t_from])
    assert settle_error_pct(time, signal, t_from, 0.2) == pytest.approx(expected, rel=1e-3)
    assert settle_error_pct(time, signal, t_from, 0.2) < 0.01


def test_settle_error_rejects_bad_arguments():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="beyond the record"):
        settle_error_pct(time, time, 2e-6, 1.0)
    with pytest.raises(MeasureError, match="nonzero"):
        settle_error_pct(time, time, 0.5e-6, 0.0)


# worst

@pytest.mark.parametrize(
    "values, kind, expected",
    [
        ({"vc_low": 58.0, "vc_high": 61.5}, "min", ("vc_low", 58.0)),
        ({"vc_low": 61.5, "vc_high": 58.0}, "min", ("vc_high", 58.0)),
        ({"tt": -52.0, "ff_cold": -44.0}, "max", ("ff_cold", -44.0)),
        ({"tt": -44.0, "ff_cold": -52.0}, "max", ("tt", -44.0)),
    ],
)
def test_worst_picks_either_order(values, kind, expected):
    assert worst(values, kind) == expected


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError, match="no values"):
        worst({}, "min")
    with pytest.raises(MeasureError, match="'ss_hot' is not finite"):
        worst({"tt": 60.0, "ss_hot": float("nan")}, "min")
    with pytest.raises(MeasureError, match="kind"):
        worst({"tt": 60.0}, "lowest")
