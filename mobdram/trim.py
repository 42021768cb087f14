import argparse
import dataclasses
import math
import os
import pathlib
import re
import select
import subprocess
import sys
import time

from mobdram import measure, stimulus
from mobdram.waves import WaveformError

ROWS = (0, 1)
SPAN_MV = 32.0
LIMIT_MV = 256.0
BRACKET_MV = 0.5
MOST_TRIALS = 40
STEP_NS = 0.2
BLOCK_TIMEOUT_S = 600.0
SLICE = "netlist/column_slice.spice"
DRIVERS = "benches/drivers.spice"
REFERENCE = "benches/trim.spice"              # the macro's half-VDD generator and control buffers
BENCH_REFERENCE = "benches/trim_slice.spice"  # bench drivers and a divider in their place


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

    def __init__(self, deck, log, timeout_s=BLOCK_TIMEOUT_S):
        self.timeout_s = timeout_s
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
        lines, deadline = [], time.monotonic() + self.timeout_s
        while True:
            while b"\n" not in self.pending:
                left = deadline - time.monotonic()
                if left <= 0 or not select.select([self.process.stdout], [], [], left)[0]:
                    raise SearchError(f"ngspice gave no answer in {self.timeout_s:g} s")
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

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.process.stdout.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


# BENCH

def fixture(netlist):
    """Files included after the netlist: the slice's SPICE unless the netlist holds the slice itself (an
    extracted one), then the drivers, then the macro's generator and control buffers where the netlist
    holds them, or bench drivers and a divider in their place."""
    cells = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text())}
    files = [] if "column_slice" in cells else [SLICE]
    return files + [DRIVERS, REFERENCE if {"vhalf_gen", "ctrl_buffer"} <= cells else BENCH_REFERENCE]


def deck_text(header, netlist, root, sequence):
    includes = [header, netlist, *(root / path for path in fixture(netlist))]
    return "\n".join([
        "mobdram offset: trim search of the differential that balances the latch, with the cell on the selected line",
        *(f'.include "{path}"' for path in includes),
        ".param " + " ".join(f"trim{row}_mv=0" for row in ROWS),
        # Near its balance at ss and 0 C the pair moves by less than ngspice's default tolerance
        # between two runs of the same trial, so the search would see a noisy trip point.
        # An abstol of 1e-15 A stopped 1 to 2 samples in 150 with 'timestep too small', with
        # trapezoidal and with Gear steps alike. At 1e-14 A the three samples that had stopped ran,
        # with trip points within 0.11 mV of those of steps held to at most 20 ps.
        ".option reltol=1e-5 vntol=1e-8 abstol=1e-14",
        sequence.spice(),
        ".save v(san_en) v(bl) v(blb)",
        ".end",
    ]) + "\n"


def step_commands(step, probes, trials, vdd, stop_ns):
    commands = [f"alterparam trim{row}_mv={injected:.9g}" for row, injected in probes.items()]
    stop_ns = min(stop_ns, max(trials[row]["decide_ns"] for row in probes) + 0.5)
    commands += ["reset", f"tran {STEP_NS:g}n {stop_ns:g}n", "let pair = v(bl)-v(blb)"]
    # each step names its measures afresh, since a failed meas would leave an older value under its name
    for row in probes:
        trial = trials[row]
        commands.append(f"meas tran fired{row}_{step} find pair when v(san_en)={vdd / 2:g} rise=1 td={trial['start_ns']:g}n")
        commands.append(f"meas tran decided{row}_{step} find pair at={trial['decide_ns']:g}n")
    commands.append("destroy all")
    return commands


def slice_runner(session, vdd, sequence):
    record = sequence.record()
    trials = {trial["row"]: trial for trial in record["trials"]}

    # one thread also when the command runs outside signoff; this block holds the deck's loading too
    if bad := failures(session.run(["set num_threads=1"])):
        raise SearchError(f"ngspice: {bad[0]}")

    def run(step, probes):
        text = session.run(step_commands(step, probes, trials, vdd, record["stop_ns"]))
        names = [f"{kind}{row}_{step}" for row in probes for kind in ("fired", "decided")]
        found = read_values(text, names)
        return {row: (found[f"fired{row}_{step}"] * 1e3, measure.side(found[f"decided{row}_{step}"], vdd))
                for row in probes}

    return run


def write_trials(path, searches):
    lines = ["row injected_mv differential_mv decision"]
    for row, each in searches.items():
        lines += [f"{row} {trial.injected:.6g} {trial.differential:.6g} {trial.decision}" for trial in each.trials]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset trim search on the column slice, one corner and sample.")
    parser.add_argument("--folder", type=pathlib.Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", type=pathlib.Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=pathlib.Path, default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv)
    for name, variable in (("folder", "DIR"), ("header", "HEADER"), ("netlist", "NETLIST"), ("vdd", "VDD")):
        if getattr(arguments, name) is None:
            parser.error(f"no {name}: give --{name} or set SIGNOFF_{variable}")

    root = pathlib.Path.cwd()
    sequence = stimulus.trim()
    deck = arguments.folder.resolve() / "trim.sp"
    try:
        deck.write_text(deck_text(arguments.header.resolve(), arguments.netlist.resolve(), root, sequence))
    except OSError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    searches = {row: TripSearch() for row in ROWS}
    try:
        with Ngspice(deck, arguments.folder / "trim.log") as session:
            points = search(slice_runner(session, arguments.vdd, sequence), searches)
    except (WaveformError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    finally:
        write_trials(arguments.folder / "trials.txt", searches)

    # a cell on BL tilts the trip one way and a cell on BLB the other, so half their difference is
    # the term that the selected line's cell load puts on the latch
    figures = {
        "offset_mv": points[0],
        "offset_blb_mv": points[1],
        "systematic_mv": (points[0] - points[1]) / 2,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
