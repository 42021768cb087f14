"""The sequencer's Icarus benches (mobdram/logic.py): each runs clean, each can fail, and a broken
build or a stale timing table stops them with a non-zero exit."""
import pathlib
import shutil

import pytest

from mobdram import logic, timing

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "test_logic"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def broken_copy(name, old, new):
    """A copy of the sequencer with one slip, typed out at test time into build/test_logic/NAME."""
    source = logic.RTL.read_text()
    assert source.count(old) == 1, f"the slip for {name} no longer matches the sequencer"
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "mobdram_seq.sv"
    copy.write_text(source.replace(old, new))
    return folder, copy


def figure(text, name):
    values = logic.figure_lines(text, name)
    assert len(values) == 1
    return values[0]


def test_the_committed_parameters_are_the_timing_table():
    assert logic.TIMING_SVH.read_text() == timing.verilog(), "run make rtl"


def test_the_bench_passes_on_the_sequencer(capsys):
    assert logic.main(["seq", "--out", str(BUILD / "seq"), "--check"]) == 0
    out = capsys.readouterr().out
    assert figure(out, "failures") == 0
    assert "reads checked" in out


def test_reset_leaves_every_output_known(capsys):
    assert logic.main(["reset", "--out", str(BUILD / "reset"), "--check"]) == 0
    assert figure(capsys.readouterr().out, "unknown_outputs") == 0


def test_the_reset_test_finds_an_undriven_output(capsys):
    folder, copy = broken_copy("undriven_awake", "    assign awake = awake_q;\n", "")
    assert logic.main(["reset", "--out", str(folder), "--rtl", str(copy)]) == 0
    assert figure(capsys.readouterr().out, "unknown_outputs") >= 1
    assert logic.main(["reset", "--out", str(folder), "--rtl", str(copy), "--check"]) == 1


def test_the_bench_finds_awake_one_cycle_early(capsys):
    folder, copy = broken_copy("early_wake", "assign wake_last = wcnt[WW-1];", "assign wake_last = wcnt[WW-2];")
    assert logic.main(["seq", "--out", str(folder), "--rtl", str(copy)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "failures") > 0
    assert "awake" in out


def test_a_compile_error_fails_the_bench(capsys):
    folder, copy = broken_copy("syntax", "    assign awake = awake_q;\n", "    assign awake = awake_q\n")
    assert logic.main(["seq", "--out", str(folder), "--rtl", str(copy)]) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_a_stale_timing_table_fails_the_bench(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "mobdram_timing.svh"
    stale.write_text(timing.verilog().replace("ACCESS_HALVES = ", "ACCESS_HALVES = 1"))
    monkeypatch.setattr(logic, "TIMING_SVH", stale)
    monkeypatch.setattr(logic.check_timing, "__defaults__", (stale,))
    assert logic.main(["seq", "--out", str(tmp_path / "run")]) == 1
    assert "make rtl" in capsys.readouterr().err


def test_a_missing_figure_is_a_crash(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(logic.BENCHES, "reset", dict(logic.BENCHES["reset"], figure="no_such_figure"))
    assert logic.main(["reset", "--out", str(tmp_path)]) == 1
    assert "no_such_figure" in capsys.readouterr().err
