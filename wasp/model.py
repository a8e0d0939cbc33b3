"""Model of errors and noise: f0, Q, HD3 and output noise of the filter against VC.

Every parameter comes from a block simulation at the corner (one triode, the DDOFA biased
by the bias cell, the capacitor banks, the switches). The filter itself is the differential
half circuit of wasp_core in four nodes, x1, a, x2 and out, solved at each frequency.
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, least_squares

from wasp import bench, measure

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

X1, A, X2, OUT = range(4)


class ModelError(ValueError):
    pass


def _finite(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=complex if np.iscomplexobj(values) else float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise ModelError(f"{name} needs at least {minimum} points, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} has a value that is not finite")
    return array


def _sweep(x_values, y_values, x_name, y_name, minimum):
    x = _finite(x_values, x_name, minimum)
    y = _finite(y_values, y_name, minimum)
    if x.size != y.size:
        raise ModelError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{x_name} must rise strictly")
    return x, y


# triode

@dataclass(frozen=True)
class Triode:
    """g = K u / (1 + theta u), u the overdrive VG - VG0, rounded off over a few tens of
    millivolts near VG0 so that the moderate-inversion knee is followed as well.

    The threshold moves with the level of the channel (both ends together, against the
    p-well at VCM) as VG0 + shift level + curvature level^2, which is what leaves a third
    harmonic in the out-of-phase pair.
    """

    k: float
    vg0: float
    theta: float
    knee: float
    shift: float = 1.0
    curvature: float = 0.0
    end_capacitance: float = 0.0

    def conductance(self, vg, level=0.0):
        threshold = self.vg0 + self.shift * level + self.curvature * level ** 2
        overdrive = self.knee * np.logaddexp(0.0, (np.asarray(vg) - threshold) / self.knee)
        return self.k * overdrive / (1 + self.theta * overdrive)


TRIODE_FLOOR = 0.03
TRIODE_TOLERANCE = 0.05


def fit_triode(gate, conductance, floor=TRIODE_FLOOR):
    """K, VG0, theta and the knee from a sweep of the gate at small VDS, both ends at VCM.

    Points below floor times the largest conductance are left out: there leakage and
    weak inversion, not the channel's resistance, set the reading.
    """
    gate, conductance = _sweep(gate, conductance, "gate", "conductance", 8)
    if conductance.max() <= 0:
        raise ModelError("the triode never conducts over the gate sweep")
    keep = conductance >= floor * conductance.max()
    if keep.sum() < 6:
        raise ModelError(f"only {keep.sum()} gate points above {floor:g} of the largest conductance")
    vg, g = gate[keep], conductance[keep]
    if np.any(np.diff(g) <= 0):
        raise ModelError("triode conductance does not rise with its gate")

    upper = vg >= np.median(vg)
    slope, intercept = np.polyfit(vg[upper], g[upper], 1)
    start = [slope, -intercept / slope, 0.1, 0.04]

    def residual(p):
        return Triode(*p).conductance(vg) / g - 1

    result = least_squares(residual, start, bounds=([1e-6, -1.0, 0.0, 1e-3], [1.0, 3.0, 10.0, 0.3]))
    worst = float(np.abs(result.fun).max())
    if not result.success or worst > TRIODE_TOLERANCE:
        raise ModelError(f"triode fit misses the sweep by {100 * worst:.1f}%")
    return Triode(*map(float, result.x))


def fit_level(triode, gate, levels, conductances, floor=TRIODE_FLOOR):
    """The threshold's shift and curvature against the channel level, from gate sweeps at
    several levels with K, theta and the knee of the level-zero fit."""
    levels = _finite(levels, "levels", 3)
    if len(conductances) != levels.size:
        raise ModelError(f"{levels.size} levels but {len(conductances)} sweeps")
    thresholds = []
    for level, conductance in zip(levels, conductances):
        vg, g = _sweep(gate, conductance, "gate", f"conductance at level {level:g}", 8)
        keep = g >= floor * g.max()
        if keep.sum() < 4:
            raise ModelError(f"the triode barely conducts at level {level:g} V")

        def residual(p, vg=vg[keep], g=g[keep]):
            shifted = Triode(triode.k, p[0], triode.theta, triode.knee)
            return shifted.conductance(vg) / g - 1

        result = least_squares(residual, [triode.vg0 + level])
        if not result.success:
            raise ModelError(f"no threshold fits the sweep at level {level:g} V")
        thresholds.append(result.x[0])
    curvature, shift, offset = np.polyfit(levels, thresholds, 2)
    return Triode(triode.k, float(offset), triode.theta, triode.knee, float(shift), float(curvature),
                  triode.end_capacitance)


# amplifier

@dataclass(frozen=True)
class Amplifier:
    """The DDOFA as a transconductor from its differential input, (A - B), to each of its
    X, Y and Z pairs: Gm(s) = Gm0 (1 + s/wz1) (1 + s/wz2) / ((1 + s/wp1) (1 + s/wp2)^3),
    the dominant pole, the compensation zero, and the folding, mirror and output poles
    lumped behind a second zero.

    Its noise is split in two: the core's (input pairs, folding stage, output
    transconductor) as a differential input voltage, and each output pair's own as a
    differential current at its node, since the X, Y and Z pairs' noise is not shared.

    The X hold's admittance is the common-mode current that the X node takes per volt of
    its common mode, with the far ends held, tabulated against frequency.
    """

    gm0: float
    pole_hz: float
    zero_hz: float
    zero2_hz: float
    pole2_hz: float
    output_conductance: float
    output_capacitance: float
    input_capacitance: float
    noise_freq: np.ndarray = field(default_factory=lambda: np.array([1.0, 1e12]), repr=False)
    noise_density: np.ndarray = field(default_factory=lambda: np.zeros(2), repr=False)
    pair_noise_density: np.ndarray = field(default_factory=lambda: np.zeros(2), repr=False)
    hold_freq: np.ndarray = field(default_factory=lambda: np.array([1.0, 1e12]), repr=False)
    hold_admittance: np.ndarray = field(default_factory=lambda: np.zeros(2, dtype=complex), repr=False)

    def transconductance(self, freq):
        s = 2j * np.pi * np.asarray(freq)
        zeros = (1 + s / (2 * np.pi * self.zero_hz)) * (1 + s / (2 * np.pi * self.zero2_hz))
        poles = (1 + s / (2 * np.pi * self.pole_hz)) * (1 + s / (2 * np.pi * self.pole2_hz)) ** 3
        return self.gm0 * zeros / poles

    def output_admittance(self, freq):
        return self.output_conductance + 2j * np.pi * np.asarray(freq) * self.output_capacitance

    def hold(self, freq):
        """The X node's common-mode admittance (S), between the simulated points in log f."""
        freq = np.asarray(freq, dtype=float)
        low, high = self.hold_freq[0], self.hold_freq[-1]
        if np.any(freq < low * (1 - 1e-9)) or np.any(freq > high * (1 + 1e-9)):
            raise ModelError(f"the X hold's admittance is known from {low:g} to {high:g} Hz only")
        grid = np.log(self.hold_freq)
        return (np.interp(np.log(freq), grid, np.real(self.hold_admittance))
                + 1j * np.interp(np.log(freq), grid, np.imag(self.hold_admittance)))

    def input_noise(self, freq):
        """The core's differential input-referred density (V/rtHz)."""
        return self._noise(freq, self.noise_density)

    def pair_noise(self, freq):
        """One output pair's differential current density (A/rtHz)."""
        return self._noise(freq, self.pair_noise_density)

    def _noise(self, freq, density):
        # log-log between the simulated points; a zero density stays zero
        freq = np.asarray(freq, dtype=float)
        low, high = self.noise_freq[0], self.noise_freq[-1]
        if np.any(freq < low * (1 - 1e-9)) or np.any(freq > high * (1 + 1e-9)):
            raise ModelError(f"amplifier noise known from {low:g} to {high:g} Hz only")
        return np.sqrt(np.interp(np.log(freq), np.log(self.noise_freq), np.asarray(density) ** 2))


GM_FIT_TOP = 100e6
GM_TOLERANCE = 0.05


def fit_transconductance(freq, gm, top=GM_FIT_TOP):
    """Gm0, the poles and the zeros of Amplifier, fitted up to top in log magnitude and
    phase."""
    freq, gm = _sweep(freq, gm, "freq", "transconductance", 8)
    if not np.iscomplexobj(gm):
        raise ModelError("the transconductance must be complex")
    keep = freq <= top
    if keep.sum() < 8:
        raise ModelError(f"fewer than 8 transconductance points below {top:g} Hz")
    freq, gm = freq[keep], gm[keep]
    if np.any(gm == 0):
        raise ModelError("the transconductance is zero at some frequency")

    def model(p):
        return Amplifier(*np.exp(p), 0.0, 0.0, 0.0).transconductance(freq)

    def residual(p):
        error = np.log(model(p) / gm)
        return np.concatenate([error.real, error.imag])

    # the integrating stretch sets the start: Gm f is the gain-bandwidth there
    middle = np.argmin(np.abs(np.angle(gm) + np.pi / 2))
    gbw = abs(gm[middle]) * freq[middle]
    gm0 = abs(gm[0])
    start = np.log([gm0, gbw / gm0, 20 * freq[middle], 100 * freq[middle], 200 * freq[middle]])
    result = least_squares(residual, start)
    worst = float(np.abs(residual(result.x)).max())
    if not result.success or worst > GM_TOLERANCE:
        raise ModelError(f"transconductance fit misses by {100 * worst:.1f}% up to {top:g} Hz")
    return tuple(float(v) for v in np.exp(result.x))


def low_frequency(freq, admittance, top):
    """Conductance and capacitance of an admittance, medians of its points below top."""
    freq, admittance = _sweep(freq, admittance, "freq", "admittance", 2)
    keep = freq <= top
    if not keep.any():
        raise ModelError(f"no admittance point below {top:g} Hz")
    conductance = float(np.median(admittance[keep].real))
    capacitance = float(np.median(admittance[keep].imag / (2 * np.pi * freq[keep])))
    return conductance, capacitance


# passives

@dataclass(frozen=True)
class SeriesRC:
    """A capacitor behind its series resistor: a bank with its lead, or the triodes' bypass."""

    resistance: float
    capacitance: float

    def admittance(self, freq):
        s = 2j * np.pi * np.asarray(freq)
        return s * self.capacitance / (1 + s * self.resistance * self.capacitance)

    def noise_current(self, freq, four_kt):
        """Short-circuit current density squared of the resistor's noise (A^2/Hz)."""
        return four_kt * self.resistance * np.abs(self.admittance(freq)) ** 2


@dataclass(frozen=True)
class SplitBank:
    """A bank split into a direct capacitance on its node and a part behind its own lead."""

    direct: float
    lead: SeriesRC

    @property
    def capacitance(self):
        return self.direct + self.lead.capacitance

    def admittance(self, freq):
        return 2j * np.pi * np.asarray(freq) * self.direct + self.lead.admittance(freq)

    def noise_current(self, freq, four_kt):
        return self.lead.noise_current(freq, four_kt)


def fit_series_rc(freq, impedance, top=10e6):
    freq, impedance = _sweep(freq, impedance, "freq", "impedance", 2)
    keep = freq <= top
    if not keep.any():
        raise ModelError(f"no impedance point below {top:g} Hz")
    resistance = float(np.median(impedance[keep].real))
    capacitance = float(np.median(-1 / (2 * np.pi * freq[keep] * impedance[keep].imag)))
    if resistance <= 0 or capacitance <= 0:
        raise ModelError(f"not a series RC: {resistance:.4g} ohm, {capacitance:.4g} F")
    return SeriesRC(resistance, capacitance)


BANK_TOLERANCE = 0.02


def fit_split_bank(freq, impedance):
    """Direct capacitance, lead resistance and lead capacitance of a split bank, fitted to
    its admittance over the whole sweep. A bank without a direct part fits with direct
    near zero."""
    freq, impedance = _sweep(freq, impedance, "freq", "impedance", 4)
    if np.any(impedance == 0):
        raise ModelError("the bank's impedance is zero at some frequency")
    admittance = 1 / impedance
    omega = 2 * np.pi * freq
    total = admittance[0].imag / omega[0]
    top = admittance[-1].imag / omega[-1]
    conductance = admittance[-1].real
    if not total > top > 0 or conductance <= 0:
        raise ModelError(f"not a split bank: {total:.4g} F at the bottom, {top:.4g} F and "
                         f"{conductance:.4g} S at the top")

    # the direct part as a share of the whole, so that it may reach zero
    def bank(p):
        return SplitBank(p[0] * total, SeriesRC(math.exp(p[1]), (1 - p[0]) * total * math.exp(p[2])))

    def residual(p):
        error = bank(p).admittance(freq) / admittance - 1
        return np.concatenate([error.real, error.imag])

    start = [top / total, -math.log(conductance), 0.0]
    result = least_squares(residual, start, bounds=([0.0, -np.inf, -1.0], [0.99, np.inf, 1.0]))
    worst = float(np.abs(residual(result.x)).max())
    if not result.success or worst > BANK_TOLERANCE:
        raise ModelError(f"split bank fit misses the admittance by {100 * worst:.1f}%")
    fitted = bank(result.x)
    return SplitBank(float(fitted.direct), SeriesRC(float(fitted.lead.resistance),
                                                    float(fitted.lead.capacitance)))


# filter

@dataclass(frozen=True)
class Loads:
    """Capacitance of each node to ac ground besides the amplifiers, triodes and banks, and
    the switches' admittance (their off devices) on node a and the output, each a half
    circuit's share."""

    x: float
    a: float
    out: float
    switch_a: float = 0.0
    switch_out: float = 0.0


@dataclass
class Filter:
    """The filter from its blocks. level is the triodes' channel above their p-well and
    well the p-well above the triode sweep's own, both at DC."""

    triode: Triode
    amplifier: Amplifier
    c1: SeriesRC
    c2: SplitBank
    bypass: SeriesRC
    loads: Loads
    temp: float = 27.0
    gate: object = None
    level: float = 0.0
    well: float = 0.0

    def gate_voltage(self, vc):
        return vc if self.gate is None else float(self.gate(vc))

    def conductance(self, vc, level=0.0):
        """Each triode's conductance, level the signal on its channel beyond the DC level
        at which the common-mode loops hold both of its ends.

        The triode's sweep holds its p-well at VCM, and the filter's p-wells sit on the bias
        cell's vcm, well above VCM: the gate counts from the p-well, so it moves by as much.
        """
        return self.triode.conductance(self.gate_voltage(vc) - self.well, self.level + level)

    def _admittances(self, freq, vc):
        s = 2j * np.pi * freq
        amplifier = self.amplifier
        output = amplifier.output_admittance(freq)
        ends = s * self.triode.end_capacitance
        return {
            "gm": amplifier.transconductance(freq),
            "r": self.conductance(vc) + self.bypass.admittance(freq),
            "x": output + ends + s * self.loads.x,
            "a": (self.c1.admittance(freq) + output + s * (self.loads.a + amplifier.input_capacitance
                                                            + self.loads.switch_a)),
            "out": (self.c2.admittance(freq) + 3 * output + 2 * ends
                    + s * (self.loads.out + self.loads.switch_out)),
        }

    def matrix(self, freq, vc):
        """Node equations of the half circuit at each frequency, and the input's column.

        x1: Gm1 (vin - x1) = Yr (x1 - out) + Yx x1, the first X pair into Rf
        a:  Gm1 (vin - x1) = Ya a, its Z pair into C1
        x2: Gm2 (a - x2) = Yr (x2 - out) + Yx x2, the second X pair into Ra
        out: Yr (x1 - out) - Gm1 (vin - x1) + Yr (x2 - out) + 2 Gm2 (a - x2) = Yout out,
             Rf and the crossed first Y pair, Ra and the second Y and Z pairs
        """
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        y = self._admittances(freq, vc)
        gm, yr = y["gm"], y["r"]
        zero = np.zeros_like(gm)
        rows = [
            [gm + yr + y["x"], zero, zero, -yr],
            [gm, y["a"], zero, zero],
            [zero, -gm, gm + yr + y["x"], -yr],
            [-(yr + gm), -2 * gm, 2 * gm - yr, 2 * yr + y["out"]],
        ]
        matrix = np.moveaxis(np.array(rows), (0, 1), (1, 2))
        drive = np.moveaxis(np.array([gm, gm, zero, -gm]), 0, 1)
        return matrix, drive

    def solve(self, freq, vc, vin=1.0):
        matrix, drive = self.matrix(freq, vc)
        return np.linalg.solve(matrix, (drive * vin)[..., None])[..., 0]

    def response(self, freq, vc):
        return self.solve(freq, vc)[:, OUT]

    def transimpedance(self, freq, vc, into, out_of=None):
        """Output per unit current into node into (and out of node out_of)."""
        matrix, _ = self.matrix(freq, vc)
        injection = np.zeros(matrix.shape[:2], dtype=complex)
        injection[:, into] = 1
        if out_of is not None:
            injection[:, out_of] = -1
        return np.linalg.solve(matrix, injection[..., None])[..., 0][:, OUT]

    def f0_q(self, vc, freq=None):
        if freq is None:
            decades = math.log10(bench.F_STOP / bench.F_START)
            freq = np.logspace(math.log10(bench.F_START), math.log10(bench.F_STOP),
                               round(decades * bench.POINTS_PER_DECADE) + 1)
        return bench.fit(freq, self.response(freq, vc))

    def vc_for(self, f0, low, high):
        """The VC that gives f0, between low and high, where f0 rises with VC."""
        def error(vc):
            return math.log(self.f0_q(vc)["f0_hz"] / f0)
        if error(low) > 0 or error(high) < 0:
            raise ModelError(f"f0 = {f0 / 1e6:g} MHz lies outside the model's reach for VC "
                             f"{low:g} to {high:g} V")
        return brentq(error, low, high, xtol=1e-4)

    # noise

    def noise_sources(self, freq, vc):
        """Each source's output density squared (V^2/Hz, differential), by name."""
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        four_kt = 4 * BOLTZMANN * (self.temp + CELSIUS)
        amplifier = self.amplifier
        conductance = self.conductance(vc)
        bypass_current = self.bypass.noise_current(freq, four_kt)
        matrix, _ = self.matrix(freq, vc)

        def through(into, out_of=None):
            return np.abs(self.transimpedance(freq, vc, into, out_of)) ** 2

        rf, ra = through(OUT, X1), through(OUT, X2)
        # each source is one device of a pair, so both sides count
        sources = {
            "rf": 2 * four_kt * conductance * rf,
            "ra": 2 * four_kt * conductance * ra,
            "bypass": 2 * bypass_current * (rf + ra),
            "c1_lead": 2 * self.c1.noise_current(freq, four_kt) * through(A),
            "c2_lead": 2 * self.c2.noise_current(freq, four_kt) * through(OUT),
        }
        core = amplifier.input_noise(freq) ** 2
        pair = amplifier.pair_noise(freq) ** 2
        sources["amp1_core"] = core * np.abs(self.response(freq, vc)) ** 2
        # the second amplifier's core acts as a voltage on node a at its own input
        second = np.zeros(matrix.shape[:2], dtype=complex)
        gm = amplifier.transconductance(freq)
        second[:, X2] = gm
        second[:, OUT] = 2 * gm
        sources["amp2_core"] = core * np.abs(np.linalg.solve(matrix, second[..., None])[..., 0][:, OUT]) ** 2
        # X1 into x1, Y1 into the output, Z1 into node a; X2 into x2, Y2 and Z2 into the output
        sources["amp1_pairs"] = pair * (through(X1) + through(OUT) + through(A))
        sources["amp2_pairs"] = pair * (through(X2) + 2 * through(OUT))
        return sources

    def output_noise(self, freq, vc):
        return np.sqrt(sum(self.noise_sources(freq, vc).values()))

    def input_noise(self, freq, vc):
        return self.output_noise(freq, vc) / np.abs(self.response(freq, vc))

    def input_noise_rms(self, vc, band, points_per_decade=40):
        count = max(2, round(math.log10(band[1] / band[0]) * points_per_decade) + 1)
        freq = np.logspace(math.log10(band[0]), math.log10(band[1]), count)
        return measure.integrate_noise(freq, self.input_noise(freq, vc), *band)

    # distortion

    def pair_third_harmonic(self, vc, mean, across, points=64):
        """Third-harmonic phasor of one pair's differential current in the half circuit.

        mean and across are the phasors of the mean of a device's two ends and of the voltage
        across it at the tone. The p device sits at +mean and the n device at -mean, so the
        pair's current is (g(+mean) + g(-mean)) / 2 times the voltage across, taken over one
        period of the tone with the whole conductance law.
        """
        angle = 2 * np.pi * np.arange(points) / points
        level = np.real(mean * np.exp(1j * angle))
        voltage = np.real(across * np.exp(1j * angle))
        current = (self.conductance(vc, level) + self.conductance(vc, -level)) / 2 * voltage
        return 2 * np.sum(current * np.exp(-3j * angle)) / points

    def level_slope(self, vc, step=1e-3):
        """dg / dlevel of one triode at the DC level, the conductance law's own slope."""
        return float((self.conductance(vc, step) - self.conductance(vc, -step)) / (2 * step))

    def common_mode_third_harmonic(self, vc, tone, mean, across):
        """Third-harmonic phasor of one pair's differential current through the common mode
        at twice the tone.

        Each device's level moves its conductance by g' m, in opposite signs on the p and n
        sides, as does the voltage across, so both carry the same current g' M D / 2 at
        twice the tone out of x into the output. The X node takes it through the X hold,
        the pair and its own loads, Yc = Yh + Yr + s Cx, which leaves A2 = -I2 / Yc across
        the pair and half of it on the pair's mean, as the output's common mode is held
        by the second amplifier. Mixed with the tone again, they give g' (M A2 + M2 D) / 2.
        """
        slope = self.level_slope(vc)
        second = 2 * tone
        s = 2j * np.pi * second
        loads = self.loads.x + self.triode.end_capacitance
        common = (self.amplifier.hold([second])[0] + self.conductance(vc)
                  + self.bypass.admittance(np.array([second]))[0] + s * loads)
        across_second = -slope * mean * across / 2 / common
        mean_second = across_second / 2
        return slope / 2 * (mean * across_second + mean_second * across)

    def hd3_dbc(self, vc, tone, output_ppd):
        """Third harmonic of the output with output_ppd peak to peak (differential) at tone,
        from Rf and Ra: each pair's own third-harmonic current from its conductance law,
        and the one through the common mode at twice the tone, carried to the output at
        three times the tone."""
        nodes = self.solve([tone], vc)[0]
        nodes = nodes * (output_ppd / 4) / abs(nodes[OUT])
        third = 0j
        for x in (X1, X2):
            mean, across = (nodes[x] + nodes[OUT]) / 2, nodes[x] - nodes[OUT]
            current = (self.pair_third_harmonic(vc, mean, across)
                       + self.common_mode_third_harmonic(vc, tone, mean, across))
            third += current * self.transimpedance([3 * tone], vc, OUT, x)[0]
        return float(20 * math.log10(abs(third) / abs(nodes[OUT])))
