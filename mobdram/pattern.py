import argparse
import json
import pathlib
import subprocess
import sys

from mobdram import post, stimulus
from mobdram.trim import bench_arguments, failures
from mobdram.waves import WaveformError, load

HALVES = {"checkerboard": False, "inverse": True}
FIXTURE = ["netlist/mobdram.spice", "benches/drivers.spice", "benches/harness.spice"]
COLUMNS = 16
PRINT_NS = 2.0

# A truncation tolerance of 10 in place of 7 saved 13% of the Newton iterations; on the access bench it
# moved read_ns by -0.55% at ss_cold, 0 C and by +0.63% at 70 C, and the bit errors stayed at zero.
# Device bypass reuses a MOSFET's last evaluation while its terminal voltages stay within tolerance.
# It cut a half at tt from 1062 s to 691 s and moved dout by at most 63 ps (tt) and 46 ps (sf_hot).
# The benches that time, weigh or wait on leakage run without it. A looser chgtol mistimed the column
# decoder's delay chain at sf_hot.
OPTIONS = ".option trtol=10 bypass=1"


class PatternError(WaveformError):
    pass


def held_checkerboard():
    """Every cell at its checkerboard level, as the checkerboard half leaves the array."""
    lines = []
    for row in range(stimulus.ROWS):
        for column in range(COLUMNS):
            # bit i of word w sits in column 2i + w, and a 1 is a high cell on either line
            high = stimulus.checkerboard(2 * row + column % 2) == 0xFF
            lines.append(f".ic v(xdut.xcol{column}.xc{row}_sn)={'{vdd}' if high else '0'}")
    return lines


def deck_text(half, header, netlist, root, sequence):
    saved = " ".join(["v(vdd)", *post.DOUT])
    lines = [f"mobdram pattern, {half} half: every word written, read, and read again",
             *(f'.include "{path}"' for path in [header, netlist, *(root / name for name in FIXTURE)]),
             OPTIONS, sequence.spice()]
    if HALVES[half]:
        lines += held_checkerboard()
    stop = sequence.record()["stop_ns"]
    lines += [".control", "set num_threads=1", f"save {saved}",
              f"tran {PRINT_NS:g}n {stop:g}n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {half}.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, header, netlist, root):
    """Both halves side by side, one ngspice process each; the bit errors of each half."""
    decks = {}
    for half, inverse in HALVES.items():
        sequence = stimulus.pattern(inverse)
        (folder / f"{half}.json").write_text(json.dumps(sequence.record(), indent=1) + "\n")
        (folder / f"{half}.sp").write_text(deck_text(half, header, netlist, root, sequence))
        decks[half] = sequence.record()

    started = {}
    try:
        for half in decks:
            with open(folder / f"{half}.log", "w") as log:
                started[half] = subprocess.Popen(["ngspice", "-b", f"{half}.sp"], cwd=folder, stdout=log,
                                                 stderr=subprocess.STDOUT)
        return {half: judged(folder, half, started[half].wait(), record) for half, record in decks.items()}
    finally:
        # a half that failed leaves no run of the other behind
        for process in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()


def judged(folder, half, status, record):
    text = (folder / f"{half}.log").read_text(errors="replace")
    if status != 0:
        raise PatternError(f"ngspice ended the {half} half with status {status}")
    if bad := failures(text):
        raise PatternError(f"{half} half: {bad[0]}")
    waves = load(folder / f"{half}.txt", needed=["v(vdd)", *post.DOUT])
    if waves["time"][-1] < record["stop_ns"] * post.NS * (1 - 1e-9):
        raise PatternError(f"the {half} half stopped at {waves['time'][-1] / post.NS:g} ns, "
                           f"before its stimulus ends at {record['stop_ns']:g} ns")
    return post.pattern(waves, record)["bit_errors"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pattern bench of the whole macro, in two halves run side by side.")
    arguments = bench_arguments(parser, argv, vdd=False)
    try:
        errors = run(arguments.folder, arguments.header, arguments.netlist, pathlib.Path.cwd())
    except (WaveformError, OSError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for half, count in errors.items():
        print(f"{half}_errors = {count}")
    print(f"bit_errors = {sum(errors.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
