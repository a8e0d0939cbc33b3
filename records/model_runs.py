"""The model bench run through signoff sim for the model's records, and its folder read back."""

import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from wasp import bench  # noqa: E402
import model as model_bench  # noqa: E402

CONFIG = "signoff/wasp.toml"


def simulate(corner, out, name="model"):
    """Runs a bench (the model bench unless named) at one corner into out, and returns its
    folder and printed log."""
    command = ["signoff", "sim", CONFIG, name, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    folder = Path(out) / "spec" / name / corner
    if result.returncode != 0 or f"{name} {corner}: " not in output or "exited with" in output:
        raise bench.BenchError(f"the {name} bench failed at {corner}:\n{output}")
    return folder, (folder / "command.log").read_text()


def filter_model(folder, corner):
    """The model from the block runs in folder."""
    temp = bench.RECORD_CORNERS[corner][1]
    return model_bench.read_model(SimpleNamespace(dir=folder, temp=temp))


def figures(log, names):
    return model_bench.values(log, names)
