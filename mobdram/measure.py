import numpy as np

from mobdram.waves import WaveformError, crossing, value_at


class WrongData(WaveformError):
    pass


def _window(time, start, stop):
    if stop <= start:
        raise WaveformError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")


def settled_at(time, wave, start, stop, target, band):
    """Last time in [start, stop] at which the wave leaves target +- band; start if it never does."""
    _window(time, start, stop)
    if abs(value_at(time, wave, stop) - target) > band:
        raise WrongData(f"{value_at(time, wave, stop):.3f} V at {stop:g} s, outside {target:.3f} +- {band:.3f} V")
    inside = np.abs(wave - target) <= band
    settled = start
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        if time[index - 1] >= stop:
            break
        if not inside[index - 1] and inside[index]:
            v0, v1 = wave[index - 1] - target, wave[index] - target
            edge = band if v0 > 0 else -band
            t = time[index - 1] + (edge - v0) * (time[index] - time[index - 1]) / (v1 - v0)
            settled = max(settled, float(t))
    return settled


def settle_time(time, wave, start, stop, band, final=None):
    """Time from start until the wave stays within band of its final value (its value at stop unless given)."""
    if final is None:
        final = value_at(time, wave, stop)
    return settled_at(time, wave, start, stop, final, band) - start


def word_settled(time, bits, start, stop, expect, vdd, band=0.1):
    """Time from start until every dout bit sits within band * vdd of its expected rail and stays there.

    Each bit must begin outside its band, so a bit that already held its value cannot pass for a fast read.
    """
    if expect is None:
        raise WaveformError("a timed read needs an expected word")
    latest = start
    for bit, wave in enumerate(bits):
        target = vdd if (expect >> bit) & 1 else 0.0
        if abs(value_at(time, wave, start) - target) <= band * vdd:
            raise WaveformError(f"dout{bit} already held its expected level at the start edge")
        try:
            latest = max(latest, settled_at(time, wave, start, stop, target, band * vdd))
        except WrongData as error:
            raise WrongData(f"dout{bit}: {error}") from error
    return latest - start


def sampled_word(time, bits, at, vdd, band=0.1):
    """The word on dout at one instant, with the bits that are between the rails."""
    word, unclear = 0, []
    for bit, wave in enumerate(bits):
        level = value_at(time, wave, at)
        if level >= (1 - band) * vdd:
            word |= 1 << bit
        elif level > band * vdd:
            unclear.append(bit)
    return word, unclear


def bit_errors(time, bits, reads, strobe, vdd):
    errors = 0
    for read in reads:
        if read["expect"] is None:
            raise WaveformError(f"read of address {read['address']} has no expected word")
        word, unclear = sampled_word(time, bits, read["start_ns"] * 1e-9 + strobe, vdd)
        wrong = (word ^ read["expect"]) & 0xFF
        errors += sum(1 for bit in range(len(bits)) if (wrong >> bit) & 1 or bit in unclear)
    return errors


def integral(time, wave, start, stop):
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.interp(t, time, wave)
    return float(np.sum((w[1:] + w[:-1]) * np.diff(t)) / 2)


def average(time, wave, start, stop):
    return integral(time, wave, start, stop) / (stop - start)


def side(difference, vdd):
    """+1 when the latch has put BL high, -1 when low, 0 while the pair is still within half a supply."""
    if not np.isfinite(difference):
        raise WaveformError(f"pair differential {difference} is not a number")
    if abs(difference) < 0.5 * vdd:
        return 0
    return 1 if difference > 0 else -1


def decision(time, bl, blb, at, vdd):
    return side(value_at(time, bl, at) - value_at(time, blb, at), vdd)


def trip_point(decisions):
    """Input differential at which the latch turns from low to high, from (differential, decision) pairs.

    The answer lies midway between the highest differential read low and the lowest read high.
    """
    lows = [level for level, decided in decisions if decided < 0]
    highs = [level for level, decided in decisions if decided > 0]
    if not lows or not highs:
        raise WaveformError("the sweep never turned the latch over")
    steps = sorted({level for level, _ in decisions})
    step = min(b - a for a, b in zip(steps, steps[1:])) if len(steps) > 1 else 0.0
    top_low, bottom_high = max(lows), min(highs)
    if top_low - bottom_high > 2 * step:
        raise WaveformError(f"decisions overlap from {bottom_high:g} to {top_low:g}")
    return (top_low + bottom_high) / 2



def wordline_timing(time, wordline, sense, start, opening, vdd, vpp):
    """Row path of one access: from the opening pulse of wl_en (absolute rise and fall times of its
    reference edges, in s) to the line's 50% crossings, and the line's level when the NMOS enable
    crosses half VDD. Returns (rise delay, fall delay, line level at the fire) in s, s and V.
    """
    rise, fall = opening
    line_rise = crossing(time, wordline, vpp / 2, rising=True, after=start)
    line_fall = crossing(time, wordline, vpp / 2, rising=False, after=line_rise)
    fired = crossing(time, sense, vdd / 2, rising=True, after=start)
    if line_rise < rise or line_fall < fall:
        raise WaveformError(f"the wordline moved before its enable in the access at {start:g} s")
    return line_rise - rise, line_fall - fall, value_at(time, wordline, fired)
