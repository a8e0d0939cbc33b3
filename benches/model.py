#!/usr/bin/env python3
"""model bench: the model of errors and noise, built from block simulations at the corner,
against the transistor-level filter.

The blocks are one half of a triode pair, the bypass of another pair's half with its
triodes off, the DDOFA biased by the bias cell, the capacitor banks and the switches. The
filter is then run at five VC settings spread over 4 to 6 MHz by the model (or up to the
top of its usable range, where Q passes 1.0), and f0_err_pct is the largest f0 error of the model there. At tt the model's Q, HD3 and
input noise are also held to the transistors' at the VC for 5 MHz, found as the ac bench
finds it, with the hd3 and noise benches' own settings.
"""

import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from wasp import bench, measure, model  # noqa: E402
import hd3  # noqa: E402
import noise  # noqa: E402
import tune  # noqa: E402

# corners whose rows read the comparisons beyond f0
FULL_CORNERS = ("tt",)

LEVELS = (-0.1, -0.05, 0.0, 0.05, 0.1)
GATE_STEP = 0.005
TRIODE_VDS = 0.01
BLOCK_START = 100e3
BLOCK_STOP = 100e6
AMPLIFIER_START = 10e3
AMPLIFIER_STOP = 500e6
# .noise can stop short of its last decade point, so the sweep runs past the records' 50 MHz
NOISE_STOP = 60e6
# the X node's dc load on the amplifier alone, near Rf at 5 MHz
AMPLIFIER_LOAD = 1.6e3
TRANSRESISTANCE = 1e3
CM_INJECTION = 1e-6

F_LOW = 4e6
F_HIGH = 6e6
SETTINGS = 5
Q_TOP = tune.Q_WINDOW[1]
F_TARGET = 5e6
GRID_STEP = 0.02

# estimated loads of wasp_core and the receiver's adc driver, read from their netlists
WIRE_LOADS = {"x": "cwx1p", "a": "cwnap", "out": "cwop"}
ADC_LOAD = "clp"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def capacitor(path, name):
    for line in (ROOT / path).read_text().splitlines():
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0] == name:
            match = re.fullmatch(r"([0-9.]+)([fpnu]?)", tokens[3].lower())
            if match:
                return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    raise bench.BenchError(f"capacitor {name} not found in {path}")


def values(log, names):
    """name = number lines of an ngspice log."""
    found = {}
    for name in names:
        match = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise bench.BenchError(f"{name} not printed")
        try:
            found[name] = float(match[-1])
        except ValueError:
            raise bench.BenchError(f"{name} = {match[-1]} is not a number") from None
        if not np.isfinite(found[name]):
            raise bench.BenchError(f"{name} = {match[-1]} is not finite")
    return found


def complex_columns(path, count):
    data = measure.read_table(path, 1 + 2 * count)
    return data[:, 0], [data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i] for i in range(count)]


def bias_cell(vdd, enable):
    """The bias cell on the receiver's ib mirror, whose signal pins are unused, with its
    lines on vcm, nbias, ncas, pbias, pcas and pgm."""
    return [f"vbr vbr 0 {vdd}", "xradio vss vss vss vss vss vss ib vbr radio",
            f"xbias ib {enable} vcm nbias ncas pbias pcas pgm vdd vss bias"]


# one half of a triode pair, the bypass, the banks and the switches with the bias cell

def blocks_circuit(corner):
    vdd = corner.vdd
    half = TRIODE_VDS / 2
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vwell well 0 {bench.VCM}", f"vmid mid 0 dc {bench.VCM} ac 1",
             f"vta ta mid {half}", f"vtb tb mid {-half}", f"vtg tg 0 {0.75 * vdd:.4f}",
             # the other half's ends share one source, so it carries nothing
             f"vtc tc 0 {bench.VCM}", "xtriode ta tb tc tc tg well vdd vss triode_pair",
             # each bank's p side, with its n side in antiphase as in the filter, so that the
             # array's couplings between the sides count as they do there
             "vb1 b1 0 dc 0 ac 1", "vb1n b1n 0 dc 0 ac -1",
             "vb2 b2 0 dc 0 ac 1", "vb2n b2n 0 dc 0 ac -1",
             "xbanks b1 b1n b2 b2n vss banks",
             # the bypass is read as the current through a half whose gate is on vss, which
             # leaves the ends' own loads out; its ends sit at vcm like the p-well
             f"vby by 0 dc {bench.VCM} ac 1", f"vbyb byb 0 {bench.VCM}", f"vbyc byc 0 {bench.VCM}",
             "xbypass by byb byc byc vss well vdd vss triode_pair",
             f"vsap sap 0 dc {bench.VCM} ac 0.5", f"vsan san 0 dc {bench.VCM} ac -0.5",
             f"vsop sop 0 dc {bench.VCM} ac 0.5", f"vson son 0 dc {bench.VCM} ac -0.5",
             "vsvc svc 0 0", f"vsen sen 0 {vdd}", "vshold shold 0 0",
             # the tuning limit in the switches works from the bias cell's lines
             *bias_cell(vdd, "sen"),
             "xswitches sap san sop son shold sen svc svg vcm nbias pgm vdd vss switches"]
    return "\n".join(lines)


def blocks_control(corner):
    vdd = corner.vdd
    lines = [f"ac dec {bench.POINTS_PER_DECADE} {BLOCK_START:g} {BLOCK_STOP:g}",
             "let ends = -i(vmid)", "let bank1 = -1/i(vb1)", "let bank2 = -1/i(vb2)",
             "let bypass = 1/i(vbyb)", "let switch_a = -i(vsap)/v(sap)",
             "let switch_out = -i(vsop)/v(sop)",
             "wrdata passives.txt ends bank1 bank2 bypass switch_a switch_out",
             f"dc vsvc 0 {vdd:.4f} {GATE_STEP}", "wrdata gate.txt v(svg)"]
    for index, level in enumerate(LEVELS):
        lines += [f"alter vmid dc = {bench.VCM + level:.4f}",
                  f"dc vtg 0 {vdd:.4f} {GATE_STEP}",
                  f"wrdata triode_{index}.txt (i(vtb)-i(vta))/{2 * TRIODE_VDS:g}"]
    return "\n".join(lines)


def build_triode(corner):
    sweeps = [measure.read_table(corner.dir / f"triode_{i}.txt", 2) for i in range(len(LEVELS))]
    gate = sweeps[0][:, 0]
    for sweep in sweeps[1:]:
        if sweep.shape != sweeps[0].shape or not np.allclose(sweep[:, 0], gate):
            raise bench.BenchError("the triode's level sweeps differ in their gate points")
    centre = LEVELS.index(0.0)
    triode = model.fit_triode(gate, sweeps[centre][:, 1])
    return model.fit_level(triode, gate, LEVELS, [sweep[:, 1] for sweep in sweeps])


def build_passives(corner):
    freq, (ends, bank1, bank2, bypass, switch_a, switch_out) = complex_columns(
        corner.dir / "passives.txt", 6)
    # both ends of the triode are driven together, so half the current is each end's
    _, end_capacitance = model.low_frequency(freq, ends / 2, BLOCK_STOP)
    _, capacitance_a = model.low_frequency(freq, switch_a, BLOCK_STOP)
    _, capacitance_out = model.low_frequency(freq, switch_out, BLOCK_STOP)
    gate = measure.read_table(corner.dir / "gate.txt", 2)
    return {
        "end_capacitance": end_capacitance,
        "c1": model.fit_series_rc(freq, bank1),
        "c2": model.fit_split_bank(freq, bank2),
        "bypass": model.fit_series_rc(freq, bypass),
        "switch_a": capacitance_a,
        "switch_out": capacitance_out,
        "gate": lambda vc: float(np.interp(vc, gate[:, 0], gate[:, 1])),
    }


# the DDOFA as a voltage-to-current converter, biased by the bias cell

def amplifier_circuit(corner):
    vdd = corner.vdd
    vcm = bench.VCM
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 {vdd}", *bias_cell(vdd, "en"),
             f"vap ap 0 dc {vcm} ac 0.5", f"van an 0 dc {vcm} ac -0.5",
             "xamp ap an xp xn xp xn yp yn zp zn zp zn xp xn fp fn vcm nbias ncas pbias pcas pgm vdd vss ddofa",
             # noiseless loads, so that only the amplifier's own noise is read
             f"rxp xp fp {AMPLIFIER_LOAD:g} noisy=0", f"rxn xn fn {AMPLIFIER_LOAD:g} noisy=0",
             f"vfp fp 0 {vcm}", f"vfn fn 0 {vcm}",
             f"vyp yp 0 dc {vcm} ac 0", f"vyn yn 0 dc {vcm} ac 0",
             # z into an ac short with a differential dc path, so its common-mode loop closes
             "vzp zp zcp 0", "vzn zn zcn 0", "czp zcp 0 10u", "czn zcn 0 10u",
             "rzd zp zn 10k noisy=0",
             f"hzp zmp 0 vzp {TRANSRESISTANCE:g}", f"hzn zmn 0 vzn {TRANSRESISTANCE:g}",
             f"hyp ymp 0 vyp {TRANSRESISTANCE:g}", f"hyn ymn 0 vyn {TRANSRESISTANCE:g}",
             # z less y: what the two pairs do not share, their own noise
             "ezy zy 0 poly(2) zmp zmn ymp ymn 0 1 -1",
             # common-mode current into z, for the common-mode loop's dc resistance
             "izp 0 zp dc 0", "izn 0 zn dc 0",
             # common-mode current into x, for the x hold's admittance
             "ixp 0 xp dc 0 ac 0", "ixn 0 xn dc 0 ac 0"]
    return "\n".join(lines)


def amplifier_control():
    sweep = f"dec {bench.POINTS_PER_DECADE} {AMPLIFIER_START:g} {AMPLIFIER_STOP:g}"
    return f"""
op
let z_level = (v(zp)+v(zn))/2 - v(vcm)
let x_hold = (v(xp)+v(xn))/2 - (v(fp)+v(fn))/2
let vcm_offset = v(vcm) - {bench.VCM}
let x_current = (i(vfp)+i(vfn))/2
let y_current = (i(vyp)+i(vyn))/2
print z_level x_hold vcm_offset x_current y_current
alter izp dc = {CM_INJECTION:g}
alter izn dc = {CM_INJECTION:g}
op
let z_level_injected = (v(zp)+v(zn))/2 - v(vcm)
print z_level_injected
alter izp dc = 0
alter izn dc = 0
ac {sweep}
let vd = (v(ap)-v(an)) - (v(xp)-v(xn))
let gm = (i(vzp)-i(vzn))/vd
let input = -(i(vap)-i(van))/(v(ap)-v(an))
let transfer = (v(zmp)-v(zmn))/(v(ap)-v(an))
wrdata amplifier.txt gm input transfer
alter vap ac = 0
alter van ac = 0
alter vyp ac = 0.5
alter vyn ac = -0.5
ac {sweep}
let output = -(i(vyp)-i(vyn))/(v(yp)-v(yn))
wrdata output.txt output
alter vap ac = 0.5
alter van ac = -0.5
alter vyp ac = 0
alter vyn ac = 0
noise v(zmp,zmn) vap dec {bench.POINTS_PER_DECADE} {AMPLIFIER_START:g} {NOISE_STOP:g}
setplot previous
wrdata amplifier_noise.txt onoise_spectrum
noise v(zy) vap dec {bench.POINTS_PER_DECADE} {AMPLIFIER_START:g} {NOISE_STOP:g}
setplot previous
wrdata pair_noise.txt onoise_spectrum
alter vap ac = 0
alter van ac = 0
alter ixp ac = 1
alter ixn ac = 1
ac {sweep}
let hold = 1/((v(xp)+v(xn))/2) - {1 / AMPLIFIER_LOAD:.6g}
wrdata hold.txt hold
"""


def build_amplifier(corner):
    log = (corner.dir / "amplifier.log").read_text()
    levels = values(log, ("z_level", "x_hold", "vcm_offset", "x_current", "y_current",
                          "z_level_injected"))
    freq, (gm, input_admittance, transfer) = complex_columns(corner.dir / "amplifier.txt", 3)
    output_freq, (output,) = complex_columns(corner.dir / "output.txt", 1)
    if not np.allclose(output_freq, freq):
        raise bench.BenchError("the amplifier's two ac runs differ in their frequencies")
    transconductance = model.fit_transconductance(freq, gm)
    conductance, capacitance = model.low_frequency(freq, output, 10e6)
    _, input_capacitance = model.low_frequency(freq, input_admittance, 1e6)

    onoise = measure.read_table(corner.dir / "amplifier_noise.txt", 2)
    pair = measure.read_table(corner.dir / "pair_noise.txt", 2)
    noise_freq = onoise[:, 0]
    if pair.shape != onoise.shape or not np.allclose(pair[:, 0], noise_freq):
        raise bench.BenchError("the amplifier's two noise runs differ in their frequencies")
    if noise_freq[0] < freq[0] * (1 - 1e-6) or noise_freq[-1] > freq[-1] * (1 + 1e-6):
        raise bench.BenchError("the noise grid reaches outside the ac grid")
    gain = np.exp(np.interp(np.log(noise_freq), np.log(freq), np.log(np.abs(transfer))))

    # z's current carries the core's noise, the X pair's through the X loop and its own
    # pair's; z less y carries only the two pairs' own, which are taken as alike
    pair_power = (pair[:, 1] / TRANSRESISTANCE) ** 2 / 2
    amplifier = model.Amplifier(*transconductance, conductance, capacitance, input_capacitance)
    gm = amplifier.transconductance(noise_freq)
    share = np.abs(gm / (gm + 1 / AMPLIFIER_LOAD)) ** 2
    core_power = ((onoise[:, 1] / TRANSRESISTANCE) ** 2 - (1 + share) * pair_power) / (gain / TRANSRESISTANCE) ** 2
    if np.any(core_power <= 0):
        raise bench.BenchError("the output pairs' noise exceeds the amplifier's whole noise")
    # the hold's run sees the x load resistor too, which the control takes off
    hold_freq, (hold,) = complex_columns(corner.dir / "hold.txt", 1)
    if not np.allclose(hold_freq, freq):
        raise bench.BenchError("the amplifier's hold run differs from its ac runs in its frequencies")
    amplifier = model.Amplifier(*transconductance, conductance, capacitance, input_capacitance,
                                noise_freq, np.sqrt(core_power), np.sqrt(pair_power), freq, hold)
    # the output's common-mode loop holds it at z_level above vcm, less what the first
    # amplifier's X and Y pairs push into it through its dc resistance; X sits at x_hold
    # from the output
    resistance = (levels["z_level_injected"] - levels["z_level"]) / CM_INJECTION
    output = levels["z_level"] + (levels["x_current"] + levels["y_current"]) * resistance
    return amplifier, output + levels["x_hold"] / 2, levels["vcm_offset"]


def simulate_blocks(corner):
    bench.run(corner, "blocks", bench.deck(corner, "* model blocks", blocks_circuit(corner),
                                           blocks_control(corner)))

    # every analysis of the amplifier starts on its own operating point: at ss_cold source
    # stepping failed for the third one, and the transient point that ngspice fell back on
    # left the block with a gm of 2 mS in the wrong sign
    circuit = amplifier_circuit(corner)
    start = bench.starting_point(corner, "amplifier", circuit)
    bench.run(corner, "amplifier", bench.deck(corner, "* model amplifier", circuit + "\n" + start,
                                              amplifier_control()))


def read_model(corner):
    """The model from the block runs' files in the corner's folder."""
    triode = build_triode(corner)
    passives = build_passives(corner)
    amplifier, level, well = build_amplifier(corner)
    triode = model.Triode(triode.k, triode.vg0, triode.theta, triode.knee, triode.shift,
                          triode.curvature, passives["end_capacitance"])
    loads = model.Loads(
        x=capacitor("circuits/wasp_core.sp", WIRE_LOADS["x"]),
        a=capacitor("circuits/wasp_core.sp", WIRE_LOADS["a"]),
        out=capacitor("circuits/wasp_core.sp", WIRE_LOADS["out"]) + capacitor("benches/radio.sp", ADC_LOAD),
        switch_a=passives["switch_a"], switch_out=passives["switch_out"])
    return model.Filter(triode, amplifier, passives["c1"], passives["c2"], passives["bypass"], loads,
                        temp=corner.temp, gate=passives["gate"], level=level, well=well)


def settings(filter_model, vdd):
    """VC for five f0 spread evenly in log f0 from 4 MHz to 6 MHz, or to the top of the
    model's usable range, where Q passes 1.0 as in the tune bench."""
    span = []
    for vc in np.arange(0.5 * vdd, vdd + 1e-9, GRID_STEP):
        try:
            result = filter_model.f0_q(float(vc))
        except measure.MeasureError:
            if span:
                break
            continue
        if span and result["f0_hz"] <= span[-1][1]:
            break
        span.append((float(vc), result["f0_hz"], result["q"]))
        if result["q"] > Q_TOP:
            break
    if len(span) < 2:
        raise bench.BenchError("the model gives no lowpass over VC")
    top = span[-1][0]
    if span[-1][2] > Q_TOP:
        top = brentq(lambda vc: filter_model.f0_q(vc)["q"] - Q_TOP, span[-2][0], span[-1][0], xtol=1e-4)
    f_top = min(F_HIGH, filter_model.f0_q(top)["f0_hz"])
    if span[0][1] > F_LOW or f_top <= F_LOW:
        raise bench.BenchError(f"the model's usable range, {span[0][1] / 1e6:.3f} to "
                               f"{f_top / 1e6:.3f} MHz, misses {F_LOW / 1e6:g} MHz")
    targets = F_LOW * (f_top / F_LOW) ** (np.arange(SETTINGS) / (SETTINGS - 1))
    vcs = []
    reach = filter_model.f0_q(top)["f0_hz"]
    for target in targets:
        below = max(vc for vc, f0, _ in span if f0 <= target)
        vcs.append(filter_model.vc_for(target, below, top) if target < reach else top)
    return vcs


def full_comparison(corner, filter_model, points, circuit_for, start):
    """Q at the VC for 5 MHz, HD3 and input noise there, transistors against the model."""
    vc, result, path = bench.refine(corner, F_TARGET, points, circuit_for, "filter_5mhz", start)
    circuit = bench.tone_circuit(corner, vc, path, hd3.TONE, hd3.OUTPUT_PEAK)
    stop = hd3.PERIODS / hd3.TONE
    band = noise.BAND
    control = f"""
ac dec {bench.POINTS_PER_DECADE} {band[0]:g} {noise.SWEEP_STOP:g}
wrdata gain.txt v(voutp)-v(voutn)
noise v(voutp,voutn) vsp dec {bench.POINTS_PER_DECADE} {band[0]:g} {noise.SWEEP_STOP:g}
setplot previous
wrdata onoise.txt onoise_spectrum
tran {hd3.STEP:g} {stop:g} 0 {hd3.STEP:g}
wrdata hd3.txt v(voutp)-v(voutn)
"""
    bench.run(corner, "full", bench.deck(corner, "* model full", circuit, control))

    noise_freq, _, density = noise.densities(corner.dir)
    noise_filter = measure.integrate_noise(noise_freq, density, *band)

    time, signal = hd3.settled(corner.dir, stop)
    hd3_filter = measure.hd3_dbc(time, signal, hd3.TONE, hd3.MEASURED_PERIODS)

    q_model = filter_model.f0_q(vc)["q"]
    hd3_model = filter_model.hd3_dbc(vc, hd3.TONE, 2 * hd3.OUTPUT_PEAK)
    noise_model = filter_model.input_noise_rms(vc, band)
    return {
        "vc_5mhz_v": vc,
        "q_filter": result["q"],
        "q_model": q_model,
        "q_err_pct": 100 * abs(q_model / result["q"] - 1),
        "hd3_filter_dbc": hd3_filter,
        "hd3_model_dbc": hd3_model,
        "hd3_err_db": abs(hd3_model - hd3_filter),
        "vn_in_filter_uvrms": 1e6 * noise_filter,
        "vn_in_model_uvrms": 1e6 * noise_model,
        "noise_err_pct": 100 * abs(noise_model / noise_filter - 1),
    }


def main():
    corner = bench.Corner()
    simulate_blocks(corner)
    filter_model = read_model(corner)
    vcs = settings(filter_model, corner.vdd)

    def circuit_for(vc):
        return bench.testbench(corner, vc)

    start = bench.starting_point(corner, "filter", circuit_for(vcs[len(vcs) // 2]))
    results = bench.sweep(corner, "filter", circuit_for, vcs, start)
    figures, errors, points = {}, {}, []
    for index, (vc, result, _) in enumerate(results):
        if result is None:
            raise bench.BenchError(f"no lowpass fits the filter at vc = {vc:.4f} V")
        f0_model = filter_model.f0_q(vc)["f0_hz"]
        errors[index] = 100 * abs(f0_model / result["f0_hz"] - 1)
        points.append((vc, result["f0_hz"]))
        figures[f"vc_{index}_v"] = vc
        figures[f"f0_filter_{index}_mhz"] = result["f0_hz"] / 1e6
        figures[f"f0_model_{index}_mhz"] = f0_model / 1e6
        figures[f"f0_err_{index}_pct"] = errors[index]
    figures["f0_err_pct"] = measure.worst(errors, "max")[1]

    triode, amplifier = filter_model.triode, filter_model.amplifier
    figures.update({
        "k_ms_per_v": 1e3 * triode.k, "vg0_v": triode.vg0, "theta_per_v": triode.theta,
        "knee_mv": 1e3 * triode.knee, "level_shift": triode.shift, "level_mv": 1e3 * filter_model.level,
        "well_mv": 1e3 * filter_model.well,
        "gm0_ms": 1e3 * amplifier.gm0, "pole_khz": amplifier.pole_hz / 1e3,
        "zero_mhz": amplifier.zero_hz / 1e6, "zero2_mhz": amplifier.zero2_hz / 1e6,
        "pole2_mhz": amplifier.pole2_hz / 1e6,
        "ro_kohm": 1e-3 / amplifier.output_conductance,
        "c1_pf": 1e12 * filter_model.c1.capacitance, "c1_lead_ohm": filter_model.c1.resistance,
        "c2_pf": 1e12 * filter_model.c2.capacitance, "c2_direct_pf": 1e12 * filter_model.c2.direct,
        "c2_lead_ohm": filter_model.c2.lead.resistance,
    })
    if corner.name in FULL_CORNERS:
        figures.update(full_comparison(corner, filter_model, points, circuit_for, start))
    bench.report(figures)


if __name__ == "__main__":
    main()
