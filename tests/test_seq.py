import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import seq  # noqa: E402

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_model_figures():
    assert seq.model_figures(log("seq_model.log")) == {"failures": 3, "checks": 1204}


def test_reset_figures():
    assert seq.reset_figures(log("seq_reset.log")) == {"unknown_outputs": 23, "reset_samples": 1533}


def test_names_are_whole():
    text = "unknown_outputs_total = 9\nunknown_outputs = 4\nsamples = 10\n"
    assert seq.reset_figures(text)["unknown_outputs"] == 4


def test_missing_line_fails():
    with pytest.raises(seq.SeqError, match="no 'failures ='"):
        seq.model_figures("checks = 1204\n")
    with pytest.raises(seq.SeqError, match="no 'unknown_outputs ='"):
        seq.reset_figures("samples = 10\n")
    with pytest.raises(seq.SeqError):
        seq.model_figures("")


def test_garbled_line_fails():
    with pytest.raises(seq.SeqError, match="unreadable"):
        seq.model_figures(log("seq_garbled.log"))
    with pytest.raises(seq.SeqError, match="unreadable"):
        seq.reset_figures("samples = 10\nunknown_outputs = -1\n")


def test_repeated_line_fails():
    with pytest.raises(seq.SeqError, match="2 'failures ='"):
        seq.model_figures(log("seq_twice.log"))


def test_empty_run_fails():
    with pytest.raises(seq.SeqError, match="no checks"):
        seq.model_figures(log("seq_no_checks.log"))
    with pytest.raises(seq.SeqError, match="no samples"):
        seq.reset_figures("samples = 0\nunknown_outputs = 0\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(seq.SeqError, match="missing"):
        seq.reset_test(tmp_path, netlist=tmp_path / "wasp_seq.v")


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(seq.SeqError, match="missing"):
        seq.reset_test(tmp_path, netlist=CASES / "seq_netlist_garbled.v", pdk_root=str(tmp_path / "nokit"))


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(seq.SeqError, match="iverilog exited"):
        seq.reset_test(tmp_path, netlist=CASES / "seq_netlist_garbled.v")
