import math
import re

import numpy as np

from mobdram import measure
from mobdram.waves import WaveformError, crossing, value_at

NS = 1e-9
DOUT = [f"v(dout{bit})" for bit in range(8)]
ACCESS_NS = 20.0

# ngspice goes on with every sequencer output at 0 when d_cosim cannot load the compiled sequencer
LOAD_FAILURES = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator|cannot open the stream|ERROR")


def check_log(text):
    """Fail on the lines that ngspice and the host print when the sequencer or its stream did not load."""
    if not text.strip():
        raise WaveformError("the run printed nothing, so the sequencer's loading cannot be checked")
    for line in text.splitlines():
        if LOAD_FAILURES.search(line):
            raise WaveformError(f"co-simulation: {line.strip()}")
    if "ops from" not in text:
        raise WaveformError("the host never reported its request stream")


def edges(time, wave, level, rising):
    """Every crossing of level in one direction, in s."""
    above = wave >= level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if bool(above[index + 1]) == rising:
            t0, t1 = time[index], time[index + 1]
            v0, v1 = wave[index], wave[index + 1]
            found.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


def clock_edge(time, clock, at, vdd):
    """The rising clock edge at or before `at`, at its 50% crossing."""
    rises = [edge for edge in edges(time, clock, vdd / 2, True) if edge <= at]
    if not rises:
        raise WaveformError(f"no rising clock edge before {at:g} s")
    return rises[-1]


def bench_clock_edge(at, first=1.3e-9, period=2.5e-9):
    """The bench clock's rising edge at or before `at`, from its phase, for a run that does not save it."""
    if at < first:
        raise WaveformError(f"no rising clock edge before {at:g} s")
    return first + period * math.floor((at - first) / period + 1e-9)


def accesses(waves, record, vdd, clock=None):
    """Each access of the record with its start edge (the clock edge that started it, in s) and, for a
    read, its data_valid edge, in the order the record lists them. clock(at) gives the rising edge at or
    before a time; by default it is read off the saved clock."""
    time = waves["time"]
    if clock is None:
        clock = lambda at: clock_edge(time, waves["v(clk)"], at, vdd)  # noqa: E731
    starts = edges(time, waves["v(eq_pin)"], vdd / 2, False)
    listed = record["accesses"]
    if len(starts) != len(listed):
        raise WaveformError(f"{len(starts)} accesses on the waveform (falls of eq), {len(listed)} in the stream")
    valid = edges(time, waves["v(data_valid)"], vdd / 2, True)
    reads = [access for access in listed if not access["write"]]
    if len(valid) != len(reads):
        raise WaveformError(f"{len(valid)} data_valid pulses on the waveform, {len(reads)} reads in the stream")
    timed, pending = [], iter(valid)
    for index, (access, fall) in enumerate(zip(listed, starts)):
        start = clock(fall)
        entry = {**access, "start": start}
        if not access["write"]:
            entry["valid"] = next(pending)
            stop = starts[index + 1] if index + 1 < len(starts) else time[-1]
            if not start < entry["valid"] < stop:
                raise WaveformError(f"data_valid at {entry['valid']:g} s lies outside its read from {start:g} s")
        timed.append(entry)
    return timed


def word_at_valid(waves, read, vdd):
    """The word on dout at the read's data_valid edge, with the bits between the rails counted wrong."""
    bits = [waves[name] for name in DOUT]
    word, unclear = measure.sampled_word(waves["time"], bits, read["valid"], vdd)
    wrong = (word ^ read["expect"]) & 0xFF
    return sum(1 for bit in range(8) if (wrong >> bit) & 1 or bit in unclear)


def bit_errors(waves, record, vdd, clock=None):
    return sum(word_at_valid(waves, read, vdd) for read in accesses(waves, record, vdd, clock) if not read["write"])


def read_times(waves, record, vdd, label="timed"):
    """(start edge to data_valid, data_valid less the last dout bit's settling) of each labelled read, in s."""
    bits = [waves[name] for name in DOUT]
    found = []
    for read in accesses(waves, record, vdd):
        if read["write"] or read["label"] != label:
            continue
        settled = measure.word_settled(waves["time"], bits, read["start"], read["valid"], read["expect"], vdd)
        found.append((read["valid"] - read["start"], read["valid"] - read["start"] - settled))
    if not found:
        raise WaveformError(f"no {label} read in the stream")
    return found


def data_line_split(waves, read, vdd):
    """Differential of bit 0's data lines toward the read word when its read amplifier fires, in V."""
    time = waves["time"]
    fired = crossing(time, waves["v(xdut.sense_b)"], vdd / 2, rising=False, after=read["start"])
    if fired > read["valid"]:
        raise WaveformError(f"the read amplifiers did not fire before data_valid in the read from {read['start']:g} s")
    # an even row drives its value onto dl through BL, an odd row onto dlb through BLB
    row = read["address"] // 2
    toward = 1 if (row % 2 == 0) == bool(read["expect"] & 1) else -1
    return toward * (value_at(time, waves["v(xdut.dl0)"], fired) - value_at(time, waves["v(xdut.dlb0)"], fired))


def access(waves, record):
    vdd = float(waves["v(vdd)"][0])
    times = read_times(waves, record, vdd)
    splits = [data_line_split(waves, read, vdd) for read in accesses(waves, record, vdd)
              if not read["write"] and read["label"] == "timed"]
    return {"read_ns": max(time for time, _ in times) / NS, "valid_margin_ns": min(margin for _, margin in times) / NS,
            "dl_split_mv": min(splits) * 1e3}


def releases(waves, vdd):
    """Rising clock edges at which the host released sleep."""
    falls = edges(waves["time"], waves["v(sleep)"], vdd / 2, False)
    return [clock_edge(waves["time"], waves["v(clk)"], fall, vdd) for fall in falls]


def wake(waves, record):
    vdd = float(waves["v(vdd)"][0])
    time, reference = waves["time"], waves["v(xdut.vblp)"]
    released = releases(waves, vdd)
    results = []
    for read in accesses(waves, record, vdd):
        if read["write"] or not read["after_sleep"]:
            continue
        release = max((edge for edge in released if edge < read["start"]), default=None)
        if release is None:
            raise WaveformError(f"the read from {read['start']:g} s follows no release of sleep")
        if word_at_valid(waves, read, vdd):
            raise WaveformError(f"the first read after the release at {release:g} s gave a wrong word")
        error = value_at(time, reference, read["start"]) - vdd / 2
        # a reference still moving at the release would make the wake look faster than after a long sleep
        drift = value_at(time, reference, release) - value_at(time, reference, release - 100 * NS)
        results.append((read["valid"] - release, error, drift))
    if not results:
        raise WaveformError("no read after a sleep in the stream")
    return {
        "wake_ns": max(result[0] for result in results) / NS,
        "vblp_error_mv": max((result[1] for result in results), key=abs) * 1e3,
        "sleep_drift_mv": max(abs(result[2]) for result in results) * 1e3,
    }


def restore(waves, record):
    vdd = float(waves["v(vdd)"][0])
    time = waves["time"]
    ready = edges(time, waves["v(row_ready)"], vdd / 2, True)
    levels = []
    for read in accesses(waves, record, vdd):
        if read["write"] or read["label"] != "restore":
            continue
        edge = min((at for at in ready if at > read["start"]), default=None)
        if edge is None:
            raise WaveformError(f"row_ready never rose after the read from {read['start']:g} s")
        row = read["address"] // 2
        wordline = value_at(time, waves[f"v(xdut.wl{row})"], edge)
        if wordline > 0.1:
            raise WaveformError(f"wordline {row} still at {wordline:.3f} V when row_ready rises")
        levels.append(value_at(time, waves[f"v(xdut.xcol0.xc{row}_sn)"], edge))
    if not levels:
        raise WaveformError("no restore read in the stream")
    return {"stored_high_v": min(levels)}


def powerdown(waves, record):
    vdd = float(waves["v(vdd)"][0])
    time = waves["time"]
    entered = edges(time, waves["v(pd)"], vdd / 2, True)
    released = releases(waves, vdd)
    if len(released) != 1:
        raise WaveformError(f"{len(released)} releases of sleep, expected one power-down window")
    start = max((edge for edge in entered if edge < released[0]), default=None)
    if start is None:
        raise WaveformError("pd never rose before the release")
    accesses(waves, record, vdd)
    current = -(waves["i(vdd)"] + waves["i(vpp)"])
    return {"supply_ua": measure.average(time, current, start + 500 * NS, released[0]) * 1e6}


def energy_window(waves, record):
    """(start, stop, reads): from the start edge of the first energy read to the end of the last one's
    access, in s, and the data_valid pulses counted inside."""
    vdd = float(waves["v(vdd)"][0])
    reads = [read for read in accesses(waves, record, vdd) if not read["write"] and read["label"] == "energy"]
    if not reads:
        raise WaveformError("no energy read in the stream")
    start, stop = reads[0]["start"], reads[-1]["start"] + ACCESS_NS * NS
    counted = [edge for edge in edges(waves["time"], waves["v(data_valid)"], vdd / 2, True) if start < edge < stop]
    return start, stop, len(counted)


def energy(waves, record):
    start, stop, reads = energy_window(waves, record)
    power = -(waves["v(vdd)"] * waves["i(vdd)"] + waves["v(vpp)"] * waves["i(vpp)"])
    return {"read_pj": measure.integral(waves["time"], power, start, stop) / reads * 1e12, "reads": reads}


BENCHES = {"access": access, "wake": wake, "restore": restore, "powerdown": powerdown, "energy": energy}
