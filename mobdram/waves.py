import math

import numpy as np


class WaveformError(ValueError):
    pass


def load(path, needed=()):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error

    if not header or header[0] != "time":
        raise WaveformError(f"{path}: no 'time' column in the header")
    if not rows:
        raise WaveformError(f"{path}: no samples")

    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable sample ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    waves = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in needed if name.lower() not in waves]
    if missing:
        raise WaveformError(f"{path}: missing {', '.join(missing)}")
    return waves


def value_at(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"{at:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, wave))


def crossing(time, wave, level, rising=True, after=-math.inf):
    """First time after `after` at which the wave crosses level in the given direction."""
    above = wave >= level
    for index in range(1, len(wave)):
        if time[index] < after:
            continue
        edge = (not above[index - 1] and above[index]) if rising else (above[index - 1] and not above[index])
        if edge:
            t0, t1 = time[index - 1], time[index]
            v0, v1 = wave[index - 1], wave[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
