import json
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from mobdram import breakdown
from mobdram.breakdown import BreakdownError
from mobdram.waves import load

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path("tests/cases/breakdown")
NS = 1e-9


@pytest.fixture
def toy(tmp_path, monkeypatch):
    """A copy of the toy project in a scratch root, so every include resolves and nothing lands in the tree."""
    shutil.copytree(ROOT / CASES, tmp_path / CASES)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def build(output="out", **changes):
    for name, (old, new) in changes.items():
        path = CASES / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    # the toy has no sequencer, so no vectors of its accesses
    return breakdown.build(str(CASES / "deck.sp"), [str(CASES / "cells.spice")], output, "toy", window=())


def window():
    # the toy's two energy reads run from 20 to 40 ns
    return 20.0 * NS, 40.0 * NS, 2


# DECK

def test_every_supply_pin_gets_its_own_meter(toy):
    plan = build()
    assert plan["counts"] == {"load": 3, "pump": 1, "bit": 2}
    assert plan["levels"] == {"row": 2}
    meters = {meter["vector"]: (meter["row"], meter["supply"]) for meter in plan["meters"]}
    assert meters == {
        "i(v.xdut.vmeter_xload_vdd)": ("load", "vdd"),
        "i(v.xdut.vmeter_xpump_vpp)": ("pump", "vpp"),
        "i(v.xdut.vmeter_xpump_vdd)": ("pump", "vdd"),
        "i(v.xdut.xrow0.vmeter_xleak_vdd)": ("load", "vdd"),
        "i(v.xdut.xrow1.vmeter_xleak_vdd)": ("load", "vdd"),
    }
    assert plan["supplies"] == [{"supply": "vdd", "net": "vdd", "source": "vdd"},
                                {"supply": "vpp", "net": "vpp", "source": "vpp"}]
    assert plan["bench"] == [{"source": "vbench", "net": "vbench"}]


def test_the_metered_copy_reroutes_the_supply_pins_alone(toy):
    build()
    text = pathlib.Path("out/netlist/toy.spice").read_text().splitlines()
    assert "xpump meter_xpump_vpp meter_xpump_vdd vss pump" in text
    assert "vmeter_xpump_vpp vpp meter_xpump_vpp 0" in text
    assert "xrow1 in vdd vss row" in text
    assert "cwire in vss 10f" in text
    row = pathlib.Path("out/netlist/row.spice").read_text().splitlines()
    assert "xleak in meter_xleak_vdd vss load" in row
    assert "xbit in vss bit" in row
    deck = pathlib.Path("out/breakdown.sp").read_text()
    assert ".include out/netlist/toy.spice" in deck
    assert ".include tests/cases/breakdown/harness.spice" in deck
    assert "tran 0.1n 40n" in deck


def test_the_toy_run_gives_its_known_energies(toy):
    build()

    # the cells come in ahead of the deck's own lines, as signoff supplies them
    lines = pathlib.Path("out/breakdown.sp").read_text().splitlines()
    lines.insert(1, f".include {CASES / 'cells.spice'}")
    pathlib.Path("run.sp").write_text("\n".join(lines) + "\n")
    finished = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, timeout=120)
    assert finished.returncode == 0, finished.stdout + finished.stderr

    plan = breakdown.read_plan("out/meters.json")
    result = breakdown.energies(load(breakdown.WAVES), plan, window())
    breakdown.check_complete(result)

    # static currents over 10 ns per read
    assert result.rows["load"] == {"vdd": pytest.approx(54.0, rel=1e-3)}
    assert result.rows["pump"] == {"vdd": pytest.approx(9.0, rel=1e-3), "vpp": pytest.approx(33.0, rel=1e-3)}
    assert result.rows["bit"] == {}
    assert result.macro == {"vdd": pytest.approx(63.0, rel=1e-3), "vpp": pytest.approx(33.0, rel=1e-3)}
    assert result.levels["row"] == (2, {"vdd": pytest.approx(36.0, rel=1e-3)})
    assert result.bench == {"vbench": pytest.approx(18.0, rel=1e-3)}


def test_a_block_with_no_supply_pin_is_listed_with_dashes(toy):
    plan = build()
    assert not [meter for meter in plan["meters"] if meter["row"] == "bit"]
    result = breakdown.energies(synthetic_waves(plan), plan, window())
    line = next(line for line in breakdown.table(result, "tt").splitlines() if line.startswith("bit "))
    assert line.split() == ["bit", "2", "-", "-", "-"]


@pytest.mark.parametrize("name, old, new", [
    ("toy.spice", "cwire in vss 10f", "ewire in vss vdd vss 1"),
    ("toy.spice", "xload in vdd vss load", "xload in vdd load"),
    ("toy.spice", "xload in vdd vss load", "xload in vdd vss nocell"),
    ("toy.spice", ".ends toy", ""),
    ("row.spice", "* one row of the toy macro", "+ vdd vss"),
    ("row.spice", ".subckt row in vdd vss", ".subckt row in vdd vss\n.include elsewhere.spice"),
    ("toy.spice", ".subckt toy vdd vpp vss in", ".subckt toy vcc vbb vss in"),
    ("toy.spice", "xrow1 in", "xrow1 in vpp vss row\nxrow2 in"),
    ("harness.spice", "vpp vpp 0 3.3", "vpp 0 vpp -3.3"),
    ("harness.spice", "xdut vdd vpp 0 in toy", "xdut vdd vpp 0 in toy\nxdut2 vdd vpp 0 in toy"),
    ("deck.sp", "tran 0.1n 40n", "tran 0.1n 40n\nalter vdd 1.6"),
    ("deck.sp", "tran 0.1n 40n", "op"),
    ("deck.sp", ".include tests/cases/breakdown/harness.spice", ".include tests/cases/breakdown/absent.spice"),
])
def test_a_netlist_it_cannot_follow_fails(toy, name, old, new):
    with pytest.raises(BreakdownError):
        build(**{name: (old, new)})


def test_a_taken_meter_name_fails(toy):
    with pytest.raises(BreakdownError):
        build(**{"toy.spice": ("cwire in vss 10f", "cwire meter_xload_vdd vss 10f")})


def test_a_missing_cell_library_fails(toy):
    with pytest.raises(BreakdownError):
        breakdown.build(str(CASES / "deck.sp"), [str(CASES / "nothing*.spice")], "out", "toy")


def test_a_device_on_a_supply_gets_a_row_of_its_level(toy):
    plan = build(**{"toy.spice": ("cwire in vss 10f", "cwire in vss 10f\ncdecap vpp vss 1p")})
    assert plan["counts"]["toy devices"] == 1
    assert {"vector": "i(v.xdut.vmeter_cdecap_1)", "row": "toy devices", "supply": "vpp", "within": []} in plan["meters"]


# ENERGY

def synthetic_waves(plan, pulses=None, stop_ns=40.0):
    """Waves with a 1 ns pulse of 1 mA on every meter unless pulses gives its own, and sources that match."""
    time = np.arange(0.0, stop_ns + 0.005, 0.01) * NS
    pulse = np.where((time >= 25 * NS) & (time < 26 * NS), 1e-3, 0.0)
    waves = {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(vpp)": np.full_like(time, 3.3),
             "v(vbench)": np.full_like(time, 1.8), "i(vbench)": np.zeros_like(time)}
    drawn = {"vdd": np.zeros_like(time), "vpp": np.zeros_like(time)}
    for meter in plan["meters"]:
        current = (pulses or {}).get(meter["vector"], pulse)
        waves[meter["vector"]] = current
        drawn[meter["supply"]] = drawn[meter["supply"]] + current
    waves["i(vdd)"], waves["i(vpp)"] = -drawn["vdd"], -drawn["vpp"]
    return waves


def test_a_known_pulse_gives_its_energy_a_read(toy):
    plan = build()
    result = breakdown.energies(synthetic_waves(plan), plan, window())

    # 1 mA for 1 ns on each meter, two reads
    assert result.rows["pump"]["vpp"] == pytest.approx(3.3 * 1e-3 * 1e-9 / 2 * 1e12, rel=1e-3)
    assert result.rows["pump"]["vdd"] == pytest.approx(0.9, rel=1e-3)
    assert result.rows["load"]["vdd"] == pytest.approx(3 * 0.9, rel=1e-3)
    assert result.macro["vdd"] == pytest.approx(4 * 0.9, rel=1e-3)
    breakdown.check_complete(result)


def test_a_pulse_outside_the_window_counts_nothing(toy):
    plan = build()
    waves = synthetic_waves(plan)
    early = np.where(waves["time"] < 19 * NS, 1e-3, 0.0)
    waves["i(v.xdut.vmeter_xload_vdd)"] = early
    result = breakdown.energies(waves, plan, window())
    assert result.rows["load"]["vdd"] == pytest.approx(2 * 0.9, rel=1e-3)


def test_a_reversed_meter_gives_a_negative_row_and_misses_the_source(toy):
    plan = build()
    waves = synthetic_waves(plan)
    waves["i(v.xdut.vmeter_xpump_vpp)"] = -waves["i(v.xdut.vmeter_xpump_vpp)"]
    result = breakdown.energies(waves, plan, window())
    assert result.rows["pump"]["vpp"] == pytest.approx(-1.65, rel=1e-3)
    with pytest.raises(BreakdownError):
        breakdown.check_complete(result)


@pytest.mark.parametrize("scale", [0.98, 1.02])
def test_rows_off_the_sources_in_either_direction_fail(toy, scale):
    plan = build()
    waves = synthetic_waves(plan)
    waves["i(vdd)"] = waves["i(vdd)"] * scale
    with pytest.raises(BreakdownError):
        breakdown.check_complete(breakdown.energies(waves, plan, window()))


@pytest.mark.parametrize("reference, passes", [(16.0, True), (16.1, True), (15.8, False), (16.4, False), (8.0, False)])
def test_the_energy_bench_must_agree_within_one_percent(toy, reference, passes):
    plan = build()
    result = breakdown.energies(synthetic_waves(plan), plan, window())
    result.macro = {"vdd": 10.0, "vpp": 6.0}
    if passes:
        assert "energy bench read_pj" in breakdown.compare(result, reference)
    else:
        with pytest.raises(BreakdownError):
            breakdown.compare(result, reference)


def test_a_missing_meter_vector_fails(toy):
    plan = build()
    waves = synthetic_waves(plan)
    del waves["i(v.xdut.xrow1.vmeter_xleak_vdd)"]
    with pytest.raises(BreakdownError):
        breakdown.energies(waves, plan, window())


def test_a_window_with_no_energy_read_fails(toy):
    plan = build()
    with pytest.raises(BreakdownError):
        breakdown.energies(synthetic_waves(plan), plan, (20.0 * NS, 40.0 * NS, 0))


# COMMAND

def write_waves(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


@pytest.fixture(autouse=True)
def toy_window(monkeypatch):
    # the toy has no sequencer, so its window stands in for the one read off the accesses
    monkeypatch.setattr(breakdown.cosim, "energy_window", lambda waves, record: window())


def run(folder, *extra):
    record = pathlib.Path("record.json")
    record.write_text('{"accesses": [], "reads": []}')
    return breakdown.main(["table", "--plan", "out/meters.json", "--folder", str(folder), "--corner", "tt",
                           "--record", str(record), *extra])


def test_the_table_command_prints_its_figures(toy, capsys):
    plan = build()
    pathlib.Path("run").mkdir()
    write_waves(pathlib.Path("run") / breakdown.WAVES, synthetic_waves(plan))
    assert run("run") == 0
    output = capsys.readouterr().out
    assert "macro_pj = 5.25" in output
    assert "sum of blocks" in output


@pytest.mark.parametrize("damage", ["no waves", "garbled waves", "garbled plan", "no plan"])
def test_the_table_command_fails_on_a_missing_or_garbled_input(toy, damage):
    plan = build()
    folder = pathlib.Path("run")
    folder.mkdir()
    if damage != "no waves":
        write_waves(folder / breakdown.WAVES, synthetic_waves(plan))
    if damage == "garbled waves":
        text = (folder / breakdown.WAVES).read_text().splitlines()
        text[5] = text[5].replace("e", "x", 3)
        (folder / breakdown.WAVES).write_text("\n".join(text) + "\n")
    if damage == "garbled plan":
        pathlib.Path("out/meters.json").write_text('{"macro": "toy", "meters": [')
    if damage == "no plan":
        pathlib.Path("out/meters.json").unlink()
    assert run("run") == 1


# DRAWN CELLS

def test_a_drawn_level_is_metered_as_a_block(toy):
    plan = breakdown.build(str(CASES / "deck.sp"), [str(CASES / "cells.spice")], "out", "toy", ("row",), window=())
    assert plan["levels"] == {}
    assert plan["counts"]["row"] == 2
    assert not any(".xrow" in meter["vector"] for meter in plan["meters"])


def test_drawn_cells_come_from_the_layout_keys(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "slice"\nlayout = "a.gds"\n[[cell]]\nname = "other"\n')
    assert breakdown.drawn_cells(config) == ["slice"]


@pytest.mark.parametrize("text", ["[[cell]\nname = 1", None])
def test_a_missing_or_garbled_configuration_fails(tmp_path, text):
    config = tmp_path / "config.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(BreakdownError):
        breakdown.drawn_cells(config)


def test_a_file_included_by_an_included_file_is_followed(toy):
    (CASES / "supply.spice").write_text("vpp vpp 0 3.3\n")
    plan = build(**{"harness.spice": ("vpp vpp 0 3.3", ".include tests/cases/breakdown/supply.spice")})
    assert "vpp" in [entry["source"] for entry in plan["supplies"]]
    deck = pathlib.Path("out/breakdown.sp").read_text()
    assert ".include tests/cases/breakdown/harness.spice" in deck


def test_a_level_that_only_a_nested_file_includes_fails(toy):
    with pytest.raises(BreakdownError):
        build(**{"deck.sp": (".include tests/cases/breakdown/row.spice\n", ""),
                 "harness.spice": ("vdd vdd 0 1.8", "vdd vdd 0 1.8\n.include tests/cases/breakdown/row.spice")})
