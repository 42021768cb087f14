import copy
import csv
import json
import math
import pathlib

import numpy as np
import pytest

from mobdram import model, model_bench, stimulus

CASES = pathlib.Path(__file__).parent / "cases"
PARAMETERS = CASES / "model_parameters.json"


def tree():
    return json.loads(PARAMETERS.read_text())


def retention(changes=None):
    data = tree()
    for path, value in (changes or {}).items():
        place = data
        for key in path[:-1]:
            place = place[key]
        place[path[-1]] = value
    return model.Retention(model.parameters(data))


# EQUATIONS

def test_transfer_is_the_cell_share_of_both_capacitances():
    assert model.transfer(40e-15, 60e-15) == pytest.approx(0.4)


def test_a_stored_1_loses_the_coupling_and_a_stored_0_gains_it():
    one = model.split(1.8, 0.9, 40e-15, 60e-15, 0.02)
    zero = model.split(0.0, 0.9, 40e-15, 60e-15, 0.02)
    assert one == pytest.approx(0.34)
    assert zero == pytest.approx(-0.38)


def test_a_half_share_gives_half_the_split():
    assert model.split(1.8, 0.9, 40e-15, 60e-15, 0.0, complete=0.5) == pytest.approx(0.18)


def test_a_stored_0_after_1_ms():
    # 0.1 log10(1 + ln10 x 1 pA x 1 ms / (0.1 V x 40 fF)) = 0.1 log10(1.575646)
    assert model.stored_zero(1e-3, 1e-12, 0.1, 40e-15) == pytest.approx(0.0197459, rel=1e-5)


def test_a_stored_0_follows_its_own_equation():
    # Euler steps of Cs dVs/dt = I0 10^(-Vs/S), 4 pA and 90 mV a decade into 36 fF for 10 ms
    level, step = 0.0, 1e-7
    for _ in range(100000):
        level += 4e-12 * 10 ** (-level / 0.09) / 36e-15 * step
    assert model.stored_zero(1e-2, 4e-12, 0.09, 36e-15) == pytest.approx(level, rel=1e-3)


def test_a_stored_0_rises_as_its_current_over_a_short_hold():
    assert model.stored_zero(1e-6, 1e-12, 0.1, 40e-15) == pytest.approx(1e-12 * 1e-6 / 40e-15, rel=1e-3)


def test_a_stored_1_falls_by_its_junction_current():
    assert model.stored_one(1e-3, 20e-15, 40e-15, 1.8) == pytest.approx(1.7995)


def test_ktc_noise_at_27_c():
    # kT/Cs x 0.4^2 + kT/(100 fF), kT at 300.15 K
    kt = 1.380649e-23 * 300.15
    expected = math.sqrt(kt / 40e-15 * 0.16 + kt / 100e-15)
    assert model.ktc_sigma(27, 40e-15, 60e-15) == pytest.approx(expected)
    assert model.ktc_sigma(27, 40e-15, 60e-15) == pytest.approx(2.409e-4, rel=1e-3)


def test_probability_below_a_threshold():
    assert float(model.below(0.1, 0.0, 0.01, 0.0, 0.1)) == pytest.approx(0.5)
    assert float(model.below(0.1, 0.0, 0.01, 0.0, 0.08)) == pytest.approx(0.0227501, rel=1e-5)
    # the offset counts against the split, and the two spreads add in quadrature
    assert float(model.below(0.1, 0.02, 0.006, 0.008, 0.1)) == pytest.approx(0.9772499, rel=1e-5)


def test_no_spread_fails():
    with pytest.raises(model.ModelError):
        model.below(0.1, 0.0, 0.0, 0.0, 0.1)


# SHARE

def linear_table(conductance=40e-6, vpp=3.3):
    gates, levels = [0.0, vpp], [0.0, 0.9, 1.8]
    currents = [[[conductance * gate / vpp * (cell - line) for cell in levels] for line in levels] for gate in gates]
    return model.OnCurrent(gates, levels, levels, currents)


def test_the_table_is_exact_on_a_linear_current():
    table = linear_table()
    assert float(table(1.65, 0.3, 1.2)) == pytest.approx(40e-6 * 0.5 * 0.9)
    assert float(table(3.3, 1.7, 0.1)) == pytest.approx(-40e-6 * 1.6)


def test_a_level_outside_the_table_fails():
    with pytest.raises(model.ModelError):
        linear_table()(3.3, 0.9, 1.9)


def test_a_table_of_the_wrong_shape_fails():
    with pytest.raises(model.ModelError):
        model.OnCurrent([0, 3.3], [0, 1.8], [0, 1.8], np.zeros((2, 2, 3)))


def test_a_share_through_a_constant_conductance_settles_as_an_rc():
    # 40 fF on both sides through 20 uS: 20 fF in series, a time constant of 1 ns, open for 1 ns
    wordline = model.Wordline([0.0, 1e-9], [3.3, 3.3])
    complete = model.completeness(1.8, 0.9, 40e-15, 40e-15, linear_table(20e-6), wordline)
    assert float(complete) == pytest.approx(1 - math.exp(-1), rel=1e-5)
    cell, line = model.share(1.8, 0.9, 40e-15, 40e-15, linear_table(20e-6), wordline)
    # the charge moved from the cell lands on the line
    assert float(1.8 - cell) == pytest.approx(float(line - 0.9))


def test_the_share_is_the_same_for_a_stored_0():
    wordline = model.Wordline([0.0, 1e-9], [3.3, 3.3])
    complete = model.completeness(0.0, 0.9, 40e-15, 40e-15, linear_table(20e-6), wordline)
    assert float(complete) == pytest.approx(1 - math.exp(-1), rel=1e-5)


def test_a_closed_wordline_shares_nothing():
    wordline = model.Wordline([0.0, 1e-9], [0.0, 0.0])
    assert float(model.completeness(1.8, 0.9, 40e-15, 40e-15, linear_table(), wordline)) == pytest.approx(0.0)


# HOLD SEARCH

def test_the_hold_search_finds_a_known_edge_in_a_fixed_count():
    calls = []

    def margin(hold):
        calls.append(hold)
        return 1e-3 - hold

    assert model.hold_time(margin) == pytest.approx(1e-3, rel=1e-6)
    assert len(calls) == model.HOLD_STEPS + 2


def test_a_hold_that_fails_at_once_is_0_and_one_that_never_fails_is_the_longest():
    assert model.hold_time(lambda hold: -1.0) == 0.0
    assert model.hold_time(lambda hold: 1.0) == model.LONGEST_HOLD_S


# FITS

def test_the_fit_recovers_i0_and_s():
    levels = np.array(model_bench.FIT_LEVELS_V)
    i0, slope = model.fit_subthreshold(levels, 2e-12 * 10 ** (-levels / 0.09))
    assert i0 == pytest.approx(2e-12)
    assert slope == pytest.approx(0.09)


def test_the_fit_takes_a_column_a_device():
    levels = np.array(model_bench.FIT_LEVELS_V)
    currents = np.stack([1e-12 * 10 ** (-levels / 0.1), 3e-12 * 10 ** (-levels / 0.08)], axis=1)
    i0, slope = model.fit_subthreshold(levels, currents)
    assert list(i0) == pytest.approx([1e-12, 3e-12])
    assert list(slope) == pytest.approx([0.1, 0.08])


@pytest.mark.parametrize("currents", [[1e-12, 5e-13, 0.0], [1e-12, 2e-12, 4e-12], [1e-12, float("nan"), 1e-13]])
def test_a_fit_on_no_leakage_or_a_rising_one_fails(currents):
    with pytest.raises(model.ModelError):
        model.fit_subthreshold([0.0, 0.05, 0.1], currents)


# PARAMETERS

def test_the_written_parameters_load():
    parameters = model.load(PARAMETERS)
    line = parameters.lines[27.0]["blb"]
    assert line.cs == pytest.approx(40e-15)
    assert line.coupling == pytest.approx(8e-3)
    # (40 + 45) / 0.9 - 40 fF for a 1, (40 + 50) / 0.9 - 40 fF for a 0
    assert line.cbl(1) == pytest.approx(54.4444e-15, rel=1e-5)
    assert line.cbl(0) == pytest.approx(60e-15, rel=1e-5)
    assert list(parameters.draws[70.0].i0) == pytest.approx([1e-12, 2e-12, 4e-12, 3e-12])
    assert parameters.offset.samples == 5


@pytest.mark.parametrize("path, words", [
    (["offset", "sigma_mv"], "offset.sigma_mv"),
    (["lines", "70", "blb", "cs_ff"], "lines.70.blb.cs_ff"),
    (["draws", "70", "i0_pa"], "draws.70.i0_pa"),
    (["wordline", "27"], "wordline"),
    (["vdd_v"], "vdd_v"),
])
def test_a_missing_parameter_fails_by_name(path, words):
    data = tree()
    place = data
    for key in path[:-1]:
        place = place[key]
    del place[path[-1]]
    with pytest.raises(model.ModelError, match=words.replace(".", r"\.")):
        model.parameters(data)


@pytest.mark.parametrize("path, value", [
    (["offset", "sigma_mv"], "5 mV"),
    (["lines", "27", "bl", "follow_one"], 1.5),
    (["lines", "27", "bl", "line_zero_ff"], -45.0),
    (["leakage", "70", "slope_mv"], None),
    (["draws", "27", "junction_fa"], [2.0, 2.0, 2.0]),
    (["on", "27", "current_ua"], [[0.0]]),
    (["offset", "samples"], 1),
    (["offset", "samples"], 2.5),
])
def test_a_garbled_parameter_fails(path, value):
    data = tree()
    place = data
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = value
    with pytest.raises(model.ModelError, match="model parameters"):
        model.parameters(data)


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"vdd_v": 1.8,')
    with pytest.raises(model.ModelError):
        model.load(path)
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "absent.json")


# RETENTION

def test_a_stored_1_limits_the_hold_at_its_worst_junction():
    # the worst stored 1 sits on BLB (8 mV of coupling), less 1 mV of offset, 3 x 5 mV and 100 mV:
    # 1.8 - 25 fA t / 40 fF - 0.9 = 0.124 / 0.42353 V
    transfer = 40 / ((40 + 45) / 0.9)
    expected = (0.9 - 0.124 / transfer) * 40e-15 / 25e-15
    assert retention().hold(70) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("couplings", [(5.0, 8.0), (8.0, 5.0)])
def test_the_worse_line_sets_the_hold_on_either_side(couplings):
    changes = {("lines", "70", "bl", "coupling_mv"): couplings[0], ("lines", "70", "blb", "coupling_mv"): couplings[1]}
    transfer = 40 / ((40 + 45) / 0.9)
    assert retention(changes).hold(70) == pytest.approx((0.9 - 0.124 / transfer) * 40e-15 / 25e-15, rel=1e-4)


@pytest.mark.parametrize("currents", [[1.0, 2.0, 40000.0, 3.0], [40000.0, 3.0, 2.0, 1.0]])
def test_the_leakiest_drawn_cell_sets_the_hold_wherever_it_is_drawn(currents):
    # a stored 0 on BL, where 5 mV of coupling helps it least, must stay below 0.9 - 0.111 / 0.4 V
    found = retention({("draws", "70", "i0_pa"): currents}).hold(70)
    level = 0.9 - 0.111 / 0.4
    expected = (10 ** (level / 0.1) - 1) * 0.1 * 40e-15 / (math.log(10) * 40e-9)
    assert found == pytest.approx(expected, rel=1e-4)


def test_the_nominal_split_after_no_hold():
    # a 1 moves its line over the line's capacitance for a rising swing, a 0 over that for a falling one
    kept = retention().nominal(0.0, 27)
    assert float(kept[("bl", 1)][0]) == pytest.approx(0.9 * 40 / ((40 + 45) / 0.9) - 0.005, rel=1e-6)
    assert float(kept[("blb", 0)][0]) == pytest.approx(0.9 * 0.4 + 0.008, rel=1e-6)


def test_expected_failures_count_each_cell_on_both_lines_and_values():
    # offset equal to the stored 1 on BL: that case fails half the time, the stored 1 on BLB, 3 mV
    # weaker, fails always, and so do both stored 0s at 365 and 368 mV, so each cell fails 3.5 of 4 ways
    transfer = 40 / ((40 + 45) / 0.9)
    changes = {("offset", "mean_mv"): (0.9 * transfer - 0.005) * 1e3, ("offset", "sigma_mv"): 1e-3}
    assert retention(changes).failures(0.0, 70, 0.0) == pytest.approx(4 * 3.5 / 4, rel=1e-3)
    # 20 mV less of offset leaves every split at least 9 mV, some 36 sigma of noise, above it
    changes[("offset", "mean_mv")] -= 20.0
    assert retention(changes).failures(0.0, 70, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_failure_table_and_csv(tmp_path):
    compare = tmp_path / "compare.json"
    compare.write_text(json.dumps({"27": [{"row": 0, "line": "bl", "value": 1, "hold_s": 1e-8, "split_mv": 370.0}]}))
    output = tmp_path / "failures.csv"
    assert model.main([str(PARAMETERS), "--compare", str(compare), "--csv", str(output)]) == 0
    with open(output) as handle:
        rows = list(csv.DictReader(handle))
    assert len([row for row in rows if row["source"] == "model"]) == 2 * len(model.HOLDS_MS) * 4
    assert [row["split_mv"] for row in rows if row["source"] == "transistors"] == ["370"]


def test_failure_table_on_garbled_parameters_fails(tmp_path, capsys):
    path = tmp_path / "model.json"
    data = tree()
    del data["offset"]
    path.write_text(json.dumps(data))
    assert model.main([str(path)]) == 1
    assert "offset" in capsys.readouterr().err


# BENCH PIECES

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n.param vdd=1.8\n"


def test_the_header_moves_to_another_temperature_and_draws_mismatch():
    text = model_bench.header_variant(HEADER, temp_c=70, seed=7)
    assert ".temp 70" in text.splitlines()
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".option seed=7" in text.splitlines()
    assert ".temp 27" not in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 30\n"])
def test_a_header_without_one_temperature_fails(header):
    with pytest.raises(model_bench.BenchError):
        model_bench.header_variant(header, temp_c=70)


def test_every_access_device_is_found_in_the_slice():
    devices = model_bench.access_devices((CASES / "model_slice.spice").read_text())
    assert sorted(devices) == list(range(16))
    assert devices[0][0] == "xc0_sn"
    assert devices[4][0] == "xc4_sn"
    assert devices[0][1] == "sky130_fd_pr__nfet_g5v0d10v5"
    assert devices[0][2][-2:] == ["w=0.42", "l=1"]


def test_a_slice_without_its_storage_nodes_fails():
    text = (CASES / "model_slice.spice").read_text()
    with pytest.raises(model_bench.BenchError, match="rows \\[5\\]"):
        model_bench.access_devices(text.replace("wl5 xc5_sn", "wl5 vss"))
    with pytest.raises(model_bench.BenchError, match="extracted slice"):
        model_bench.access_devices(".subckt column_slice bl blb\nxc0 wl0 bl vss cell_1t1c\n.ends\n")


def steps(time, base, changes):
    """A level that starts at base and moves by each (time, step) from then on."""
    wave = np.full_like(time, base)
    for at, step in changes:
        wave = wave + np.where(time >= at * 1e-9, step, 0.0)
    return wave


def synthetic(record, bl, blb):
    time = np.arange(0, record["stop_ns"] + 1, 0.05) * 1e-9
    sense = [(read["start_ns"] + 5.0, 1.8) for read in record["reads"]]
    sense += [(read["start_ns"] + 15.0, -1.8) for read in record["reads"]]
    wordlines = {row: [] for row in (0, 1)}
    for read in record["reads"]:
        if read["row"] in wordlines:
            wordlines[read["row"]] += [(read["start_ns"] + 2.0, 3.3), (read["start_ns"] + 4.0, -3.3)]
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(san_en)": steps(time, 0.0, sense),
            "v(bl)": steps(time, 0.9, bl), "v(blb)": steps(time, 0.9, blb),
            "v(wl0)": steps(time, 0.0, wordlines[0]), "v(wl1)": steps(time, 0.0, wordlines[1])}


def test_line_parameters_from_known_moves():
    record = model_bench.parameter_sequence(wake_hold_ns=50.0).record()
    first, second = record["reads"]
    bl, blb = [], []
    # the cell at VDD/2 on BL leaves BL 3 mV under BLB; the one on BLB leaves BLB 2 mV over BL
    bl += [(first["start_ns"] + 3.0, -0.003), (first["start_ns"] + 10.0, 0.003)]
    blb += [(second["start_ns"] + 3.0, 0.002), (second["start_ns"] + 10.0, -0.002)]
    # BL: 50 fF alone with 10% of its move on BLB and 40 fF more with its cell, 55 fF over a rising
    # swing and 60 fF over a falling one; BLB: 60 fF, 20% and 30 fF, 65 and 70 fF
    sizes = {"bl": (50e-15, 0.9, 40e-15, {1: 55e-15, 0: 60e-15}), "blb": (60e-15, 0.8, 30e-15, {1: 65e-15, 0: 70e-15})}
    for window in record["windows"]:
        own = model_bench.side(window["row"])
        line, other = (bl, blb) if own == "bl" else (blb, bl)
        capacitance, follow, cell, swings = sizes[own]
        for index, (at, amps) in enumerate(window["pulses"]):
            charge = amps * model_bench.INJECT_NS * 1e-9
            load = swings[window["value"]] if window["kind"] == "swing" else capacitance + (cell if index else 0.0)
            line.append((at + 1.0, charge / load))
            other.append((at + 1.0, charge / load * (1 - follow)))
    lines = model_bench.line_parameters(synthetic(record, bl, blb), record, 3.3)
    assert lines["bl"]["coupling_mv"] == pytest.approx(3.0)
    assert lines["blb"]["coupling_mv"] == pytest.approx(-2.0)
    assert lines["bl"]["line_ff"] == pytest.approx(50.0)
    assert lines["bl"]["follow"] == pytest.approx(0.9)
    assert lines["bl"]["cs_ff"] == pytest.approx(40.0)
    assert lines["bl"]["line_one_ff"] == pytest.approx(55.0)
    assert lines["bl"]["line_zero_ff"] == pytest.approx(60.0)
    assert lines["blb"]["line_ff"] == pytest.approx(60.0)
    assert lines["blb"]["follow_zero"] == pytest.approx(0.8)
    assert lines["blb"]["cs_ff"] == pytest.approx(30.0)
    assert lines["blb"]["line_one_ff"] == pytest.approx(65.0)
    assert lines["blb"]["line_zero_ff"] == pytest.approx(70.0)
    assert lines["bl"]["level_v"] == pytest.approx(0.9)


def test_a_charge_that_does_not_move_its_line_fails():
    record = model_bench.parameter_sequence(wake_hold_ns=50.0).record()
    with pytest.raises(model_bench.BenchError):
        model_bench.line_parameters(synthetic(record, [], []), record, 3.3)


def test_transistor_splits_point_toward_the_stored_value():
    record = model_bench.compare_sequence(hold_ns=100.0, wake_hold_ns=50.0).record()
    bl, blb = [], []
    for read in record["reads"]:
        row, start = read["row"], read["start_ns"]
        toward = 0.3 if stimulus.stored(row) else -0.35
        # the row's own line moves toward its value, the other one stays
        moves = bl if row % 2 == 0 else blb
        moves += [(start + 3.0, toward), (start + 10.0, -toward)]
    points = model_bench.transistor_splits(synthetic(record, bl, blb), record)
    assert [point["split_mv"] for point in points] == pytest.approx(
        [300.0 if stimulus.stored(point["row"]) else 350.0 for point in points])
    assert [point["line"] for point in points[:4]] == ["bl", "blb", "bl", "blb"]
    assert points[4]["hold_s"] > 4 * 50e-9 + 100e-9


def test_the_wordline_pulse_runs_from_its_rise_to_its_fall():
    record = model_bench.parameter_sequence(wake_hold_ns=50.0).record()
    waves = synthetic(record, [], [])
    pulse = model_bench.wordline_pulse(waves, record, 3.3)
    assert pulse["time_ns"][0] == 0.0
    assert pulse["time_ns"][-1] == pytest.approx(2.0, abs=0.06)
    assert max(pulse["gate_v"]) == pytest.approx(3.3)


class FakeRetention:
    def __init__(self, kept):
        self.kept = kept

    def nominal(self, hold, temp):
        return {key: np.array([value]) for key, value in self.kept.items()}


@pytest.mark.parametrize("model_mv", [(330.0, 360.0), (360.0, 330.0)])
def test_the_worst_error_of_the_reads_is_taken_in_either_order(model_mv):
    points = [{"row": 0, "line": "bl", "value": 1, "hold_s": 0.0, "split_mv": 300.0},
              {"row": 2, "line": "bl", "value": 0, "hold_s": 0.0, "split_mv": 300.0}]
    fake = FakeRetention({("bl", 1): model_mv[0] * 1e-3, ("bl", 0): model_mv[1] * 1e-3})
    assert model_bench.compare(fake, points, 27) == pytest.approx(20.0)


def test_a_read_against_its_value_fails():
    points = [{"row": 0, "line": "bl", "value": 1, "hold_s": 0.0, "split_mv": -12.0}]
    with pytest.raises(model_bench.BenchError):
        model_bench.compare(FakeRetention({("bl", 1): 0.3}), points, 27)


def test_the_bench_fails_on_a_schematic_slice(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt column_slice bl blb\nxc0 wl0 bl vss cell_1t1c\n.ends\n")
    code = model_bench.main(["--folder", str(tmp_path), "--header", str(tmp_path / "header.spice"),
                             "--netlist", str(netlist), "--vdd", "1.8", "--vpp", "3.3", "--temp", "27"])
    assert code == 1
    assert "extracted slice" in capsys.readouterr().err


def test_the_bench_fails_on_a_missing_netlist(tmp_path):
    code = model_bench.main(["--folder", str(tmp_path), "--header", str(tmp_path / "header.spice"),
                             "--netlist", str(tmp_path / "absent.spice"), "--vdd", "1.8", "--vpp", "3.3",
                             "--temp", "27"])
    assert code == 1
