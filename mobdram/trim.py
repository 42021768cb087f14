import argparse
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

from mobdram import measure, post, stimulus
from mobdram.waves import WaveformError, load

ROWS = (0, 1)
SPAN_MV = 32.0
LIMIT_MV = 256.0
BRACKET_MV = 0.5
SPLIT_BRACKET_MV = 1.0                 # the split's trials run at ngspice's default tolerance
SPLIT_STEP_NS = 1.0                    # print step of a split search, whose edges are breakpoints
MOST_TRIALS = 40
STEP_NS = 0.2
MOST_LINES = 20000                     # of ngspice output in one block, which holds at most one transient
SLICE = "netlist/column_slice.spice"
DRIVERS = "benches/drivers.spice"
FIXTURES = {"offset": "benches/trim.spice", "split": "benches/split.sp"}
BENCH_REFERENCE = "benches/trim_slice.spice"  # bench drivers and a divider in place of the generator and buffers


class SearchError(WaveformError):
    pass


@dataclasses.dataclass
class Trial:
    injected: float
    differential: float
    decision: int


class TripSearch:
    """Bisection on the injected differential for the pair differential at san_en that balances the latch.

    Within a few mV of its balance the latch is still between the rails at the decide time, so the
    search closes in on both edges of that window: the last low below it and the last high above it.
    """

    def __init__(self, span_mv=SPAN_MV, limit_mv=LIMIT_MV, bracket_mv=BRACKET_MV, most=MOST_TRIALS):
        self.span_mv = span_mv
        self.limit_mv = limit_mv
        self.bracket_mv = bracket_mv
        self.most = most
        self.trials = []

    def take(self, injected, differential, decision):
        if not (math.isfinite(injected) and math.isfinite(differential)):
            raise SearchError(f"trial at {injected} mV gave a pair differential of {differential} mV")
        if decision not in (-1, 0, 1):
            raise SearchError(f"trial at {injected:g} mV gave the decision {decision!r}")
        self.trials.append(Trial(injected, differential, decision))

    def next(self):
        """Injected differential in mV of the next trial, or None once both edges are bracketed."""
        lows = [trial for trial in self.trials if trial.decision < 0]
        highs = [trial for trial in self.trials if trial.decision > 0]
        if not lows:
            return self._outward(-1)
        if not highs:
            return self._outward(1)
        low = max(lows, key=lambda trial: trial.injected)
        high = min(highs, key=lambda trial: trial.injected)
        if high.injected <= low.injected:
            raise SearchError(f"read high at {high.injected:g} mV and low at {low.injected:g} mV")

        # An undecided trial is taken as neither a 0 nor a 1. It lies inside the window, so it only
        # closes the bracket of the edge on either side of it.
        between = [trial for trial in self.trials if low.injected < trial.injected < high.injected]
        above = min(between + [high], key=lambda trial: trial.injected)
        below = max(between + [low], key=lambda trial: trial.injected)
        for lower, upper in ((low, above), (below, high)):
            width = upper.differential - lower.differential
            if width < -self.bracket_mv:
                raise SearchError(f"pair differential falls from {lower.differential:g} to {upper.differential:g} mV "
                                  f"as the injected one rises from {lower.injected:g} to {upper.injected:g} mV")
            if width > self.bracket_mv:
                return self._checked((lower.injected + upper.injected) / 2)
        return None

    def _outward(self, side):
        reach = max([self.span_mv] + [2 * side * trial.injected for trial in self.trials])
        if reach > self.limit_mv:
            undecided = sum(trial.decision == 0 for trial in self.trials)
            raise SearchError(f"the latch never read {'low' if side < 0 else 'high'} within {self.limit_mv:g} mV; "
                              f"{undecided} of {len(self.trials)} trials were still within half a supply when it should decide")
        return self._checked(side * reach)

    def _checked(self, injected):
        if len(self.trials) >= self.most:
            raise SearchError(f"no bracket of {self.bracket_mv:g} mV after {self.most} trials")
        if any(trial.injected == injected for trial in self.trials):
            raise SearchError(f"the bracket closed on {injected:g} mV without reaching {self.bracket_mv:g} mV")
        return injected

    @property
    def trip(self):
        if self.next() is not None:
            raise SearchError("the search has not bracketed the trip point yet")
        return measure.trip_point([(trial.differential, trial.decision) for trial in self.trials])


def search(run, searches):
    """Search the rows one after another, one transient a step, and return each row's trip point.

    run(step, probes) takes {row: injected mV} and returns {row: (pair differential mV, decision)}.
    """
    # A later row's trial starts from the restore and precharge of the rows before it, so those rows
    # must keep one injection while it is searched. Side-by-side searches gave jumps of 3 mV on the
    # pair at ss and 0 C whenever the earlier row changed its decision.
    step = 0
    for row, each in searches.items():
        while (injected := each.next()) is not None:
            step += 1
            results = run(step, {row: injected})
            if row not in results:
                raise SearchError(f"step {step} gave no result for row {row}")
            each.take(injected, *results[row])
    return {row: each.trip for row, each in searches.items()}


# NGSPICE SESSION

def failures(text):
    """Lines of ngspice output that void the step they belong to."""
    pattern = re.compile(r"(?i)^\s*(error|fatal)\b|\bmeas\b.*\bfailed|aborted|timestep too small|no such vector|not available")
    return [line.strip() for line in text.splitlines() if pattern.search(line)]


def read_values(text, names):
    """{name: value} of the lines 'name = number' in one step's output; every name once, finite."""
    if bad := failures(text):
        raise SearchError(f"ngspice: {bad[0]}")
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise SearchError(f"ngspice gave {match[1]} twice in one step")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise SearchError(f"ngspice gave {match[1]} = {match[2]}") from None
        if not math.isfinite(found[match[1]]):
            raise SearchError(f"ngspice gave {match[1]} = {match[2]}")
    if missing := [name for name in names if name not in found]:
        raise SearchError(f"ngspice gave no value for {', '.join(missing)}")
    return found


class Ngspice:
    """One ngspice process in pipe mode: the models load once, and the mismatch sample stays."""

    def __init__(self, deck, log, most_lines=MOST_LINES):
        self.most_lines = most_lines
        self.blocks = 0
        self.pending = b""
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        try:
            self.log = open(log, "w")
        except OSError:
            self.process.kill()
            self.process.wait()
            raise

    def run(self, commands):
        self.blocks += 1
        marker = f"@@ block {self.blocks} done"
        try:
            self.process.stdin.write(("\n".join([*commands, f"echo {marker}"]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SearchError(f"ngspice ended with status {self.process.wait()}") from None

        # A block is bounded by its output, not by a clock. A silent hang is left to the bench time-out
        # that signoff keeps around the whole command.
        lines = []
        while len(lines) < self.most_lines:
            while b"\n" not in self.pending:
                chunk = os.read(self.process.stdout.fileno(), 65536)
                if not chunk:
                    raise SearchError(f"ngspice ended with status {self.process.wait()}")
                self.pending += chunk
            line, self.pending = self.pending.split(b"\n", 1)
            line = line.decode(errors="replace")
            self.log.write(line + "\n")
            if line.strip() == marker:
                return "\n".join(lines)
            lines.append(line)
        raise SearchError(f"ngspice gave more than {self.most_lines} lines in block {self.blocks}")

    def close(self, abandon=False):
        if self.process.poll() is None:
            if abandon:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write(b"quit\n")
                    self.process.stdin.close()
                except BrokenPipeError:
                    pass
            self.process.wait()
        self.process.stdout.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        # a session left in a transient is killed, since quit would wait for the transient's end
        self.close(abandon=kind is not None)


def bench_arguments(parser, argv, vdd=True):
    """Arguments of a command bench, each falling back on the variable that signoff sets for it."""
    names = [("folder", "DIR", pathlib.Path), ("header", "HEADER", pathlib.Path), ("netlist", "NETLIST", pathlib.Path)]
    names += [("vdd", "VDD", float)] if vdd else []
    for name, variable, kind in names:
        parser.add_argument(f"--{name}", type=kind, default=os.environ.get(f"SIGNOFF_{variable}"))
    arguments = parser.parse_args(argv)
    for name, variable, kind in names:
        if getattr(arguments, name) is None:
            parser.error(f"no {name}: give --{name} or set SIGNOFF_{variable}")
        if kind is pathlib.Path:
            setattr(arguments, name, getattr(arguments, name).resolve())
    return arguments


# MISMATCH

MISMATCH = [("m", "delvto"), ("c", "capacitance"), ("r", "resistance")]


def device_values(text, parameter):
    """(device, value) pairs of one 'show KIND : PARAMETER' listing, in the order that ngspice gives."""
    pairs, names = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            names = words[1:]
        elif words[:1] == [parameter] and names is not None:
            if len(words) != len(names) + 1:
                raise SearchError(f"ngspice listed {len(names)} devices and {len(words) - 1} values of {parameter}")
            pairs += zip(names, words[1:])
            names = None
    return pairs


def drawn(session):
    """Every device value that a mismatch sample draws: MOS threshold shifts, capacitors and resistors."""
    values = {}
    for kind, parameter in MISMATCH:
        text = session.run([f"show {kind} : {parameter}"])
        if bad := failures(text):
            raise SearchError(f"ngspice: {bad[0]}")
        values[kind] = device_values(text, parameter)
    if not values["m"]:
        raise SearchError("ngspice listed no MOS threshold shift")
    return values


def same_mismatch(first, second):
    """Fail unless two listings hold the same devices with the same drawn values."""
    for kind, _ in MISMATCH:
        a, b = first.get(kind), second.get(kind)
        if a is None or b is None:
            raise SearchError(f"no listing of kind {kind} to compare")
        if len(a) != len(b):
            raise SearchError(f"{len(a)} and {len(b)} devices of kind {kind} in the two listings")
        for (name_a, value_a), (name_b, value_b) in zip(a, b):
            if (name_a, value_a) != (name_b, value_b):
                raise SearchError(f"two listings of the sample differ: {name_a} {value_a} against {name_b} {value_b}")


# BENCH

TITLES = {
    "offset": "mobdram offset: trim search of the differential that balances the latch, with the cell on the selected line",
    "hold": "mobdram split: every row read after a 1 ms power-down hold, for the split at sense enable",
    "split": "mobdram split: trim search of each line's trip point through the split bench's own row path",
}

# Near its balance at ss and 0 C the pair moves by less than ngspice's default tolerance between two
# runs of the same trial, so the search would see a noisy trip point. At a relative tolerance of 1e-4
# the trip points of four ss_cold samples stayed within 0.17 mV of those at 1e-5, inside the 0.5 mV
# bracket, and a sample took about 30% less time. Device bypass then moved the trips of four samples
# (tt, ss_cold, sf_hot) by at most 0.06 mV and took 10 to 25% off each.
OFFSET_OPTIONS = ".option reltol=1e-4 vntol=1e-7 abstol=1e-13 bypass=1"


# The split search keeps one deck for all its steps: the slot pin reaches the row under test through
# a gain of 0 or 1, and the injection comes from a source in series with each data line. A step
# then needs alter, not alterparam and reset, which would parse the deck again. Each step is its own
# transient from t = 0. Trials paused and resumed within the hold run inherited up to about 10 mV on
# the pair from the trials before them at ss_cold, and the bisection there never closed.
GATES = {"sel0": "esel0 stim_sel0 base_sel0 stim_slot 0 0",
         "sel1": "esel1 stim_sel1 base_sel1 stim_slot 0 0",
         "dl": "vtrim_dl stim_dl base_dl dc 0",
         "dlb": "vtrim_dlb stim_dlb base_dlb dc 0"}


def gated(text):
    """Typed stimulus with the gated pins moved onto their base nodes and the gates added."""
    lines, moved = [], set()
    for line in text.splitlines():
        for pin in GATES:
            head = f"bstim_{pin} stim_{pin} 0 "
            if line.startswith(head):
                line = f"bstim_{pin} base_{pin} 0 " + line[len(head):]
                moved.add(pin)
        lines.append(line)
    if missing := [pin for pin in GATES if pin not in moved]:
        raise SearchError(f"no stimulus source for {', '.join(missing)}")
    return "\n".join([*lines, *GATES.values()]) + "\n"


def fixture(kind, netlist):
    """Files included after the netlist: the slice's SPICE unless the netlist holds the slice itself (an
    extracted one), the drivers, and the bench's own fixture. An offset search on a netlist without the
    macro's generator and control buffers gets bench drivers and a divider in their place."""
    cells = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text())}
    files = [] if "column_slice" in cells else [SLICE]
    bench = FIXTURES["offset" if kind == "offset" else "split"]
    if kind == "offset" and not {"vhalf_gen", "ctrl_buffer"} <= cells:
        bench = BENCH_REFERENCE
    return files + [DRIVERS, bench]


def deck_text(kind, header, netlist, root, sequence, rows=ROWS):
    includes = [header, netlist, *(root / path for path in fixture(kind, netlist))]
    lines = [TITLES[kind], *(f'.include "{path}"' for path in includes)]
    if kind == "offset":
        lines += [".param " + " ".join(f"trim{row}_mv=0" for row in rows), OFFSET_OPTIONS,
                  ".save v(san_en) v(bl) v(blb)", sequence.spice()]
    elif kind == "split":
        lines += [".option klu", ".save v(san_en) v(bl) v(blb)", gated(sequence.spice())]
    else:
        lines += [".option klu", ".save v(vdd) v(san_en) v(bl) v(blb) v(vblp)", sequence.spice()]
    return "\n".join([*lines, ".end"]) + "\n"


def measures(step, row, trial, vdd):
    # each step names its measures afresh, since a failed meas would leave an older value under its name
    return [f"meas tran fired{row}_{step} find pair when v(san_en)={vdd / 2:g} rise=1 td={trial['start_ns']:g}n",
            f"meas tran decided{row}_{step} find pair at={trial['decide_ns']:g}n"]


def step_commands(step, probes, trials, vdd, stop_ns):
    commands = [f"alterparam trim{row}_mv={injected:.9g}" for row, injected in probes.items()]
    stop_ns = min(stop_ns, max(trials[row]["decide_ns"] for row in probes) + 0.5)
    commands += ["reset", f"tran {STEP_NS:g}n {stop_ns:g}n", "let pair = v(bl)-v(blb)"]
    for row in probes:
        commands += measures(step, row, trials[row], vdd)
    return commands + ["destroy all"]


def gate_commands(step, row, injected, slot, vdd):
    commands = [f"alter esel0 gain={int(row == 0)}", f"alter esel1 gain={int(row == 1)}",
                f"alter vtrim_dl dc={injected / 2000:.9g}", f"alter vtrim_dlb dc={-injected / 2000:.9g}",
                f"tran {SPLIT_STEP_NS:g}n {slot['decide_ns'] + 0.5:g}n", "let pair = v(bl)-v(blb)"]
    return commands + measures(step, row, slot, vdd) + ["destroy all"]


def hold_commands(record):
    # 10 us steps at most through the hold, where only leakage moves
    return [f"tran 1n {record['stop_ns'] + 1.0:.12g}n 0 10u", "set wr_singlescale", "set wr_vecnames",
            "wrdata split.txt v(vdd) v(san_en) v(bl) v(blb) v(vblp)", "destroy all"]


def start(session):
    # one thread also when the command runs outside signoff; this block holds the deck's loading too
    if bad := failures(session.run(["set num_threads=1"])):
        raise SearchError(f"ngspice: {bad[0]}")


def slice_runner(session, vdd, sequence):
    record = sequence.record()
    trials = {trial["row"]: trial for trial in record["trials"]}

    def run(step, probes):
        text = session.run(step_commands(step, probes, trials, vdd, record["stop_ns"]))
        names = [f"{kind}{row}_{step}" for row in probes for kind in ("fired", "decided")]
        found = read_values(text, names)
        return {row: (found[f"fired{row}_{step}"] * 1e3, measure.side(found[f"decided{row}_{step}"], vdd))
                for row in probes}

    return run


def gate_runner(session, vdd, sequence):
    slot, = sequence.record()["trials"]

    def run(step, probes):
        (row, injected), = probes.items()
        text = session.run(gate_commands(step, row, injected, slot, vdd))
        found = read_values(text, [f"fired{row}_{step}", f"decided{row}_{step}"])
        return {row: (found[f"fired{row}_{step}"] * 1e3, measure.side(found[f"decided{row}_{step}"], vdd))}

    return run


def write_trials(path, searches):
    lines = ["row injected_mv differential_mv decision"]
    for row, each in searches.items():
        lines += [f"{row} {trial.injected:.6g} {trial.differential:.6g} {trial.decision}" for trial in each.trials]
    path.write_text("\n".join(lines) + "\n")


def trip_points(kind, arguments, root, searches):
    """Trip point of each line by a trim search, and the drawn device values that the search saw."""
    rows = tuple(searches)
    sequence = stimulus.trim(rows) if kind == "offset" else stimulus.split_trim()
    deck = arguments.folder / f"{kind}_trim.sp"
    deck.write_text(deck_text(kind, arguments.header, arguments.netlist, root, sequence, rows))
    with Ngspice(deck, arguments.folder / f"{kind}_trim.log") as session:
        start(session)
        before = drawn(session)
        runner = slice_runner if kind == "offset" else gate_runner
        points = search(runner(session, arguments.vdd, sequence), searches)
        # no step may draw the sample again
        same_mismatch(before, drawn(session))
    return points, before


def hold_reads(arguments, root):
    """Split reads after the hold, and the drawn device values of the hold run."""
    sequence = stimulus.split()
    record = sequence.record()
    deck = arguments.folder / "split_hold.sp"
    deck.write_text(deck_text("hold", arguments.header, arguments.netlist, root, sequence))
    with Ngspice(deck, arguments.folder / "split_hold.log") as session:
        start(session)
        values = drawn(session)
        if bad := failures(session.run(hold_commands(record))):
            raise SearchError(f"ngspice: {bad[0]}")
    waves = load(arguments.folder / "split.txt")
    return post.split_reads(waves, record), post.vblp_error(waves, record), values


def offset(arguments, root, searches):
    points, _ = trip_points("offset", arguments, root, searches)
    figures = {"offset_mv": points[0]}
    if 1 in points:
        # a cell on BL tilts the trip one way and a cell on BLB the other, so half their difference
        # is the term that the selected line's cell load puts on the latch
        figures.update(offset_blb_mv=points[1], systematic_mv=(points[0] - points[1]) / 2)
    return figures


def split(arguments, root, searches):
    # The hold and the search are two decks on one fixture, each in its own session. Each session
    # draws the sample from the same seed, and the drawn values are compared to prove it.
    reads, reference, held = hold_reads(arguments, root)
    points, searched = trip_points("split", arguments, root, searches)
    same_mismatch(held, searched)
    return {**post.split(reads, points), "vblp_error_mv": reference}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim searches on the column slice, one corner and sample.")
    parser.add_argument("bench", choices=["offset", "split"])
    parser.add_argument("--rows", type=int, nargs="+", choices=ROWS, default=list(ROWS),
                        help="rows whose trip an offset search finds; a split search takes both")
    arguments = bench_arguments(parser, argv)
    if arguments.bench == "split" and sorted(arguments.rows) != list(ROWS):
        parser.error("a split search finds the trip of both rows")
    if 0 not in arguments.rows:
        parser.error("the offset is the trip of row 0, so row 0 must be searched")

    bracket = BRACKET_MV if arguments.bench == "offset" else SPLIT_BRACKET_MV
    searches = {row: TripSearch(bracket_mv=bracket) for row in sorted(set(arguments.rows))}
    try:
        figures = {"offset": offset, "split": split}[arguments.bench](arguments, pathlib.Path.cwd(), searches)
    except (WaveformError, OSError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    finally:
        write_trials(arguments.folder / "trials.txt", searches)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
