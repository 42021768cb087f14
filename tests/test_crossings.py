import pathlib
import shutil

import pytest

from mobdram import crossings
from mobdram.crossings import CrossingError

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path("tests/cases/crossings")
CONFIG = CASES / "crossings.toml"
SS_COLD = {"temp": 0, "vdd": 1.62, "vpp": 3.15}


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def log_text(name):
    return (CASES / name).read_text()


# CORNERS AND PINS

def test_pins_follow_the_include():
    assert crossings.pins(CONFIG, "ss_cold", "wordline") == SS_COLD
    assert crossings.pins(CONFIG, "fs_cold_restore", "restore") == {"temp": 0, "vdd": 1.98, "vpp": 3.15}


def test_generator_bench_is_not_given_vpp():
    assert crossings.pins(CONFIG, "fs_cold_restore", "vhalf") == {"temp": 0, "vdd": 1.98}
    assert crossings.pins(CONFIG, "no_vpp", "vhalf") == {"temp": 70, "vdd": 1.62}


def test_pins_print_as_at_settings(capsys):
    assert crossings.main(["pins", str(CONFIG), "restore", "fs_cold_restore"]) == 0
    assert capsys.readouterr().out.split() == ["--at", "temp=0", "--at", "vdd=1.98", "--at", "vpp=3.15"]


@pytest.mark.parametrize("config, corner", [
    (CONFIG, "tt"),
    (CONFIG, "no_vpp"),
    (CASES / "twice.toml", "ss_cold"),
    (CASES / "absent.toml", "ss_cold"),
])
def test_bad_corners_fail(config, corner):
    with pytest.raises(CrossingError):
        crossings.pins(config, corner, "wordline")


def test_main_fails_on_an_unknown_corner(capsys):
    assert crossings.main(["pins", str(CONFIG), "wordline", "tt"]) == 2
    assert capsys.readouterr().out == ""


# LOGS

def test_wordline_log_known_answer():
    run = crossings.read_log(log_text("wordline.ss_cold.log"), "wordline", "ss_cold", SS_COLD)
    assert run.figures == {"rise_time": "8.2851e-10", "fall_time": "1.0518e-09", "wl_rise_ns": "0.82851",
                           "wl_fall_ns": "1.0518", "idle_mv": "0.028958"}
    assert [(row.name, row.status) for row in run.rows] == [
        ("wordline_rise", "met"), ("wordline_fall", "missed"), ("wordline_idle_row", "not measured")]
    assert run.code == 1 and not run.clean and not run.fault
    assert run.verdict == "missed wordline_fall; not measured wordline_idle_row"
    assert run.netlists == "Schematic of wl_driver, wl_boost, cell_1t1c"


def test_met_and_failed_runs():
    met = crossings.read_log(log_text("restore.fs_cold_restore.log"), "restore", "fs_cold_restore",
                             {"temp": 0, "vdd": 1.98, "vpp": 3.15})
    assert met.clean and met.verdict == "met" and met.figures == {"stored_high_v": "1.9286"}
    failed = crossings.read_log(log_text("offset.ss_cold.log"), "offset", "ss_cold", SS_COLD)
    assert failed.verdict == "failed" and failed.figures == {} and not failed.rows
    assert failed.fault.startswith("the command of bench offset exited with 1: trim: the latch never read high")


def test_figure_ranges_and_none():
    assert crossings.figures_of("margin_mv=210.5, offset_mv=none") == {"margin_mv": "210.5", "offset_mv": "none"}
    assert crossings.figures_of("offset_mv=-2.1..3.4(sigma 2.4)") == {"offset_mv": "-2.1..3.4(sigma 2.4)"}
    assert crossings.figures_of("ngspice: Error: unknown subckt: xc0 wl bl0 0 cell_1t1c") is None


@pytest.mark.parametrize("change", [
    lambda text: text.replace("signoff exited 1\n", ""),
    lambda text: text.replace("Not a sign-off.", "Not signed."),
    lambda text: text.replace("row wordline_rise, met", "row wordline_rise, passed"),
    lambda text: text.replace("temp=0.0 vdd=1.62 vpp=3.15:", "temp=70.0 vdd=1.62 vpp=3.15:"),
    lambda text: text.replace("temp=0.0 vdd=1.62 vpp=3.15:", "vdd=1.62 vpp=3.15:"),
    lambda text: text.replace("wordline ss_cold temp", "wordline ff_hot temp"),
    lambda text: text.split("\n", 1)[1],
    lambda text: "",
])
def test_garbled_logs_fail(change):
    with pytest.raises(CrossingError):
        crossings.read_log(change(log_text("wordline.ss_cold.log")), "wordline", "ss_cold", SS_COLD)


@pytest.mark.parametrize("name, bench, corner, pinned, status", [
    ("restore.fs_cold_restore.log", "restore", "fs_cold_restore", {"temp": 0, "vdd": 1.98, "vpp": 3.15}, ("exited 0", "exited 1")),
    ("offset.ss_cold.log", "offset", "ss_cold", SS_COLD, ("exited 1", "exited 0")),
])
def test_exit_status_against_the_log_fails(name, bench, corner, pinned, status):
    with pytest.raises(CrossingError):
        crossings.read_log(log_text(name).replace(*status), bench, corner, pinned)


def test_log_names_and_files(tmp_path):
    with pytest.raises(CrossingError):
        crossings.load(CONFIG, tmp_path / "wordline.ss_cold.log")
    unnamed = tmp_path / "wordline.log"
    shutil.copy(CASES / "wordline.ss_cold.log", unnamed)
    with pytest.raises(CrossingError):
        crossings.load(CONFIG, unnamed)


# TABLE

def test_table_and_exit_status(capsys):
    logs = [str(CASES / name) for name in ("restore.fs_cold_restore.log", "wordline.ss_cold.log", "offset.ss_cold.log")]
    assert crossings.main(["table", str(CONFIG), *logs]) == 1
    output = capsys.readouterr()
    lines = output.out.splitlines()
    assert "| ss_cold | ss | 0 | 1.62 | 3.15 | high, high |" in lines
    assert "| fs_cold_restore | fs | 0 | 1.98 | 3.15 | typical, typical |" in lines
    assert "| bench | ss_cold | fs_cold_restore |" in lines
    assert "| restore | not run | met |" in lines
    assert "| wordline | missed wordline_fall; not measured wordline_idle_row | not run |" in lines
    assert "| offset | failed | not run |" in lines
    assert "2 of 3 runs failed or missed a row" in output.err


def test_table_of_clean_runs_passes(capsys):
    assert crossings.main(["table", str(CONFIG), str(CASES / "restore.fs_cold_restore.log")]) == 0


def test_table_fails_on_a_missing_log(capsys, tmp_path):
    logs = [str(CASES / "restore.fs_cold_restore.log"), str(tmp_path / "access.ss_cold.log")]
    assert crossings.main(["table", str(CONFIG), *logs]) == 2
    assert capsys.readouterr().out == ""
