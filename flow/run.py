#!/usr/bin/env python3
"""Takes the sequencer's gate netlist through the kit's stock OpenROAD flow."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
NETLIST = ROOT / "build" / "seq" / "wasp_seq.v"
WORK = ROOT / "build" / "flow"
PLATFORM_FOLDER = Path("sky130hd") / "wasp_seq"
STAGES = ("logs", "objects", "reports", "results")


def folders(variant):
    return {stage: WORK / stage / PLATFORM_FOLDER / variant for stage in STAGES}


def run(variant, cores=2):
    if not NETLIST.is_file():
        raise SystemExit(f"missing {NETLIST.relative_to(ROOT)}: run make build first")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not name the OpenROAD flow scripts")

    # every run starts empty, so nothing of an earlier run is reused
    for path in folders(variant).values():
        shutil.rmtree(path, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    log = WORK / f"{variant}.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"FLOW_VARIANT={variant}", f"NUM_CORES={cores}"]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"the flow failed with exit code {result.returncode}, see {log}")
    return folders(variant)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", default="base")
    parser.add_argument("--cores", type=int, default=2)
    arguments = parser.parse_args()
    results = run(arguments.variant, arguments.cores)["results"]
    print(f"routed: {results / '6_final.odb'}")


if __name__ == "__main__":
    sys.exit(main())
