import argparse
import json
import os
import pathlib
import sys

from mobdram import cosim, measure, timing
from mobdram.stimulus import DATA_VALID_NS, ROW_READY_NS
from mobdram.waves import WaveformError, crossing, load, value_at

NS = 1e-9
DOUT = [f"v(dout{bit})" for bit in range(8)]
STIMULUS = pathlib.Path("build/stimulus")
COSIM = pathlib.Path("build/cosim")


def record(bench):
    path = STIMULUS / f"{bench}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from error


def supply(waves):
    return float(waves["v(vdd)"][0])


def bits(waves):
    return [waves[name] for name in DOUT]


def pattern(waves, stimulus):
    """Bit errors of one half of the pattern bench, whose 32 words are each read twice."""
    vdd = supply(waves)
    reads = stimulus["reads"]
    if len(reads) != 64:
        raise WaveformError(f"{len(reads)} reads in the stimulus, expected 64")
    strobe = 19.5 * NS
    return {"bit_errors": measure.bit_errors(waves["time"], bits(waves), reads, strobe, vdd)}


def row_path(waves, reads, corner):
    """Row path of the first wordline opening of each read against the timing table's figures for the
    corner, and the selected line's level when the NMOS half fires. Each read gives its start edge in s
    ("start") and its address; the path is timed from the 50% crossings of wl_en's source (stim_wl_en),
    which is the same node whether a B source or the sequencer's bridge drives the pin."""
    vdd, vpp = supply(waves), float(waves["v(vpp)"][0])
    expected = timing.ROW_PATH_NS[timing.locked_corner(corner)]
    time, enable = waves["time"], waves["v(stim_wl_en)"]
    rises, falls, levels = [], [], []
    for read in reads:
        opened = crossing(time, enable, vdd / 2, rising=True, after=read["start"])
        opening = (opened, crossing(time, enable, vdd / 2, rising=False, after=opened))
        up, down, level = measure.wordline_timing(time, waves[f"v(xdut.wl{read['address'] // 2})"], waves["v(xdut.san)"],
                                                  read["start"], opening, vdd, vpp)
        rises.append(up / NS)
        falls.append(down / NS)
        levels.append(level)
    if not reads:
        raise WaveformError("no read to time the row path on")
    errors = [delay - expected[0] for delay in rises] + [delay - expected[2] for delay in falls]
    return {
        "wl_fire_v": max(levels),
        "wl_rise_ns": max(rises),
        "wl_fall_ns": max(falls),
        "row_path_error_ns": max(errors, key=abs),
    }


def access(waves, stimulus):
    vdd = supply(waves)
    timed = [read for read in stimulus["reads"] if read["label"] == "timed"]
    if not timed:
        raise WaveformError("no timed read in the stimulus")
    times, splits = [], []
    for read in timed:
        start = read["start_ns"] * NS
        times.append(measure.word_settled(waves["time"], bits(waves), start, start + 19.5 * NS, read["expect"], vdd))
        splits.append(data_line_split(waves, read, vdd))
    worst = max(times)
    return {"read_ns": worst / NS, "valid_margin_ns": DATA_VALID_NS - worst / NS, "dl_split_mv": min(splits) * 1e3}


def data_line_split(waves, read, vdd):
    """Differential of bit 0's data lines toward its expected value when the read amplifiers fire."""
    time, start = waves["time"], read["start_ns"] * NS
    fired = crossing(time, waves["v(xdut.sense_b)"], vdd / 2, rising=False, after=start)
    if fired > start + 19.5 * NS:
        raise WaveformError(f"the read amplifiers did not fire in the read at {read['start_ns']:g} ns")
    # an even row drives its value onto dl through BL, an odd row onto dlb through BLB
    row = read["address"] // 2
    toward = 1 if (row % 2 == 0) == bool(read["expect"] & 1) else -1
    return toward * (value_at(time, waves["v(xdut.dl0)"], fired) - value_at(time, waves["v(xdut.dlb0)"], fired))


def wake(waves, stimulus):
    vdd = supply(waves)
    results = []
    for read in (read for read in stimulus["reads"] if read["label"] == "wake"):
        start = read["start_ns"] * NS
        if read["released_ns"] is None:
            raise WaveformError(f"wake read at {read['start_ns']:g} ns follows no power-down")
        released = read["released_ns"] * NS
        settled = measure.word_settled(waves["time"], bits(waves), start, start + 19.5 * NS, read["expect"], vdd)
        reference = waves["v(xdut.vblp)"]
        error = value_at(waves["time"], reference, start) - vdd / 2
        # a reference still moving at the release would make the wake look faster than after a long sleep
        drift = value_at(waves["time"], reference, released) - value_at(waves["time"], reference, released - 100 * NS)
        results.append((start + settled - released, error, drift))
    if not results:
        raise WaveformError("no wake read in the stimulus")
    slowest = max(results)
    worst_error = max(results, key=lambda item: abs(item[1]))[1]
    worst_drift = max(abs(item[2]) for item in results)
    return {"wake_ns": slowest[0] / NS, "vblp_error_mv": worst_error * 1e3, "sleep_drift_mv": worst_drift * 1e3}


def restore(waves, stimulus):
    levels = []
    for read in (read for read in stimulus["reads"] if read["label"] == "restore"):
        start = read["start_ns"] * NS
        ready = start + ROW_READY_NS * NS
        row = read["address"] // 2
        wordline = value_at(waves["time"], waves[f"v(xdut.wl{row})"], ready)
        if wordline > 0.1:
            raise WaveformError(f"wordline {row} still at {wordline:.3f} V when row-ready rises")
        levels.append(value_at(waves["time"], waves[f"v(xdut.xcol0.xc{row}_sn)"], ready))
    if not levels:
        raise WaveformError("no restore read in the stimulus")
    return {"stored_high_v": min(levels)}


def powerdown(waves, stimulus):
    marks = stimulus["marks"]
    start = (marks["pd_start_ns"] + 500.0) * NS
    stop = marks["pd_release_ns"] * NS
    current = -(waves["i(vdd)"] + waves["i(vpp)"])
    return {"supply_ua": measure.average(waves["time"], current, start, stop) * 1e6}


def energy(waves, stimulus):
    marks = stimulus["marks"]
    reads = [read for read in stimulus["reads"] if read["label"] == "energy"]
    if not reads:
        raise WaveformError("no energy read in the stimulus")
    power = -(waves["v(vdd)"] * waves["i(vdd)"] + waves["v(vpp)"] * waves["i(vpp)"])
    joules = measure.integral(waves["time"], power, marks["energy_start_ns"] * NS, marks["energy_stop_ns"] * NS)
    return {"read_pj": joules / len(reads) * 1e12}


def split_reads(waves, stimulus):
    """(row, stored value, differential on BL less BLB in mV) at san_en of each read after the hold."""
    vdd = supply(waves)
    time, bl, blb, sense = waves["time"], waves["v(bl)"], waves["v(blb)"], waves["v(san_en)"]
    reads = []
    for read in (read for read in stimulus["reads"] if read["label"] == "split"):
        fired = crossing(time, sense, vdd / 2, rising=True, after=read["start_ns"] * NS)
        reads.append((read["row"], read["expect"], (value_at(time, bl, fired) - value_at(time, blb, fired)) * 1e3))
    each_row_once(reads)
    return reads


def vblp_error(waves, stimulus):
    """VBLP less half VDD at the start of the first read after the hold, in mV."""
    first = min((read for read in stimulus["reads"] if read["label"] == "split"), key=lambda read: read["start_ns"],
                default=None)
    if first is None:
        raise WaveformError("no split read in the stimulus")
    return (value_at(waves["time"], waves["v(vblp)"], first["start_ns"] * NS) - supply(waves) / 2) * 1e3


def each_row_once(reads):
    rows = sorted(row for row, _, _ in reads)
    if rows != list(range(16)):
        raise WaveformError(f"split reads of rows {rows}, expected each of the 16 once")


def split(reads, trips):
    """Worst split over the rows, and the worst margin of a row over the trip point of its own line."""
    each_row_once(reads)
    if sorted(trips) != [0, 1]:
        raise WaveformError(f"trip points of lines {sorted(trips)}, expected BL (0) and BLB (1)")
    margins, splits = {0: [], 1: []}, {0: [], 1: []}
    for row, expect, difference in reads:
        if expect not in (0, 1):
            raise WaveformError(f"row {row} holds {expect!r}, not a bit")
        # an even row sits on BL, so a stored 1 pushes BL up; an odd row pushes BLB up
        sign = 1 if (row % 2 == 0) == bool(expect) else -1
        margins[expect].append(sign * (difference - trips[row % 2]))
        splits[expect].append(sign * difference)
    for value in (0, 1):
        if not margins[value]:
            raise WaveformError(f"no row holds a {value}")
    # a stored 1 and a stored 0 are printed apart, since a VBLP off half VDD takes from one what it gives the other
    return {
        "margin_mv": min(margins[0] + margins[1]),
        "split_mv": min(splits[0] + splits[1]),
        "offset_mv": trips[0],
        "margin_one_mv": min(margins[1]),
        "margin_zero_mv": min(margins[0]),
        "split_one_mv": min(splits[1]),
        "split_zero_mv": min(splits[0]),
    }


def vhalf(waves, stimulus):
    vdd = supply(waves)
    time, level = waves["time"], waves["v(vblp)"]
    enabled = crossing(time, waves["v(pd)"], vdd / 2, rising=False)
    stop = time[-1]
    drift = abs(value_at(time, level, stop) - value_at(time, level, stop - 50 * NS))
    if drift > 2e-3:
        raise WaveformError(f"VBLP still moves {drift * 1e3:.1f} mV in the last 50 ns")
    final = value_at(time, level, stop)
    return {
        "settle_ns": measure.settle_time(time, level, enabled, stop, 0.02, final) / NS,
        "final_error_mv": (final - vdd / 2) * 1e3,
    }


OWN_TIMING = {"vhalf"}

BENCHES = {
    "access": access,
    "wake": wake,
    "restore": restore,
    "powerdown": powerdown,
    "energy": energy,
    "vhalf": vhalf,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of one bench run, from its waveforms.")
    parser.add_argument("bench", choices=sorted({*BENCHES, *cosim.BENCHES}))
    parser.add_argument("--folder", type=pathlib.Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--records", type=pathlib.Path, default=COSIM)
    arguments = parser.parse_args(argv)
    if arguments.folder is None:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    try:
        waves = load(arguments.folder / f"{arguments.bench}.txt")
        if arguments.bench in cosim.BENCHES:
            cosim.check_log(read_text(arguments.folder / "run.log"))
            record = json.loads(read_text(arguments.records / f"{arguments.bench}.json"))
            figures = cosim.BENCHES[arguments.bench](waves, record)
        else:
            stimulus = None if arguments.bench in OWN_TIMING else record(arguments.bench)
            figures = BENCHES[arguments.bench](waves, stimulus)
    except (WaveformError, KeyError, ValueError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error


if __name__ == "__main__":
    sys.exit(main())
