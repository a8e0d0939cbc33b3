#!/usr/bin/env python3
"""Core-minutes of a sign-off run's benches and faults, from its run folders.

Each run folder holds one ngspice thread's run of one bench at one corner or sample. Its
time is taken from the first file written in it to the last.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise SystemExit(f"{folder}: fewer than two files, so no time can be taken")
    return max(times) - min(times)


def bench_runs(spec):
    """(bench, run, seconds) for every run folder under a spec folder."""
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            yield bench.name, run.name, run_seconds(run)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default="build/signoff/wasp",
                        help="the configuration's folder of a whole signoff run")
    args = parser.parse_args()
    root = Path(args.run)
    spec = root / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no spec folder; run signoff run first")

    totals, counts = defaultdict(float), defaultdict(int)
    for bench, _, seconds in bench_runs(spec):
        totals[bench] += seconds
        counts[bench] += 1
    faults = root / "faults"
    fault_total = 0.0
    for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
        fault_spec = fault / "run" / "spec"
        if fault_spec.is_dir():
            fault_total += sum(seconds for _, _, seconds in bench_runs(fault_spec))
    if not totals:
        raise SystemExit(f"{spec}: no bench ran")

    print("| Bench | Runs | Core-minutes |")
    print("|---|---|---|")
    for bench in sorted(totals, key=totals.get, reverse=True):
        print(f"| {bench} | {counts[bench]} | {totals[bench] / 60:.1f} |")
    print(f"| faults | | {fault_total / 60:.1f} |")
    total = (sum(totals.values()) + fault_total) / 60
    print(f"| total | | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
