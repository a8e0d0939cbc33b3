import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares


class MeasureError(ValueError):
    pass


def _vector(values, name, where, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{where}: {name} is not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{where}: {name} must be one-dimensional, got shape {array.shape}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{where}: {name} has a non-finite value at index {bad[0]}")
    return array


def _pair(x_values, y_values, x_name, y_name, where, y_dtype=float, minimum=2):
    x = _vector(x_values, x_name, where)
    y = _vector(y_values, y_name, where, y_dtype)
    if x.size != y.size:
        raise MeasureError(f"{where}: {x_name} has {x.size} points but {y_name} has {y.size}")
    if x.size < minimum:
        raise MeasureError(f"{where}: needs at least {minimum} points, got {x.size}")
    return x, y


def _frequency_pair(freq_hz, response, where, dtype=complex, minimum=2):
    freq, values = _pair(freq_hz, response, "freq_hz", "response", where, dtype, minimum)
    if freq[0] <= 0:
        raise MeasureError(f"{where}: frequencies must be positive, got {freq[0]:g} Hz at index 0")
    step = np.flatnonzero(np.diff(freq) <= 0)
    if step.size:
        raise MeasureError(f"{where}: frequencies must rise strictly, not at index {step[0] + 1}")
    return freq, values


def _time_pair(time_s, signal, where):
    time, values = _pair(time_s, signal, "time_s", "signal", where)
    step = np.flatnonzero(np.diff(time) < 0)
    if step.size:
        raise MeasureError(f"{where}: time runs backwards at index {step[0] + 1}")
    if time[-1] <= time[0]:
        raise MeasureError(f"{where}: the record spans no time")
    return time, values


def _inside(value, low, high):
    margin = 1e-9 * (high - low)
    return low - margin <= value <= high + margin


def read_table(path, columns):
    path = Path(path)
    if not isinstance(columns, (int, np.integer)) or columns < 1:
        raise MeasureError(f"{path}: column count must be a positive integer, got {columns!r}")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise MeasureError(f"{path}, line {number}: expected {columns} columns, found {len(tokens)}")
        row = []
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise MeasureError(f"{path}, line {number}: '{token}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: '{token}' is not a finite number")
            row.append(value)
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: file is empty")
    return np.array(rows, dtype=float)


def _lowpass_model(s, w0, q, gain):
    return gain * w0**2 / (s**2 + s * w0 / q + w0**2)


def fit_lowpass(freq_hz, response):
    where = "fit_lowpass"
    freq, data = _frequency_pair(freq_hz, response, where, minimum=5)
    magnitude = np.abs(data)
    if np.any(magnitude == 0):
        raise MeasureError(f"{where}: response is zero at index {np.flatnonzero(magnitude == 0)[0]}")

    # linear start (levy), scaled to the band centre
    w_ref = 2 * math.pi * math.sqrt(freq[0] * freq[-1])
    u = 1j * 2 * math.pi * freq / w_ref
    weight = 1 / (magnitude * (1 + np.abs(u) ** 2))
    columns = np.column_stack([data * u, data, -np.ones_like(data)]) * weight[:, None]
    target = -data * u**2 * weight
    matrix = np.vstack([columns.real, columns.imag])
    rhs = np.concatenate([target.real, target.imag])
    (damping, w0_squared, numerator), *_ = np.linalg.lstsq(matrix, rhs, rcond=None)
    if w0_squared <= 0 or damping <= 0:
        raise MeasureError(
            f"{where}: data do not look like a stable lowpass "
            f"(linear start gives w0^2 = {w0_squared:.3g}, w0/Q = {damping:.3g} in band units)"
        )
    w0_start = math.sqrt(w0_squared)
    start = [w0_start, w0_start / damping, numerator / w0_squared]

    def residual(parameters):
        w0, q, gain = parameters
        error = (_lowpass_model(u, w0, q, gain) - data) / magnitude
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=500)
    if not result.success:
        raise MeasureError(f"{where}: fit did not converge ({result.message})")
    w0, q, gain = result.x
    if w0 <= 0 or q <= 0:
        raise MeasureError(f"{where}: fit gives a non-physical answer (f0 scale {w0:.3g}, Q {q:.3g})")
    return {
        "f0_hz": float(w0 * w_ref / (2 * math.pi)),
        "q": float(q),
        "gain_dc": float(gain),
        "residual": float(math.sqrt(np.mean(result.fun**2))),
    }


def _gain_db(freq, magnitude, at_hz, where):
    if not _inside(at_hz, freq[0], freq[-1]):
        raise MeasureError(f"{where}: {at_hz:g} Hz lies outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    zero = np.flatnonzero(magnitude == 0)
    if zero.size:
        raise MeasureError(f"{where}: response is zero at index {zero[0]}")
    at = min(max(at_hz, freq[0]), freq[-1])
    return float(np.interp(math.log10(at), np.log10(freq), 20 * np.log10(magnitude)))


def gain_db_at(freq_hz, response, at_hz):
    freq, data = _frequency_pair(freq_hz, response, "gain_db_at")
    return _gain_db(freq, np.abs(data), at_hz, "gain_db_at")


def attenuation_db(freq_hz, response, at_hz):
    freq, data = _frequency_pair(freq_hz, response, "attenuation_db")
    magnitude = np.abs(data)
    reference = _gain_db(freq, magnitude, freq[0], "attenuation_db")
    return reference - _gain_db(freq, magnitude, at_hz, "attenuation_db")


def hd3_dbc(time_s, signal, tone_hz, periods):
    where = "hd3_dbc"
    time, values = _time_pair(time_s, signal, where)
    if not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"{where}: periods must be a positive integer, got {periods!r}")
    if not (math.isfinite(tone_hz) and tone_hz > 0):
        raise MeasureError(f"{where}: tone must be a positive frequency, got {tone_hz!r}")
    span = periods / tone_hz
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(
            f"{where}: record of {time[-1] - time[0]:.4g} s is shorter than "
            f"{periods} periods of {tone_hz:g} Hz ({span:.4g} s)"
        )

    # ngspice repeats time points at breakpoints, which the spline cannot take
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, values = time[keep], values[keep]
    first = max(np.searchsorted(time, start, side="right") - 2, 0)
    window_time, window_values = time[first:], values[first:]
    per_period = max(64, math.ceil(window_time.size / periods))
    count = per_period * periods
    grid = start + span * np.arange(count) / count
    resampled = CubicSpline(window_time, window_values)(np.clip(grid, window_time[0], window_time[-1]))

    spectrum = np.abs(np.fft.rfft(resampled - resampled.mean()))
    fundamental = spectrum[periods]
    third = spectrum[3 * periods]
    # tone must stand 20 dB over the median bin
    others = np.delete(spectrum[1:], periods - 1)
    floor = float(np.median(others)) if others.size else 0.0
    if fundamental == 0 or fundamental <= 10 * floor:
        raise MeasureError(
            f"{where}: no tone at {tone_hz:g} Hz "
            f"(fundamental {fundamental:.3g}, noise floor {floor:.3g} per bin)"
        )
    # a clean tone has no third at all, so clamp it to rounding level to keep the figure finite
    third = max(third, np.finfo(float).eps * fundamental)
    return float(20 * math.log10(third / fundamental))


def phase_margin(freq_hz, loop_gain):
    where = "phase_margin"
    freq, gain = _frequency_pair(freq_hz, loop_gain, where)
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasureError(f"{where}: |T| starts below 1 ({magnitude[0]:.3g} at {freq[0]:g} Hz)")
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if not falls.size:
        raise MeasureError(f"{where}: |T| never falls to 1 (lowest {magnitude.min():.3g} up to {freq[-1]:g} Hz)")
    index = falls[0]

    log_freq = np.log10(freq[index : index + 2])
    log_magnitude = np.log10(magnitude[index : index + 2])
    fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
    phase = np.unwrap(np.angle(gain))[index : index + 2]
    crossing_phase = phase[0] + fraction * (phase[1] - phase[0])
    return {
        "pm_deg": float(180 + math.degrees(crossing_phase)),
        "ugf_hz": float(10 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))),
    }


def current_return(ix):
    """Ti of a current injection: ix is the share of the injected current that flows into
    the opened terminal, and the rest returns through the driving side."""
    share = _vector(ix, "ix", "current_return", complex)
    zero = np.flatnonzero(share == 0)
    if zero.size:
        raise MeasureError(f"current_return: no current flows into the load at index {zero[0]}")
    return (1 - share) / share


def double_injection(tv, ti):
    """The return ratio from a voltage and a current injection at one break (Middlebrook),
    T = (Tv Ti - 1) / (Tv + Ti + 2), exact whatever the load draws."""
    where = "double_injection"
    tv = _vector(tv, "tv", where, complex)
    ti = _vector(ti, "ti", where, complex)
    if tv.size != ti.size or not tv.size:
        raise MeasureError(f"{where}: tv has {tv.size} points but ti has {ti.size}")
    denominator = tv + ti + 2
    zero = np.flatnonzero(denominator == 0)
    if zero.size:
        raise MeasureError(f"{where}: Tv + Ti + 2 vanishes at index {zero[0]}")
    return (tv * ti - 1) / denominator


def _band_power(f_a, f_b, s_a, s_b):
    if s_a <= 0 or s_b <= 0:
        return 0.5 * (s_a + s_b) * (f_b - f_a)
    exponent = math.log(s_b / s_a) / math.log(f_b / f_a)
    if abs(exponent + 1) < 1e-9:
        return s_a * f_a * math.log(f_b / f_a)
    return s_a * f_a / (exponent + 1) * ((f_b / f_a) ** (exponent + 1) - 1)


def _loglog(freq, power, at):
    index = min(max(np.searchsorted(freq, at) - 1, 0), freq.size - 2)
    f_a, f_b = freq[index], freq[index + 1]
    s_a, s_b = power[index], power[index + 1]
    if s_a <= 0 or s_b <= 0:
        return s_a + (s_b - s_a) * (at - f_a) / (f_b - f_a)
    return s_a * (s_b / s_a) ** (math.log(at / f_a) / math.log(f_b / f_a))


def integrate_noise(freq_hz, density, f_low, f_high):
    where = "integrate_noise"
    freq, values = _frequency_pair(freq_hz, density, where, dtype=float)
    negative = np.flatnonzero(values < 0)
    if negative.size:
        raise MeasureError(f"{where}: density is negative at index {negative[0]}")
    if not f_low < f_high:
        raise MeasureError(f"{where}: band {f_low:g} to {f_high:g} Hz is empty")
    if not (_inside(f_low, freq[0], freq[-1]) and _inside(f_high, freq[0], freq[-1])):
        raise MeasureError(
            f"{where}: band {f_low:g} to {f_high:g} Hz is not inside the data ({freq[0]:g} to {freq[-1]:g} Hz)"
        )
    f_low, f_high = max(f_low, freq[0]), min(f_high, freq[-1])

    power = values**2
    inner = (freq > f_low) & (freq < f_high)
    edges = np.concatenate([[f_low], freq[inner], [f_high]])
    levels = np.concatenate([[_loglog(freq, power, f_low)], power[inner], [_loglog(freq, power, f_high)]])
    total = sum(
        _band_power(edges[i], edges[i + 1], levels[i], levels[i + 1]) for i in range(edges.size - 1)
    )
    return math.sqrt(total)


def first_crossing(time_s, signal, level, direction):
    where = "first_crossing"
    time, values = _time_pair(time_s, signal, where)
    before, after = values[:-1], values[1:]
    if direction == "rise":
        hits = np.flatnonzero((before < level) & (after >= level))
    elif direction == "fall":
        hits = np.flatnonzero((before > level) & (after <= level))
    else:
        raise MeasureError(f"{where}: direction must be 'rise' or 'fall', got {direction!r}")
    if not hits.size:
        raise MeasureError(f"{where}: signal never crosses {level:g} ({direction}) between {time[0]:g} and {time[-1]:g} s")
    index = hits[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def settle_error_pct(time_s, signal, t_from, final):
    where = "settle_error_pct"
    time, values = _time_pair(time_s, signal, where)
    if final == 0 or not math.isfinite(final):
        raise MeasureError(f"{where}: final value must be finite and nonzero, got {final!r}")
    if t_from > time[-1]:
        raise MeasureError(f"{where}: t_from {t_from:g} s lies beyond the record (ends at {time[-1]:g} s)")
    at_start = np.interp(t_from, time, values) if t_from >= time[0] else values[0]
    tail = np.append(values[time >= t_from], at_start)
    return float(np.max(np.abs(tail - final)) / abs(final) * 100)


def worst(values, kind):
    if kind not in ("min", "max"):
        raise MeasureError(f"worst: kind must be 'min' or 'max', got {kind!r}")
    if not values:
        raise MeasureError("worst: no values to choose from")
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"worst: value for {name!r} is not a number ({value!r})") from None
        if not math.isfinite(number):
            raise MeasureError(f"worst: value for {name!r} is not finite ({value!r})")
    pick = min if kind == "min" else max
    name = pick(values, key=lambda key: float(values[key]))
    return name, float(values[name])
