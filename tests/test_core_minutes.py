import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import core_minutes  # noqa: E402


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_run_takes_first_to_last_file(tmp_path):
    touch(tmp_path / "run" / "deck.sp", 1000.0)
    touch(tmp_path / "run" / "command.log", 1090.0)
    touch(tmp_path / "run" / "sub" / "data.txt", 1030.0)
    assert core_minutes.run_seconds(tmp_path / "run") == pytest.approx(90.0)


def test_run_with_one_file_fails(tmp_path):
    touch(tmp_path / "run" / "deck.sp", 1000.0)
    with pytest.raises(SystemExit):
        core_minutes.run_seconds(tmp_path / "run")


def test_totals_over_benches_and_faults(tmp_path):
    touch(tmp_path / "spec" / "ac" / "tt" / "a", 0.0)
    touch(tmp_path / "spec" / "ac" / "tt" / "b", 120.0)
    touch(tmp_path / "spec" / "stab" / "tt" / "a", 0.0)
    touch(tmp_path / "spec" / "stab" / "tt" / "b", 600.0)
    touch(tmp_path / "faults" / "f" / "run" / "spec" / "ac" / "tt" / "a", 0.0)
    touch(tmp_path / "faults" / "f" / "run" / "spec" / "ac" / "tt" / "b", 60.0)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "core_minutes.py"), str(tmp_path)],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert lines[2] == "| stab | 1 | 10.0 |"
    assert lines[3] == "| ac | 1 | 2.0 |"
    assert "| faults | | 1.0 |" in lines
    assert lines[-1] == "| total | | 13.0 |"


def test_missing_spec_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "core_minutes.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
