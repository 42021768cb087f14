import math
import pathlib

import pytest

from mobdram import stimulus, trim

CASES = pathlib.Path(__file__).parent / "cases"


def latch(trips, gain=0.94, shift_mv=-29.0, window_mv=11.0):
    """A latch whose pair differential follows the injected one, and that decides outside a window about its trip."""
    def run(step, probes):
        results = {}
        for row, injected in probes.items():
            differential = gain * injected + shift_mv
            away = differential - trips[row]
            results[row] = (differential, 0 if abs(away) < window_mv / 2 else (1 if away > 0 else -1))
        return results
    return run


def searched(run, rows=(0, 1)):
    searches = {row: trim.TripSearch() for row in rows}
    return trim.search(run, searches), searches


# SEARCH

@pytest.mark.parametrize("trip", [7.3, -7.3])
def test_a_known_trip_is_found_within_the_final_bracket(trip):
    points, searches = searched(latch({0: trip, 1: -trip}))
    assert points[0] == pytest.approx(trip, abs=trim.BRACKET_MV / 2)
    assert points[1] == pytest.approx(-trip, abs=trim.BRACKET_MV / 2)
    for each in searches.values():
        assert len(each.trials) < trim.MOST_TRIALS


def test_last_low_and_last_high_sit_within_a_bracket_of_each_window_edge():
    _, searches = searched(latch({0: 7.3}), rows=(0,))
    lows = [trial.differential for trial in searches[0].trials if trial.decision < 0]
    highs = [trial.differential for trial in searches[0].trials if trial.decision > 0]
    assert 7.3 - 5.5 - trim.BRACKET_MV <= max(lows) <= 7.3 - 5.5
    assert 7.3 + 5.5 <= min(highs) <= 7.3 + 5.5 + trim.BRACKET_MV


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_the_figure_is_the_pair_differential_not_the_injected_one(gain):
    points, _ = searched(latch({0: 7.3, 1: -7.3}, gain=gain))
    assert points[0] == pytest.approx(7.3, abs=trim.BRACKET_MV / 2)
    assert points[1] == pytest.approx(-7.3, abs=trim.BRACKET_MV / 2)


def test_a_latch_with_no_undecided_window_is_bracketed_too():
    points, _ = searched(latch({0: 7.3, 1: -7.3}, window_mv=0.0))
    assert points[0] == pytest.approx(7.3, abs=trim.BRACKET_MV / 2)


def test_a_latch_that_never_decides_fails():
    with pytest.raises(trim.SearchError):
        searched(latch({0: 7.3, 1: 0.0}, window_mv=1e4))


def test_a_trip_beyond_the_reach_fails():
    with pytest.raises(trim.SearchError):
        searched(latch({0: 400.0, 1: 0.0}, shift_mv=0.0))


def test_a_decision_against_the_pair_fails():
    # reads high below its lowest low once the search comes close
    def run(step, probes):
        results = latch({0: 7.3})(step, probes)
        if step > 4:
            results[0] = (results[0][0] - 40.0, results[0][1])
        return results

    with pytest.raises(trim.SearchError):
        searched(run, rows=(0,))


@pytest.mark.parametrize("result", [(math.nan, 1), (3.0, 0.5), (math.inf, -1)])
def test_a_trial_without_a_clean_result_is_refused(result):
    with pytest.raises(trim.SearchError):
        trim.TripSearch().take(1.0, *result)


# STIMULUS

def test_trim_trials_keep_the_timing_of_a_sweep_trial():
    swept = stimulus.SliceSequence(["wl0", "wl1"], row_high="vpp")
    swept.trial(0, 4.0)
    swept.trial(1, -4.0)
    named = stimulus.trim().spice().replace("trim0_mv/2000", "0.002").replace("trim1_mv/2000", "-0.002")
    assert named == swept.spice()


# NGSPICE OUTPUT

NAMES = ["fired0_3", "decided0_3"]


def test_values_of_one_step_are_read():
    text = "ngspice 12 -> meas tran fired0_3 find pair\nfired0_3            =  -1.022225e-02\ndecided0_3 = 1.5e+00\n"
    assert trim.read_values(text, NAMES) == {"fired0_3": -1.022225e-02, "decided0_3": 1.5}


@pytest.mark.parametrize("text", [
    "fired0_3 = -1.0e-02\n",
    "fired0_3 = -1.0e-02\ndecided0_3 = nan\n",
    "fired0_3 = -1.0e-02\ndecided0_3 =\n",
    "fired0_3 = abc\ndecided0_3 = 1.5\n",
    "fired0_3 = -1.0e-02\nError: measure  decided0_3  find(AT) : out of interval\n meas tran decided0_3 find pair at=40n failed!\n",
    "fired0_3 = -1.0e-02\ndecided0_3 = 1.5\ndoAnalyses: TRAN:  Timestep too small\n",
    "fired0_3 = -1.0e-02\ndecided0_3 = 1.5\ndecided0_3 = 1.4\n",
    "",
])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(trim.SearchError):
        trim.read_values(text, NAMES)


# MISMATCH LISTINGS

LISTING = """ngspice 12 -> show m : delvto
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xs.xcs.xmn2.msky130 m.xs.xsa.xmn3.msky130
      model xs.xcs.xmn2:nshort_mo xs.xsa.xmn3:nshort_mo
     delvto             0.0491785            -0.0129286

     device m.xs.xc0.xm1.msky130_
      model xs.xc0.xm1:nshort_mo
     delvto              0.010166
"""


def test_a_listing_is_read_in_order():
    assert trim.device_values(LISTING, "delvto") == [
        ("m.xs.xcs.xmn2.msky130", "0.0491785"), ("m.xs.xsa.xmn3.msky130", "-0.0129286"),
        ("m.xs.xc0.xm1.msky130_", "0.010166")]


def test_a_listing_with_a_value_missing_fails():
    with pytest.raises(trim.SearchError):
        trim.device_values(LISTING.replace("            -0.0129286", ""), "delvto")


def drawn(values):
    return {"m": [(f"m{index}", value) for index, value in enumerate(values)], "c": [("c1", "4e-14")], "r": []}


def test_equal_draws_pass():
    trim.same_mismatch(drawn(["0.01", "-0.02"]), drawn(["0.01", "-0.02"]))


@pytest.mark.parametrize("first, second", [
    (drawn(["0.01", "-0.02"]), drawn(["0.01", "-0.021"])),
    (drawn(["0.01", "-0.021"]), drawn(["0.01", "-0.02"])),
    (drawn(["0.01", "-0.02"]), drawn(["0.01"])),
    (drawn(["0.01"]), {"m": [("m0", "0.01")], "c": [("c1", "4e-14")]}),
])
def test_different_draws_fail(first, second):
    with pytest.raises(trim.SearchError):
        trim.same_mismatch(first, second)


# SPLIT SEARCH DECK

def test_the_gates_take_over_the_rows_and_the_data_lines():
    text = trim.gated(stimulus.split_trim().spice())
    assert "bstim_sel0 base_sel0 0 v=pwl(time, " in text
    assert "bstim_dlb base_dlb 0 v=pwl(time, " in text
    assert "bstim_sel2 stim_sel2 0 v=pwl(time, " in text
    assert all(gate in text.splitlines() for gate in trim.GATES.values())


def test_a_stimulus_without_a_gated_pin_fails():
    text = stimulus.split_trim().spice()
    with pytest.raises(trim.SearchError):
        trim.gated("\n".join(line for line in text.splitlines() if not line.startswith("bstim_dlb ")))


@pytest.mark.parametrize("row, other", [(0, 1), (1, 0)])
def test_a_step_gates_its_own_row_and_splits_the_injection(row, other):
    slot, = stimulus.split_trim().record()["trials"]
    commands = trim.gate_commands(3, row, 12.0, slot, 1.8)
    assert f"alter esel{row} gain=1" in commands
    assert f"alter esel{other} gain=0" in commands
    assert "alter vtrim_dl dc=0.006" in commands
    assert "alter vtrim_dlb dc=-0.006" in commands
    assert not any(command.startswith(("reset", "alterparam")) for command in commands)


# WHOLE COMMAND ON A FAKE NGSPICE

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch, fake_program):
    run = fake_program("fake_ngspice.py")
    monkeypatch.setenv("FAKE_TRIPS", "7.3,-4.1")
    (tmp_path / "cells.spice").write_text(".subckt sense_amp bl blb ntail ptail san sapb vdd vss\n.ends\n")
    return ["--folder", str(run), "--header", str(tmp_path / "header.spice"),
            "--netlist", str(tmp_path / "cells.spice"), "--vdd", "1.8"]


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_the_offset_command_prints_the_trip_points_and_their_mean(fake_ngspice, capsys):
    assert trim.main(["offset", *fake_ngspice]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["offset_mv"] == pytest.approx(7.3, abs=trim.BRACKET_MV / 2)
    assert printed["offset_blb_mv"] == pytest.approx(-4.1, abs=trim.BRACKET_MV / 2)
    assert printed["systematic_mv"] == pytest.approx(5.7, abs=trim.BRACKET_MV / 2)


def test_an_offset_search_of_row_0_alone_prints_its_trip(fake_ngspice, capsys, tmp_path):
    assert trim.main(["offset", "--rows", "0", *fake_ngspice]) == 0
    printed = figures(capsys.readouterr().out)
    assert list(printed) == ["offset_mv"]
    assert printed["offset_mv"] == pytest.approx(7.3, abs=trim.BRACKET_MV / 2)
    deck = (tmp_path / "run" / "offset_trim.sp").read_text()
    assert "trim0_mv" in deck and "trim1_mv" not in deck


@pytest.mark.parametrize("bench, rows", [("offset", ["1"]), ("split", ["0"]), ("split", ["1"])])
def test_a_search_without_the_rows_its_figures_need_is_refused(fake_ngspice, bench, rows):
    with pytest.raises(SystemExit):
        trim.main([bench, "--rows", *rows, *fake_ngspice])


def test_the_split_command_takes_each_row_against_its_own_line(fake_ngspice, capsys):
    # splits of 300 mV on row 0 and 5 mV more a row; row 0's stored 1 on BL meets the BL trip of
    # +7.3 mV, so it keeps 292.7 mV, and row 1's stored 1 on BLB keeps 305 - 4.1 mV
    assert trim.main(["split", *fake_ngspice]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["margin_mv"] == pytest.approx(292.7, abs=trim.SPLIT_BRACKET_MV / 2)
    assert printed["split_mv"] == pytest.approx(300.0, abs=1e-3)
    assert printed["offset_mv"] == pytest.approx(7.3, abs=trim.SPLIT_BRACKET_MV / 2)
    # the fake's VBLP sits 12 mV low, and a sign slip would print +12
    assert printed["vblp_error_mv"] == pytest.approx(-12.0, abs=1e-3)


@pytest.mark.parametrize("bench", ["offset", "split"])
@pytest.mark.parametrize("mode", ["nan", "failed", "garbled", "silent", "crash", "drift", "chatty"])
def test_the_command_fails_on_bad_ngspice_output(fake_ngspice, bench, mode, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_MODE", mode)
    assert trim.main([bench, *fake_ngspice]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("mode", ["redraw", "short_hold"])
def test_the_split_command_fails_on_another_sample_or_a_short_hold(fake_ngspice, mode, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_MODE", mode)
    assert trim.main(["split", *fake_ngspice]) != 0
    assert capsys.readouterr().out == ""


def test_rows_are_searched_one_after_another():
    seen = []

    def run(step, probes):
        seen.append(dict(probes))
        trips = {0: 4.0, 1: -6.0}
        return {row: (injected, 1 if injected > trips[row] else -1) for row, injected in probes.items()}

    points = trim.search(run, {0: trim.TripSearch(), 1: trim.TripSearch()})
    assert all(len(probes) == 1 for probes in seen)
    rows = [next(iter(probes)) for probes in seen]
    assert rows == sorted(rows)
    assert points[0] == pytest.approx(4.0, abs=0.5)
    assert points[1] == pytest.approx(-6.0, abs=0.5)


# DECK

def included(tmp_path, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    text = trim.deck_text("offset", tmp_path / "header.spice", netlist, pathlib.Path("/project"), stimulus.trim())
    return [line.split('"')[1] for line in text.splitlines() if line.startswith(".include")]


LEAVES = "".join(f".subckt {name} a b\n.ends\n" for name in
                 ["cell_1t1c", "bl_equalize", "sense_amp", "column_switch", "vhalf_gen", "ctrl_buffer"])
EXTRACTED = "* column_slice, extracted\n.SUBCKT column_slice wl0 wl1\n.ends\n"


def test_leaf_cells_get_the_slice_netlist_and_the_macro_reference(tmp_path):
    paths = included(tmp_path, LEAVES + ".subckt column_slice_spare a b\n.ends\n")
    assert paths[2:] == ["/project/netlist/column_slice.spice", "/project/benches/drivers.spice",
                         "/project/benches/trim.spice"]


def test_an_extracted_slice_alone_gets_bench_drivers_in_place_of_the_macro_reference(tmp_path):
    paths = included(tmp_path, EXTRACTED)
    assert paths[1] == str(tmp_path / "cells.spice")
    assert paths[2:] == ["/project/benches/drivers.spice", "/project/benches/trim_slice.spice"]


def test_an_extracted_slice_beside_the_generator_keeps_the_macro_reference(tmp_path):
    paths = included(tmp_path, EXTRACTED + ".subckt vhalf_gen a b\n.ends\n.subckt ctrl_buffer a b\n.ends\n")
    assert paths[2:] == ["/project/benches/drivers.spice", "/project/benches/trim.spice"]


def test_a_generator_without_the_control_buffers_is_not_a_reference(tmp_path):
    paths = included(tmp_path, EXTRACTED + ".subckt vhalf_gen a b\n.ends\n")
    assert paths[-1] == "/project/benches/trim_slice.spice"


def test_a_missing_netlist_fails(fake_ngspice, tmp_path, capsys):
    (tmp_path / "cells.spice").unlink()
    assert trim.main(["offset", *fake_ngspice]) != 0
    assert "cells.spice" in capsys.readouterr().err
