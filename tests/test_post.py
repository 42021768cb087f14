import json
import pathlib

import numpy as np
import pytest

from mobdram import post
from mobdram.waves import WaveformError, load

NS = 1e-9
VDD = 1.8
CASES = pathlib.Path(__file__).parent / "cases"


def timebase(stop_ns, step_ns=0.01):
    return np.arange(0.0, stop_ns + step_ns / 2, step_ns) * NS


def douts(time, words):
    """dout bits for a list of (edge_ns, word) changes, each a 0.2 ns ramp."""
    waves = {}
    for bit in range(8):
        wave = np.zeros_like(time)
        level = 0.0
        for edge, word in words:
            new = VDD if (word >> bit) & 1 else 0.0
            wave = np.where(time >= edge * NS, np.interp(time, [edge * NS, (edge + 0.2) * NS], [level, new]), wave)
            level = new
        waves[f"v(dout{bit})"] = wave
    return waves


# WAVE FILES

@pytest.mark.parametrize("name", ["garbled_wave.txt", "no_time_wave.txt", "backwards_wave.txt", "absent.txt"])
def test_bad_wave_files_fail(name):
    with pytest.raises(WaveformError):
        load(CASES / name)


def test_a_missing_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(vdd)\n 0 1.8\n 1e-9 1.8\n")
    with pytest.raises(WaveformError):
        load(path, needed=["v(dout0)"])


def test_main_fails_without_its_waves(tmp_path, capsys):
    assert post.main(["access", "--folder", str(tmp_path)]) == 1


# PATTERN

def pattern_case(flip=None):
    reads = [{"start_ns": 20.0 * index, "address": index % 32, "expect": (0xFF if index % 2 else 0x00),
              "label": "read"} for index in range(128)]
    changes = []
    for index, read in enumerate(reads):
        word = read["expect"]
        if index == flip:
            word ^= 0x10
        changes.append((read["start_ns"] + 9.0, word))
    time = timebase(20.0 * 128 + 20)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), **douts(time, changes)}
    return waves, {"reads": reads}


def test_pattern_counts_no_error_on_the_right_data():
    waves, stimulus = pattern_case()
    assert post.pattern(waves, stimulus) == {"bit_errors": 0}


def test_pattern_counts_one_flipped_bit():
    waves, stimulus = pattern_case(flip=77)
    assert post.pattern(waves, stimulus) == {"bit_errors": 1}


# ACCESS

def access_case(edges):
    reads = [{"start_ns": 20.0, "address": 1, "expect": 0xFF, "label": None},
             {"start_ns": 40.0, "address": 0, "expect": 0x00, "label": "timed"},
             {"start_ns": 60.0, "address": 1, "expect": 0xFF, "label": "timed"}]
    time = timebase(90)
    changes = [(20.0 + 8.0, 0xFF), (40.0 + edges[0], 0x00), (60.0 + edges[1], 0xFF)]
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), **douts(time, changes)}
    return waves, {"reads": reads}


def test_access_is_the_slower_of_the_timed_reads_in_either_order():
    for edges, expected in (((9.0, 11.0), 11.18), ((11.0, 9.0), 11.18)):
        waves, stimulus = access_case(edges)
        assert post.access(waves, stimulus)["read_ns"] == pytest.approx(expected, abs=0.02)


def test_access_follows_a_shifted_edge():
    early = post.access(*access_case((5.0, 5.0)))["read_ns"]
    late = post.access(*access_case((10.0, 10.0)))["read_ns"]
    assert late - early == pytest.approx(5.0, abs=0.02)


def test_access_fails_on_a_wrong_word():
    waves, stimulus = access_case((9.0, 9.0))
    stimulus["reads"][2]["expect"] = 0xFE
    with pytest.raises(WaveformError):
        post.access(waves, stimulus)


# WAKE

def test_wake_counts_from_the_release_and_reports_the_reference_error():
    reads = [{"start_ns": 100.0, "address": 1, "expect": 0xFF, "label": None, "released_ns": None},
             {"start_ns": 530.0, "address": 0, "expect": 0x00, "label": "wake", "released_ns": 500.0}]
    time = timebase(560)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), **douts(time, [(108.0, 0xFF), (530.0 + 10.0, 0x00)])}
    waves["v(xdut.vblp)"] = np.full_like(time, VDD / 2 + 0.012)
    figures = post.wake(waves, {"reads": reads})
    assert figures["wake_ns"] == pytest.approx(40.18, abs=0.02)
    assert figures["vblp_error_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["sleep_drift_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("slope", [0.05, -0.05])
def test_wake_reports_a_reference_still_moving_at_the_release(slope):
    reads = [{"start_ns": 100.0, "address": 1, "expect": 0xFF, "label": None, "released_ns": None},
             {"start_ns": 530.0, "address": 0, "expect": 0x00, "label": "wake", "released_ns": 500.0}]
    time = timebase(560)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), **douts(time, [(108.0, 0xFF), (530.0 + 10.0, 0x00)])}
    # slope in mV/ns: 5 mV over the last 100 ns of the sleep, whichever way it moves
    waves["v(xdut.vblp)"] = VDD / 2 + slope * 1e-3 * time / NS
    figures = post.wake(waves, {"reads": reads})
    assert figures["sleep_drift_mv"] == pytest.approx(5.0, abs=0.05)


def test_wake_needs_a_power_down():
    reads = [{"start_ns": 30.0, "address": 0, "expect": 0x00, "label": "wake", "released_ns": None}]
    time = timebase(60)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), **douts(time, [(1.0, 0xFF), (40.0, 0x00)])}
    waves["v(xdut.vblp)"] = np.full_like(time, VDD / 2)
    with pytest.raises(WaveformError):
        post.wake(waves, {"reads": reads})


# RESTORE

def restore_case(wordline_fall_ns):
    time = timebase(60)
    reads = [{"start_ns": 20.0, "address": 0, "expect": 0xFF, "label": "restore"}]
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD),
             "v(xdut.wl0)": np.where(time < wordline_fall_ns * NS, 4.1, 0.0),
             "v(xdut.xcol0.xc0_sn)": np.interp(time, [20 * NS, 35 * NS], [0.9, 1.86])}
    return waves, {"reads": reads}


def test_restore_reads_the_cell_at_row_ready():
    assert post.restore(*restore_case(35.5))["stored_high_v"] == pytest.approx(1.86, abs=1e-3)


def test_restore_fails_while_the_wordline_is_open():
    with pytest.raises(WaveformError):
        post.restore(*restore_case(38.0))


# SUPPLY

def test_powerdown_averages_both_supplies_with_their_sign():
    time = timebase(3000, 1.0)
    waves = {"time": time, "i(vdd)": np.full_like(time, -0.3e-6), "i(vpp)": np.full_like(time, -0.2e-6)}
    waves["i(vdd)"][time < 600 * NS] = -50e-6
    stimulus = {"marks": {"pd_start_ns": 100.0, "pd_release_ns": 2100.0}}
    assert post.powerdown(waves, stimulus)["supply_ua"] == pytest.approx(0.5, rel=1e-3)


def test_energy_divides_by_the_reads():
    time = timebase(200, 0.1)
    waves = {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(vpp)": np.full_like(time, 3.3),
             "i(vdd)": np.full_like(time, -1e-4), "i(vpp)": np.full_like(time, -1e-5)}
    reads = [{"label": "energy"} for _ in range(4)]
    stimulus = {"reads": reads, "marks": {"energy_start_ns": 20.0, "energy_stop_ns": 100.0}}
    expected = (1.8 * 1e-4 + 3.3 * 1e-5) * 80e-9 / 4 * 1e12
    assert post.energy(waves, stimulus)["read_pj"] == pytest.approx(expected, rel=1e-3)


# SPLIT AND ITS TRIP POINTS

def latch_case(trips, splits=()):
    """Trials whose latch goes high above a known trip point, and reads with known splits."""
    trials, edges = [], []
    time_ns = 10.0
    for row, trip in trips.items():
        for millivolts in range(-25, 26):
            trials.append({"row": row, "dv_mv": float(millivolts), "start_ns": time_ns,
                           "decide_ns": time_ns + 12.5, "difference": millivolts, "high": millivolts > trip})
            time_ns += 14.0
    reads = []
    for row, difference, expect in splits:
        reads.append({"start_ns": time_ns, "row": row, "expect": expect, "label": "split",
                      "difference": difference, "high": difference > trips[row % 2]})
        time_ns += 20.0
    time = timebase(time_ns + 20, 0.05)
    bl = np.full_like(time, VDD / 2)
    blb = np.full_like(time, VDD / 2)
    sense = np.zeros_like(time)
    for event in trials + reads:
        start = event["start_ns"]
        fire = start + 7.25
        window = (time >= (start + 1) * NS) & (time < fire * NS + 2 * NS)
        bl[window] = VDD / 2 + event["difference"] * 1e-3 / 2
        blb[window] = VDD / 2 - event["difference"] * 1e-3 / 2
        decided = (time >= (fire + 2) * NS) & (time < (start + 13.5) * NS)
        bl[decided] = VDD if event["high"] else 0.0
        blb[decided] = 0.0 if event["high"] else VDD
        sense[(time >= fire * NS) & (time < (start + 13) * NS)] = VDD
    stimulus = {"trials": trials, "reads": reads}
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(bl)": bl, "v(blb)": blb,
            "v(san_en)": sense}, stimulus


def test_trip_points_of_a_sweep_are_known():
    waves, stimulus = latch_case({0: 6.5, 1: -3.5})
    points = post.trip_points(waves, stimulus)
    assert points[0] == pytest.approx(6.5, abs=0.01)
    assert points[1] == pytest.approx(-3.5, abs=0.01)


def test_trip_points_fail_when_the_sweep_never_turns_the_latch():
    waves, stimulus = latch_case({0: 40.5, 1: 0.5})
    with pytest.raises(WaveformError):
        post.trip_points(waves, stimulus)


def test_split_margin_is_the_worst_row_less_its_own_line_offset():
    # even rows take row 0's trip point, odd rows row 1's
    splits = [(row, 0.0, 0) for row in range(16)]
    splits = [(row, (200.0 if row % 4 in (0, 1) else -200.0) * (1 if row % 2 == 0 else -1), 1 if row % 4 in (0, 1) else 0)
              for row in range(16)]
    splits[5] = (5, -150.0, 1)   # a stored 1 on BLB, 150 mV
    splits[2] = (2, -170.0, 0)   # a stored 0 on BL, 170 mV
    waves, stimulus = latch_case({0: 10.5, 1: -20.5}, splits)
    figures = post.split(waves, stimulus)
    # row 5: BLB should win, the trip is -20.5, so 150 - 20.5; row 2: 170 + 10.5
    assert figures["margin_mv"] == pytest.approx(150.0 - 20.5, abs=0.1)
    assert figures["split_mv"] == pytest.approx(150.0, abs=0.1)


def test_split_counts_a_misread_row_as_negative_margin():
    splits = [(row, (200.0 if row % 4 in (0, 1) else -200.0) * (1 if row % 2 == 0 else -1), 1 if row % 4 in (0, 1) else 0)
              for row in range(16)]
    splits[0] = (0, -30.0, 1)
    waves, stimulus = latch_case({0: 0.5, 1: 0.5}, splits)
    assert post.split(waves, stimulus)["margin_mv"] < 0


# VHALF

def test_vhalf_settles_a_known_exponential():
    time = timebase(300, 0.05)
    enable = 10.0
    tau = 5.0
    level = np.where(time < enable * NS, 0.0, 0.9 * (1 - np.exp(-(time / NS - enable) / tau)))
    pd = np.where(time < enable * NS, VDD, 0.0)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vblp)": level, "v(pd)": pd}
    figures = post.vhalf(waves, None)
    assert figures["settle_ns"] == pytest.approx(tau * np.log(0.9 / 0.02), abs=0.05)
    assert figures["final_error_mv"] == pytest.approx(0.0, abs=0.01)


def test_vhalf_fails_while_still_moving():
    time = timebase(300, 0.05)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vblp)": time / (300 * NS) * 0.9,
             "v(pd)": np.where(time < 10 * NS, VDD, 0.0)}
    with pytest.raises(WaveformError):
        post.vhalf(waves, None)
