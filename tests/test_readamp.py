import pathlib

import pytest

from mobdram import readamp, stimulus


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch, fake_program):
    run = fake_program("fake_readamp_ngspice.py")
    (tmp_path / "cells.spice").write_text(".subckt write_driver din dout dl dlb we ra0 idle busy sense_b vblp vdd vss\n.ends\n")
    return ["--folder", str(run), "--header", str(tmp_path / "header.spice"),
            "--netlist", str(tmp_path / "cells.spice"), "--vdd", "1.8"]


@pytest.mark.parametrize("trip", [6.2, -9.4])
def test_a_known_offset_is_found_within_the_bracket(fake_ngspice, trip, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_TRIP", str(trip))
    assert readamp.main(fake_ngspice) == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "offset_mv"
    assert float(value) == pytest.approx(trip, abs=readamp.BRACKET_MV / 2)


@pytest.mark.parametrize("mode", ["nan", "failed", "backwards"])
def test_a_bad_answer_fails_the_sample(fake_ngspice, mode, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_TRIP", "3.0")
    monkeypatch.setenv("FAKE_MODE", mode)
    assert readamp.main(fake_ngspice) == 1
    assert capsys.readouterr().out == ""


def test_the_deck_holds_one_amplifier_and_its_trim(tmp_path):
    text = readamp.deck_text(tmp_path / "header.spice", tmp_path / "cells.spice", pathlib.Path("/project"))
    assert ".param trim_mv=0" in text.splitlines()
    assert '.include "/project/benches/readamp.spice"' in text.splitlines()
    assert "trim_mv/2000" in text


def test_a_step_fires_and_decides_after_the_release():
    commands = readamp.step_commands(4, 2.5, 1.8)
    assert commands[:2] == ["alterparam trim_mv=2.5", "reset"]
    assert any(command.startswith("meas tran fired_4 ") and "fall=1" in command for command in commands)
    assert any(command.startswith("meas tran decided_4 ") and "at=12n" in command for command in commands)
    assert stimulus.READ_AMPLIFIER_RELEASE_NS < stimulus.READ_AMPLIFIER_FIRE_NS < stimulus.READ_AMPLIFIER_DECIDE_NS


def test_the_sample_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        readamp.main(["--header", "h", "--netlist", "n", "--vdd", "1.8"])
