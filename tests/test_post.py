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
