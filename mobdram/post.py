import argparse
import json
import os
import pathlib
import sys

from mobdram import cosim, measure, timing
from mobdram.waves import WaveformError, crossing, load, value_at

NS = 1e-9
DOUT = [f"v(dout{bit})" for bit in range(8)]
COSIM = pathlib.Path("build/cosim")


def supply(waves):
    return float(waves["v(vdd)"][0])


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


BENCHES = {"vhalf": vhalf}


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
            figures = BENCHES[arguments.bench](waves, None)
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
