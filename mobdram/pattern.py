import argparse
import json
import os
import pathlib
import subprocess
import sys

from mobdram import cosim, post, requests, stimulus
from mobdram.trim import bench_arguments, failures
from mobdram.waves import WaveformError, load

HALVES = {"checkerboard": False, "inverse": True}
FIXTURE = ["netlist/mobdram.spice", "benches/drivers.spice", "benches/harness.spice", "benches/cosim.spice"]
COSIM = pathlib.Path("build/cosim")
COLUMNS = 16
PRINT_NS = 2.0
SAVED = ["v(vdd)", "v(vpp)", "v(eq_pin)", "v(data_valid)", "v(stim_wl_en)", "v(xdut.san)", "v(xdut.dl0)", "v(xdut.dlb0)", "v(xdut.sense_b)", *post.DOUT,
         *(f"v(xdut.wl{row})" for row in range(stimulus.ROWS))]

# A truncation tolerance of 10 in place of 7 saved 13% of the Newton iterations; on the access bench it
# moved read_ns by -0.55% at ss_cold, 0 C and by +0.63% at 70 C, and the bit errors stayed at zero.
# ngspice lowers trtol to 1 in a circuit with XSPICE devices unless xtrtol is set: at 1 the first
# 300 ns of the checkerboard half at tt took 363 s through d_cosim, at 10 they took 174 s.
# Device bypass reuses a MOSFET's last evaluation while its terminal voltages stay within tolerance.
# It cut a half at tt from 1062 s to 691 s and moved dout by at most 63 ps (tt) and 46 ps (sf_hot).
# The benches that time, weigh or wait on leakage run without it. A looser chgtol mistimed the column
# decoder's delay chain at sf_hot.
OPTIONS = ".option trtol=10 bypass=1"
TRTOL = "set xtrtol=10"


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


def deck_text(half, header, netlist, root, stop_ns):
    """One half's deck: the macro driven by the sequencer and its host through d_cosim, each compiled
    with the half's request stream (make cosim)."""
    saved = " ".join(SAVED)
    sequencer = root / COSIM / f"pattern_{half}.vvp"
    lines = [f"mobdram pattern, {half} half: every word written, read, and read again",
             *(f'.include "{path}"' for path in [header, netlist, *(root / name for name in FIXTURE)]),
             f'.model sequencer d_cosim simulation="ivlng" delay=1p sim_args=["{sequencer}"]',
             OPTIONS]
    if HALVES[half]:
        lines += held_checkerboard()
    lines += [".control", "set num_threads=1", TRTOL, f"save {saved}",
              f"tran {PRINT_NS:g}n {stop_ns:g}n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {half}.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compiled(root, half):
    """The half's compiled sequencer, which d_cosim would otherwise miss with only a warning."""
    path = root / COSIM / f"pattern_{half}.vvp"
    if not path.is_file():
        raise PatternError(f"{path} is missing: make cosim compiles it")
    return path


def run(folder, header, netlist, root, corner):
    """Both halves side by side, one ngspice process each; the figures of each half."""
    records = {}
    for half in HALVES:
        compiled(root, half)
        record = requests.pattern(HALVES[half]).record()
        (folder / f"{half}.json").write_text(json.dumps(record, indent=1) + "\n")
        (folder / f"{half}.sp").write_text(deck_text(half, header, netlist, root, record["stop_ns"]))
        records[half] = record

    started = {}
    try:
        for half in records:
            with open(folder / f"{half}.log", "w") as log:
                started[half] = subprocess.Popen(["ngspice", "-b", f"{half}.sp"], cwd=folder, stdout=log,
                                                 stderr=subprocess.STDOUT)
        return {half: judged(folder, half, started[half].wait(), record, corner) for half, record in records.items()}
    finally:
        # a half that failed leaves no run of the other behind
        for process in started.values():
            if process.poll() is None:
                process.kill()
                process.wait()


def judged(folder, half, status, record, corner):
    text = (folder / f"{half}.log").read_text(errors="replace")
    if status != 0:
        raise PatternError(f"ngspice ended the {half} half with status {status}")
    if bad := failures(text):
        raise PatternError(f"{half} half: {bad[0]}")
    try:
        cosim.check_log(text)
    except WaveformError as error:
        raise PatternError(f"{half} half: {error}") from error
    waves = load(folder / f"{half}.txt", needed=SAVED)
    if waves["time"][-1] < record["stop_ns"] * post.NS * (1 - 1e-9):
        raise PatternError(f"the {half} half stopped at {waves['time'][-1] / post.NS:g} ns, "
                           f"before its stream's end at {record['stop_ns']:g} ns")
    vdd = post.supply(waves)
    reads = [access for access in cosim.accesses(waves, record, vdd, cosim.bench_clock_edge) if not access["write"]]
    splits = [cosim.data_line_split(waves, read, vdd) for read in reads]
    return {"bit_errors": cosim.bit_errors(waves, record, vdd, cosim.bench_clock_edge), **post.row_path(waves, reads, corner),
            "dl_split_mv": min(splits) * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pattern bench of the whole macro, in two halves run side by side.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    arguments = bench_arguments(parser, argv, vdd=False)
    try:
        halves = run(arguments.folder, arguments.header, arguments.netlist, pathlib.Path.cwd(), arguments.corner)
    except (WaveformError, OSError, KeyError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for half, figures in halves.items():
        print(f"{half}_errors = {figures['bit_errors']}")
    print(f"bit_errors = {sum(figures['bit_errors'] for figures in halves.values())}")
    print(f"wl_fire_v = {max(figures['wl_fire_v'] for figures in halves.values()):.6g}")
    print(f"wl_rise_ns = {max(figures['wl_rise_ns'] for figures in halves.values()):.6g}")
    print(f"wl_fall_ns = {max(figures['wl_fall_ns'] for figures in halves.values()):.6g}")
    print(f"dl_split_mv = {min(figures['dl_split_mv'] for figures in halves.values()):.6g}")
    error = max((figures["row_path_error_ns"] for figures in halves.values()), key=abs)
    print(f"row_path_error_ns = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
