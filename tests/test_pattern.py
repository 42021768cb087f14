import pathlib

import pytest

from mobdram import pattern, requests, stimulus


# HELD CHECKERBOARD

def test_the_inverse_half_starts_from_the_checkerboard():
    levels = {line.split("=")[0]: line.split("=")[1] for line in pattern.held_checkerboard()}
    assert len(levels) == 256
    # word 0 of row 0 holds 0x00 and word 1 holds 0xFF; row 1 the other way round
    assert levels[".ic v(xdut.xcol0.xc0_sn)"] == "0"
    assert levels[".ic v(xdut.xcol1.xc0_sn)"] == "{vdd}"
    assert levels[".ic v(xdut.xcol0.xc1_sn)"] == "{vdd}"
    assert levels[".ic v(xdut.xcol15.xc15_sn)"] == "0"
    assert sum(value == "{vdd}" for value in levels.values()) == 128


# DECKS

def decks(tmp_path):
    return {half: pattern.deck_text(half, tmp_path / "header.spice", tmp_path / "cells.spice", pathlib.Path("/project"),
                                    1980.0)
            for half in pattern.HALVES}


def test_only_the_inverse_half_holds_the_cells(tmp_path):
    texts = decks(tmp_path)
    assert sum(line.startswith(".ic ") for line in texts["inverse"].splitlines()) == 256
    assert not any(line.startswith(".ic ") for line in texts["checkerboard"].splitlines())


def test_a_half_runs_its_own_compiled_sequencer(tmp_path):
    for half, text in decks(tmp_path).items():
        lines = text.splitlines()
        assert "tran 2n 1980n" in lines
        assert f'.model sequencer d_cosim simulation="ivlng" delay=1p sim_args=["/project/build/cosim/pattern_{half}.vvp"]' in lines
        assert '.include "/project/benches/cosim.spice"' in lines
        # the host's pins come in through cosim.spice, once
        assert '.include "/project/benches/host_pins.spice"' not in lines
        # without it ngspice runs a circuit with XSPICE devices at trtol 1
        assert lines.index("set xtrtol=10") < lines.index("tran 2n 1980n")


def test_a_half_without_its_compiled_sequencer_fails(fake_ngspice, monkeypatch, capsys):
    pathlib.Path("build/cosim/pattern_inverse.vvp").unlink()
    assert pattern.main([*fake_ngspice, "--corner", "tt"]) == 1
    assert "pattern_inverse.vvp is missing" in capsys.readouterr().err


def test_every_read_of_a_half_expects_the_complement_of_the_word_before_it():
    for inverse in (False, True):
        sequence = requests.pattern(inverse)
        words = [sequence.contents[stimulus.WORDS - 1]] + [read["expect"] for read in sequence.record()["reads"]]
        assert all(later == earlier ^ 0xFF for earlier, later in zip(words, words[1:]))


def test_the_halves_write_each_word_and_read_it_twice():
    for inverse in (False, True):
        record = requests.pattern(inverse).record()
        assert sorted(read["address"] for read in record["reads"]) == sorted(list(range(32)) * 2)
        assert {read["expect"] for read in record["reads"]} == {0x00, 0xFF}
    first = requests.pattern(False).record()["reads"][0]
    assert first["expect"] == stimulus.checkerboard(first["address"])
    assert requests.pattern(True).record()["reads"][0]["expect"] == stimulus.checkerboard(first["address"], True)


# WHOLE COMMAND ON A FAKE NGSPICE

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch, fake_program):
    run = fake_program("fake_pattern_ngspice.py")
    # the compiled sequencers that make cosim leaves for d_cosim
    root = tmp_path / "root"
    (root / "build/cosim").mkdir(parents=True)
    for half in pattern.HALVES:
        (root / f"build/cosim/pattern_{half}.vvp").write_text("#! vvp\n")
    monkeypatch.chdir(root)
    return ["--folder", str(run), "--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice")]


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_right_data_in_both_halves_gives_no_error(fake_ngspice, capsys):
    assert pattern.main([*fake_ngspice, "--corner", "tt"]) == 0
    found = figures(capsys.readouterr().out)
    assert {name: found[name] for name in ("checkerboard_errors", "inverse_errors", "bit_errors")} == \
        {"checkerboard_errors": 0, "inverse_errors": 0, "bit_errors": 0}
    assert found["wl_fire_v"] == pytest.approx(0.0, abs=1e-6)
    assert found["wl_rise_ns"] == pytest.approx(1.79, abs=0.01)
    assert found["row_path_error_ns"] == pytest.approx(0.0, abs=0.01)
    assert found["dl_split_mv"] == pytest.approx(200.0, abs=0.5)


def test_the_thinnest_data_line_split_is_kept(fake_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_MODE", "thin_split")
    assert pattern.main([*fake_ngspice, "--corner", "tt"]) == 0
    assert figures(capsys.readouterr().out)["dl_split_mv"] == pytest.approx(20.0, abs=0.5)


def test_a_flipped_bit_of_the_inverse_half_counts(fake_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_MODE", "flip")
    assert pattern.main([*fake_ngspice, "--corner", "tt"]) == 0
    found = figures(capsys.readouterr().out)
    assert (found["checkerboard_errors"], found["inverse_errors"], found["bit_errors"]) == (0, 1, 1)


def test_a_line_shut_late_shows_at_the_fire(fake_ngspice, monkeypatch, capsys):
    # the line falls through VPP/2 2 ns late, so it still sits at VPP when san fires
    monkeypatch.setenv("FAKE_MODE", "late_close")
    assert pattern.main([*fake_ngspice, "--corner", "tt"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["wl_fire_v"] == pytest.approx(3.3, abs=1e-3)
    assert found["row_path_error_ns"] == pytest.approx(2.0, abs=0.01)
    assert found["wl_fall_ns"] == pytest.approx(3.00, abs=0.01)


def test_a_corner_with_no_row_path_fails(fake_ngspice, capsys):
    assert pattern.main([*fake_ngspice, "--corner", "nokit"]) == 1


@pytest.mark.parametrize("mode", ["crash", "error", "nothing", "short", "unloaded"])
def test_a_half_that_fails_or_stops_early_fails_the_bench(fake_ngspice, mode, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_MODE", mode)
    assert pattern.main(fake_ngspice) == 1
    assert capsys.readouterr().out == ""


def test_the_command_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        pattern.main(["--header", "h", "--netlist", "n"])
