# ----------------------------------------------------------------------------
# test_seq_rtl.py  log parsing of the sequencer testbench run
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from ocatten import seq_rtl
from ocatten.seq_rtl import RunError

CASES = Path(__file__).resolve().parent / "cases" / "seq_rtl"


def read(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_clean_log():
    assert seq_rtl.parse_log(read("clean.log")) == {"failures": 0, "unknown_outputs": 0}


def test_failing_log():
    assert seq_rtl.parse_log(read("failing.log")) == {"failures": 3, "unknown_outputs": 2}


# ----------------------------------------------------------------------------
# broken logs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["truncated.log", "garbled.log"])
def test_broken_case(name):
    with pytest.raises(RunError):
        seq_rtl.parse_log(read(name))


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("seq_tb end\n", ""),
    lambda text: text.replace("seq_tb end\n", "seq_tb end\nseq_tb end\n"),
    lambda text: text.replace("seq_tb unknown_outputs 2\n", ""),
    lambda text: text.replace("seq_tb failures 3\n", "seq_tb failures 3\nseq_tb failures 0\n"),
    lambda text: text.replace("seq_tb failures 3", "seq_tb failures 0"),
    lambda text: text.replace("seq_tb failures 3", "seq_tb failures 2"),
    lambda text: text.replace("seq_tb cases 864", "seq_tb cases 0"),
    lambda text: text.replace("seq_tb end\n", "seq_tb end\nFATAL: time-out\n"),
    lambda text: text.replace("seq_tb cases", "ERROR: bad value\nseq_tb cases"),
    lambda text: text[:len(text) // 2],
])
def test_edited_log(edit):
    with pytest.raises(RunError):
        seq_rtl.parse_log(edit(read("failing.log")))


# ----------------------------------------------------------------------------
# runner
# ----------------------------------------------------------------------------

def test_missing_source_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seq_rtl, "SOURCES", [tmp_path / "missing.sv"])
    assert seq_rtl.main([str(tmp_path / "run")]) != 0
    assert capsys.readouterr().out == ""


def test_no_folder_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_rtl.main([]) != 0
    assert capsys.readouterr().out == ""
