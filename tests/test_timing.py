import pathlib

import pytest

from mobdram import stimulus, timing

ROOT = pathlib.Path(__file__).parent.parent


def test_committed_parameters_follow_the_table():
    assert (ROOT / "rtl/mobdram_timing.svh").read_text() == timing.verilog()


def test_wordline_levels_by_half_cycle():
    assert timing.levels("wl_en") == [1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0]
    assert timing.levels("eq") == [0] * 14 + [1, 1]


def test_bit_order_of_the_parameters():
    # bit h is half h, so the first opening of the wordline is bit 0, not bit 15
    line = [line for line in timing.verilog().splitlines() if "WL_EN_LEVELS" in line][0]
    bits = line.split("'b")[1].rstrip(";")
    assert bits[-1] == "1" and bits[-3] == "0" and bits[0] == "0"


def test_benches_take_the_table():
    assert stimulus.PHASES == timing.phases()
    assert ("wl_en", 0.0, 2.5) in stimulus.PHASES
    assert stimulus.EQ_RISE_NS == pytest.approx(17.5)
    assert timing.ns(timing.DATA_VALID) == pytest.approx(10.0)


def test_every_edge_on_the_grid():
    for _, rise, fall in timing.phases():
        for at in (rise, fall):
            assert at / timing.HALF_NS == pytest.approx(round(at / timing.HALF_NS))


def test_pulse_outside_the_access_fails(monkeypatch):
    monkeypatch.setattr(timing, "PULSES", [*timing.PULSES, ("csl_en", 15, 17)])
    with pytest.raises(ValueError):
        timing.verilog()


def test_unknown_pin_fails():
    with pytest.raises(KeyError):
        timing.levels("wl_boost")


def test_the_wordline_enable_changes_on_rising_edges_only():
    # as an XOR of two flip-flops it would reach the macro later than san_en and shut the line late
    levels = timing.levels("wl_en")
    assert {half % 2 for half in range(timing.ACCESS_HALVES) if levels[half] != levels[half - 1]} == {0}
