import numpy as np
import pytest

from mobdram import measure
from mobdram.waves import WaveformError

NS = 1e-9
VDD = 1.8


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


@pytest.fixture
def time():
    return np.linspace(0, 40 * NS, 4001)


# SETTLING

def test_settle_time_of_a_known_ramp(time):
    wave = ramp(time, 5 * NS, 25 * NS, 0.0, 0.9)
    # within 20 mV of 0.9 V from 0.88 V, which the ramp reaches at 5 + 20 * 0.88 / 0.9 ns
    expected = 20 * 0.88 / 0.9 * NS
    assert measure.settle_time(time, wave, 5 * NS, 40 * NS, 0.02) == pytest.approx(expected, rel=1e-3)


def test_settle_time_moves_with_a_shifted_edge(time):
    early = ramp(time, 5 * NS, 15 * NS, 0.0, 0.9)
    late = ramp(time, 10 * NS, 20 * NS, 0.0, 0.9)
    shift = measure.settle_time(time, late, 0, 40 * NS, 0.02) - measure.settle_time(time, early, 0, 40 * NS, 0.02)
    assert shift == pytest.approx(5 * NS, rel=1e-3)


def test_settle_time_doubles_with_a_ramp_twice_as_slow(time):
    fast = ramp(time, 0, 10 * NS, 0.0, 0.9)
    slow = ramp(time, 0, 20 * NS, 0.0, 0.9)
    ratio = measure.settle_time(time, slow, 0, 40 * NS, 0.02) / measure.settle_time(time, fast, 0, 40 * NS, 0.02)
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_settle_time_counts_an_overshoot(time):
    wave = ramp(time, 0, 10 * NS, 0.0, 1.0) - ramp(time, 10 * NS, 30 * NS, 0.0, 0.1)
    assert measure.settle_time(time, wave, 0, 40 * NS, 0.02) > 25 * NS


def test_settle_time_from_below_and_above_alike(time):
    rising = ramp(time, 0, 10 * NS, 0.0, 0.9)
    falling = ramp(time, 0, 10 * NS, 1.8, 0.9)
    assert measure.settle_time(time, rising, 0, 40 * NS, 0.02) == pytest.approx(
        measure.settle_time(time, falling, 0, 40 * NS, 0.02), rel=1e-3)


def test_a_wave_that_never_settles_fails(time):
    wave = ramp(time, 0, 40 * NS, 0.0, 0.9)
    with pytest.raises(WaveformError):
        measure.settle_time(time, wave, 0, 40 * NS, 0.02, final=0.9 + 0.1)


def test_a_window_outside_the_run_fails(time):
    wave = ramp(time, 0, 10 * NS, 0.0, 0.9)
    with pytest.raises(WaveformError):
        measure.settle_time(time, wave, 0, 50 * NS, 0.02)


# DOUT WORD

def word_waves(time, word, previous, edges):
    waves = []
    for bit in range(8):
        old = VDD if (previous >> bit) & 1 else 0.0
        new = VDD if (word >> bit) & 1 else 0.0
        waves.append(ramp(time, edges[bit], edges[bit] + 0.5 * NS, old, new))
    return waves


def test_word_settled_is_the_slowest_bit(time):
    edges = [8 * NS] * 8
    edges[5] = 11 * NS
    waves = word_waves(time, 0x00, 0xFF, edges)
    # bit 5 enters the 10% band at 0.9 of its 0.5 ns edge
    assert measure.word_settled(time, waves, 0, 20 * NS, 0x00, VDD) == pytest.approx(11.45 * NS, rel=1e-3)


def test_word_settled_picks_the_worst_whichever_bit_is_slow(time):
    for slow_bit in (0, 7):
        edges = [6 * NS] * 8
        edges[slow_bit] = 9 * NS
        waves = word_waves(time, 0xA5, 0x5A, edges)
        assert measure.word_settled(time, waves, 0, 20 * NS, 0xA5, VDD) == pytest.approx(9.45 * NS, rel=1e-3)


def test_a_wrong_bit_fails_the_timing(time):
    waves = word_waves(time, 0x01, 0xFE, [6 * NS] * 8)
    with pytest.raises(WaveformError):
        measure.word_settled(time, waves, 0, 20 * NS, 0x03, VDD)


def test_a_stale_correct_bit_cannot_pass_for_a_fast_read(time):
    waves = word_waves(time, 0x00, 0x0F, [14 * NS] * 8)
    with pytest.raises(WaveformError, match="already held"):
        measure.word_settled(time, waves, 0, 20 * NS, 0x00, VDD)


def test_swapped_data_fails(time):
    waves = word_waves(time, 0xFF, 0x00, [6 * NS] * 8)
    with pytest.raises(WaveformError):
        measure.word_settled(time, waves, 0, 20 * NS, 0x00, VDD)


# BIT ERRORS

def test_bit_errors_counts_each_wrong_and_each_unclear_bit(time):
    waves = word_waves(time, 0x0F, 0x00, [2 * NS] * 8)
    waves[7] = np.full_like(time, VDD / 2)
    reads = [{"start_ns": 0.0, "address": 0, "expect": 0x3F}]
    assert measure.bit_errors(time, waves, reads, 10 * NS, VDD) == 3


def test_bit_errors_is_zero_for_the_right_word(time):
    waves = word_waves(time, 0xC3, 0x00, [2 * NS] * 8)
    reads = [{"start_ns": 0.0, "address": 0, "expect": 0xC3}]
    assert measure.bit_errors(time, waves, reads, 10 * NS, VDD) == 0


def test_bit_errors_needs_an_expected_word(time):
    waves = word_waves(time, 0xC3, 0x00, [2 * NS] * 8)
    with pytest.raises(WaveformError):
        measure.bit_errors(time, waves, [{"start_ns": 0.0, "address": 4, "expect": None}], 10 * NS, VDD)


# INTEGRALS

def test_integral_and_average_of_a_known_pulse(time):
    current = np.where((time >= 10 * NS) & (time < 20 * NS), 2e-3, 0.0)
    assert measure.integral(time, current, 0, 40 * NS) == pytest.approx(2e-3 * 10 * NS, rel=2e-3)
    assert measure.average(time, current, 5 * NS, 25 * NS) == pytest.approx(1e-3, rel=2e-3)


def test_integral_keeps_its_sign(time):
    current = np.full_like(time, -1e-6)
    assert measure.integral(time, current, 0, 10 * NS) == pytest.approx(-1e-14)


def test_an_empty_window_fails(time):
    with pytest.raises(WaveformError):
        measure.average(time, np.zeros_like(time), 10 * NS, 10 * NS)


# LATCH DECISION

@pytest.mark.parametrize("difference, side", [(1.0, 1), (-1.0, -1), (0.89, 0), (-0.89, 0)])
def test_the_latch_has_decided_only_past_half_a_supply(difference, side):
    assert measure.side(difference, 1.8) == side


def test_a_pair_that_is_not_a_number_has_no_side():
    with pytest.raises(WaveformError):
        measure.side(float("nan"), 1.8)
