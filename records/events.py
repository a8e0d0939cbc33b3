#!/usr/bin/env python3
"""Mode changes of the macro at tt, a record run outside sign-off.

Each case runs wasp_top with its sequencer as kit cells, as the wake bench does, with the
200 mV input held and VC set for 4 MHz unless the case says otherwise. The table gives
when ready rose and fell, the output against the enabled core's own operating point, the
ripple over the last 200 ns and the supply current at the end.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from wasp import bench, measure  # noqa: E402
import wake  # noqa: E402

CELLS = bench.RECORD_CELLS + ("build/seq/wasp_seq.spice",)
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
INCLUDES = ("circuits/wasp_core.sp", "circuits/wasp_top.sp", "benches/radio.sp")
STOP = 4.5e-6
TAIL = 200e-9
EDGE = wake.EDGE
T_ON = wake.T_ENABLE
TONE = 1e6
# 400 mVppd at the output takes 0.1 V peak on each side at 1 MHz, doubled here
OVERLOAD_SIDE = 0.2
OVERLOAD_FROM, OVERLOAD_TO = 1.5e-6, 3.5e-6
BURST_POINTS = 100


def burst(peak, level):
    """A whole number of periods of the tone on level from OVERLOAD_FROM, as a pwl."""
    time = np.linspace(OVERLOAD_FROM, OVERLOAD_TO, int((OVERLOAD_TO - OVERLOAD_FROM) * TONE) * BURST_POINTS + 1)
    values = level + peak * np.sin(2 * np.pi * TONE * (time - OVERLOAD_FROM))
    return f"pwl(0 {level} " + " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(time, values)) + ")"


def pulse_low(vdd, start, width):
    """en high at T_ON, low from start for width."""
    return (f"pwl(0 0 {T_ON:g} 0 {T_ON + EDGE:g} {vdd} {start:g} {vdd} {start + EDGE:g} 0 "
            f"{start + width:g} 0 {start + width + EDGE:g} {vdd})")


def falls_at(vdd, start):
    return f"pwl(0 0 {T_ON:g} 0 {T_ON + EDGE:g} {vdd} {start:g} {vdd} {start + EDGE:g} 0)"


def cases(vdd):
    """name: (vc or None for the 4 MHz setting, differential input, top_circuit keywords)."""
    ramp = f"pwl(0 0 1u {vdd})"
    overload = (burst(OVERLOAD_SIDE, bench.VCM), burst(-OVERLOAD_SIDE, bench.VCM))
    return {
        "enable": (None, 0.2, {}),
        "en_glitch_5ns_in_hold": (None, 0.2, {"enable": pulse_low(vdd, 400e-9, 5e-9)}),
        "en_falls_in_hold": (None, 0.2, {"enable": falls_at(vdd, 400e-9)}),
        "en_falls_after_ready": (None, 0.2, {"enable": falls_at(vdd, 2e-6)}),
        "power_up_with_en_high": (None, 0.2, {"enable": ramp, "supply": ramp}),
        "vc_at_vss": (0.0, 0.2, {}),
        "vc_at_vdd": (vdd, 0.2, {}),
        "overload_2x": (None, 0.0, {"tone": overload}),
    }


def run_case(corner, name, vc, vid, keywords):
    final = wake.final_output(corner, vc, vid, f"{name}_final")
    control = f"""
save v(voutp) v(voutn) v(ready) v(en) i(vdd)
tran {wake.STEP:g} {STOP:g}
wrdata {name}.txt v(voutp)-v(voutn) v(ready) v(en) i(vdd)
"""
    circuit = wake.top_circuit(corner, vc, vid=vid, **keywords)
    bench.run(corner, name, bench.deck(corner, f"* {name}", circuit, control, INCLUDES))
    time, vout, ready, enable, idd = measure.read_table(corner.dir / f"{name}.txt", 5).T
    high = corner.vdd / 2
    rises = np.flatnonzero((ready[:-1] < high) & (ready[1:] >= high))
    falls = np.flatnonzero((ready[:-1] >= high) & (ready[1:] < high))
    tail = time >= STOP - TAIL
    row = {
        "ready_rises_us": ", ".join(f"{time[i] * 1e6:.3f}" for i in rises) or "never",
        "ready_falls_us": ", ".join(f"{time[i] * 1e6:.3f}" for i in falls) or "never",
        "ready_at_end": "high" if ready[-1] >= high else "low",
        "final_mv": final * 1e3,
        "end_mv": float(np.mean(vout[tail])) * 1e3,
        "ripple_mv": float(np.ptp(vout[tail])) * 1e3,
        "idd_end_ua": -float(np.mean(idd[tail])) * 1e6,
    }
    if rises.size and abs(final) > 1e-3:
        row["settle_err_pct"] = measure.settle_error_pct(time, vout, time[rises[-1]], final)
    if name.startswith("overload"):
        after = time >= OVERLOAD_TO
        row["peak_mv"] = float(np.max(np.abs(vout[time < OVERLOAD_TO]))) * 1e3
        settled = np.abs(vout[after] - vout[-1]) > 2e-3
        last = np.flatnonzero(settled)
        row["recovery_ns"] = (time[after][last[-1]] - OVERLOAD_TO) * 1e9 if last.size else 0.0
    return name, vc, row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*")
    args = parser.parse_args()

    folder = ROOT / "build" / "records" / "events"
    corner = bench.record_corner(folder, CELLS)
    kit = Path(bench.os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    with open(corner.netlist, "a") as cells:
        cells.write(f".include {kit}\n")
    vc4 = bench.find_vc(corner, [4e6])[4e6][0]

    chosen = {name: case for name, case in cases(corner.vdd).items()
              if not args.only or name in args.only}
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run_case, corner, name, vc4 if vc is None else vc, vid, keywords)
                   for name, (vc, vid, keywords) in chosen.items()]
        results = [future.result() for future in futures]

    print(f"events at tt, schematic, VC for 4 MHz = {vc4:.4f} V")
    for name, vc, row in results:
        values = ", ".join(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}"
                           for key, value in row.items())
        print(f"{name} (vc {vc:.3f} V): {values}")


if __name__ == "__main__":
    main()
