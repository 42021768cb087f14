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
              "label": "read"} for index in range(64)]
    changes = []
    for index, read in enumerate(reads):
        word = read["expect"]
        if index == flip:
            word ^= 0x10
        changes.append((read["start_ns"] + 9.0, word))
    time = timebase(20.0 * 64 + 20)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), **douts(time, changes)}
    return waves, {"reads": reads}


def test_pattern_counts_no_error_on_the_right_data():
    waves, stimulus = pattern_case()
    assert post.pattern(waves, stimulus) == {"bit_errors": 0}


def test_pattern_counts_one_flipped_bit():
    waves, stimulus = pattern_case(flip=37)
    assert post.pattern(waves, stimulus) == {"bit_errors": 1}


# ACCESS

def access_case(edges, lines=(-0.4, 0.3), address=1):
    """Two timed reads of row 0; the data lines stand at each read's differential from 6 to 10 ns."""
    reads = [{"start_ns": 20.0, "address": 1, "expect": 0xFF, "label": None},
             {"start_ns": 40.0, "address": 0, "expect": 0x00, "label": "timed"},
             {"start_ns": 60.0, "address": address, "expect": 0xFF, "label": "timed"}]
    time = timebase(90)
    changes = [(20.0 + 8.0, 0xFF), (40.0 + edges[0], 0x00), (60.0 + edges[1], 0xFF)]
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), **douts(time, changes)}
    sense_b = np.full_like(time, VDD)
    dl = np.full_like(time, VDD / 2)
    for start, differential in zip((20.0, 40.0, 60.0), (0.0, *lines)):
        inside = (time >= (start + 6.0) * NS) & (time < (start + 10.0) * NS)
        dl = np.where(inside, VDD / 2 + differential / 2, dl)
        sense_b = np.where((time >= (start + 6.5) * NS) & (time < (start + 12.0) * NS), 0.0, sense_b)
    waves.update({"v(xdut.dl0)": dl, "v(xdut.dlb0)": VDD - dl, "v(xdut.sense_b)": sense_b})
    return waves, {"reads": reads}


def test_access_is_the_slower_of_the_timed_reads_in_either_order():
    for edges, expected in (((9.0, 11.0), 11.18), ((11.0, 9.0), 11.18)):
        waves, stimulus = access_case(edges)
        assert post.access(waves, stimulus)["read_ns"] == pytest.approx(expected, abs=0.02)


def test_access_follows_a_shifted_edge():
    early = post.access(*access_case((5.0, 5.0)))["read_ns"]
    late = post.access(*access_case((10.0, 10.0)))["read_ns"]
    assert late - early == pytest.approx(5.0, abs=0.02)


@pytest.mark.parametrize("lines, expected", [((-0.4, 0.3), 300.0), ((-0.3, 0.4), 300.0)])
def test_the_data_line_split_is_the_smaller_in_either_order(lines, expected):
    # address 0 reads a 0 on BL, so dl below dlb is its split; address 1 reads a 1 on BL
    assert post.access(*access_case((9.0, 9.0), lines))["dl_split_mv"] == pytest.approx(expected, abs=1.0)


def test_a_data_line_split_against_the_bit_is_negative():
    assert post.access(*access_case((9.0, 9.0), (0.4, 0.3)))["dl_split_mv"] == pytest.approx(-400.0, abs=1.0)


def test_an_odd_row_takes_its_split_from_dlb():
    # address 3 is word 1 of row 1, on BLB, so a 1 there drives dlb above dl
    stimulus_waves = access_case((9.0, 9.0), (-0.4, -0.25), address=3)
    assert post.access(*stimulus_waves)["dl_split_mv"] == pytest.approx(250.0, abs=1.0)


def test_a_read_whose_amplifiers_never_fire_fails():
    waves, stimulus = access_case((9.0, 9.0))
    waves["v(xdut.sense_b)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(WaveformError):
        post.access(waves, stimulus)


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


# SPLIT

def stored_split(row, millivolts):
    """(row, stored value, BL less BLB) of a read whose split toward its stored value is millivolts."""
    expect = 1 if row % 4 in (0, 1) else 0
    toward = 1 if (row % 2 == 0) == bool(expect) else -1
    return row, expect, toward * millivolts


def hold_case(reads):
    """Waves of split reads, each sensed 3.75 ns after its start with the given differential on the pair."""
    time = timebase(20.0 * len(reads) + 20, 0.05)
    bl = np.full_like(time, VDD / 2)
    blb = np.full_like(time, VDD / 2)
    sense = np.zeros_like(time)
    records = []
    for index, (row, expect, difference) in enumerate(reads):
        start = 10.0 + 20.0 * index
        window = (time >= (start + 1) * NS) & (time < (start + 12) * NS)
        bl[window] = VDD / 2 + difference * 1e-3 / 2
        blb[window] = VDD / 2 - difference * 1e-3 / 2
        # the pair moves on once the latch fires, so a late strobe reads another number
        bl[(time >= (start + 4.5) * NS) & (time < (start + 12) * NS)] += 0.2
        sense[(time >= (start + 3.75) * NS) & (time < (start + 13) * NS)] = VDD
        records.append({"start_ns": start, "row": row, "expect": expect, "label": "split"})
    records.insert(0, {"start_ns": 0.0, "row": 3, "expect": 0, "label": "restore"})
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(bl)": bl, "v(blb)": blb, "v(san_en)": sense}
    return waves, {"reads": records}


def test_split_reads_take_the_pair_at_sense_enable():
    reads = [stored_split(row, 200.0 + row) for row in range(16)]
    waves, stimulus = hold_case(reads)
    found = post.split_reads(waves, stimulus)
    assert [(row, expect) for row, expect, _ in found] == [(row, expect) for row, expect, _ in reads]
    for (_, _, measured), (_, _, known) in zip(found, reads):
        assert measured == pytest.approx(known, abs=0.05)


@pytest.mark.parametrize("rows", [list(range(15)), list(range(15)) + [14]])
def test_split_reads_need_each_row_once(rows):
    waves, stimulus = hold_case([stored_split(row, 200.0) for row in rows])
    with pytest.raises(WaveformError):
        post.split_reads(waves, stimulus)


def test_split_reads_fail_without_a_sense_enable():
    waves, stimulus = hold_case([stored_split(row, 200.0) for row in range(16)])
    waves["v(san_en)"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        post.split_reads(waves, stimulus)


def split_rows(**worse):
    rows = [stored_split(row, 200.0) for row in range(16)]
    for name, millivolts in worse.items():
        rows[int(name[3:])] = stored_split(int(name[3:]), millivolts)
    return rows


def test_split_margin_is_the_worst_row_less_its_own_line_trip():
    # row 5 holds a 1 on BLB, so a BLB trip of -20.5 mV costs it 20.5 mV; row 2 holds a 0 on BL,
    # so a BL trip of +10.5 mV gives it 10.5 mV
    reads = split_rows(row5=150.0, row2=145.0)
    figures = post.split(reads, {0: 10.5, 1: -20.5})
    assert figures["margin_mv"] == pytest.approx(150.0 - 20.5)
    assert figures["split_mv"] == pytest.approx(145.0)
    assert figures["offset_mv"] == pytest.approx(10.5)


@pytest.mark.parametrize("order", [1, -1])
def test_split_picks_the_worst_row_in_either_order(order):
    reads = split_rows(row3=180.0, row12=170.0)[::order]
    assert post.split(reads, {0: 0.0, 1: 0.0})["margin_mv"] == pytest.approx(170.0)
    assert post.split(reads, {0: -15.0, 1: 0.0})["margin_mv"] == pytest.approx(180.0)


def test_split_trips_swap_sign_with_the_stored_value():
    one = post.split(split_rows(row0=100.0), {0: 10.0, 1: 0.0})
    zero = post.split(split_rows(row2=100.0), {0: 10.0, 1: 0.0})
    assert one["margin_mv"] == pytest.approx(90.0)
    assert zero["margin_mv"] == pytest.approx(110.0)


@pytest.mark.parametrize("rows, one, zero", [({"row0": 120.0, "row2": 160.0}, 110.0, 170.0),
                                             ({"row0": 160.0, "row2": 120.0}, 150.0, 130.0)])
def test_split_prints_a_stored_1_and_a_stored_0_apart(rows, one, zero):
    # rows 0 and 2 sit on BL, row 0 with a 1 and row 2 with a 0, against a BL trip of +10 mV
    figures = post.split(split_rows(**rows), {0: 10.0, 1: 0.0})
    assert figures["margin_one_mv"] == pytest.approx(one)
    assert figures["margin_zero_mv"] == pytest.approx(zero)
    assert figures["split_one_mv"] == pytest.approx(one + 10.0)
    assert figures["split_zero_mv"] == pytest.approx(zero - 10.0)
    assert figures["margin_mv"] == pytest.approx(min(one, zero))


def test_split_counts_a_misread_row_as_negative_margin():
    assert post.split(split_rows(row0=-30.0), {0: 0.5, 1: 0.5})["margin_mv"] < 0


@pytest.mark.parametrize("trips", [{0: 1.0}, {1: 1.0}, {0: 1.0, 1: 1.0, 2: 1.0}])
def test_split_needs_the_trip_of_both_lines(trips):
    with pytest.raises(WaveformError):
        post.split(split_rows(), trips)


@pytest.mark.parametrize("reads", [split_rows()[:15], split_rows()[:15] + [split_rows()[3]],
                                   split_rows()[:15] + [(15, 2, 200.0)]])
def test_split_needs_sixteen_rows_of_bits(reads):
    with pytest.raises(WaveformError):
        post.split(reads, {0: 0.0, 1: 0.0})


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
