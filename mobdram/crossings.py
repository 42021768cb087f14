import argparse
import dataclasses
import math
import pathlib
import re
import sys
import tomllib

UNPINNED = {"vhalf": ("vpp",)}  # the generator bench has no VPP, and signoff refuses a setting that a deck never uses
ROW = re.compile(r"row (?P<name>\w[\w.+-]*), (?P<status>met|missed|measured|not measured)(?P<schematic> on the schematic)?: (?P<detail>.*)")
EXIT = re.compile(r"signoff exited (?P<code>\d+)")
FIGURE = re.compile(r"(?P<name>\w+)=(?P<value>none|[-+0-9.eE]+(\.\.[-+0-9.eE]+)?(\(sigma [^)]*\))?)")


class CrossingError(ValueError):
    pass


@dataclasses.dataclass
class Row:
    name: str
    status: str
    detail: str


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    figures: dict
    rows: list
    fault: str
    code: int
    netlists: str

    @property
    def verdict(self):
        if self.fault:
            return "failed"
        missed = [row.name for row in self.rows if row.status == "missed"]
        unmeasured = [row.name for row in self.rows if row.status == "not measured"]
        words = [f"missed {', '.join(missed)}"] * bool(missed) + [f"not measured {', '.join(unmeasured)}"] * bool(unmeasured)
        if words:
            return "; ".join(words)
        return "met" if self.rows else "no row"

    @property
    def clean(self):
        return not self.fault and all(row.status in ("met", "measured") for row in self.rows)


# CONFIGURATION

def corners(config, seen=()):
    """Every [[corner]] of a configuration and of the files that it includes, by name."""
    path = pathlib.Path(config)
    if str(path) in seen:
        raise CrossingError(f"{path} includes itself")
    try:
        entries = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error

    found = {}
    included = entries.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        found.update(corners(child, (*seen, str(path))))
    for corner in entries.get("corner", []):
        name = corner.get("name")
        if not name or name in found:
            raise CrossingError(f"{path}: corner {name!r} is unnamed or defined twice")
        found[name] = corner
    return found


def pins(config, name, bench):
    """Temperature and supplies of a corner that a bench uses, as signoff's --at settings."""
    known = corners(config)
    if name not in known:
        raise CrossingError(f"{config}: no corner {name!r}")
    corner = known[name]
    values = {"temp": corner.get("temp"), "vdd": corner.get("vdd"), "vpp": corner.get("params", {}).get("vpp")}
    values = {key: value for key, value in values.items() if key not in UNPINNED.get(bench, ())}
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise CrossingError(f"{config}: corner {name!r} gives no number for {key}")
    return values


# SIGNOFF SIM LOGS

def figures_of(summary):
    """Figures of a bench line, or None when the line reports a failed run instead."""
    parts = summary.split(", ")
    matches = [FIGURE.fullmatch(part) for part in parts]
    if not all(matches):
        return None
    return {match["name"]: match["value"] for match in matches}


def read_log(text, bench, corner, pinned):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not (last := EXIT.fullmatch(lines[-1])):
        raise CrossingError(f"{bench} at {corner}: the log does not end with the exit status of signoff")
    code = int(last["code"])

    figures, fault, rows, netlists = None, "", [], None
    for line in lines[:-1]:
        if match := ROW.fullmatch(line):
            rows.append(Row(match["name"], match["status"], match["detail"]))
        elif line.startswith("Not a sign-off. ") and netlists is None:
            netlists = line.removeprefix("Not a sign-off. ").split("; runs in ")[0]
        elif line.startswith(f"{bench} {corner}") and ": " in line and figures is None and not fault:
            label, summary = line.split(": ", 1)
            _check_label(label, bench, corner, pinned)
            figures = figures_of(summary)
            if figures is None:
                fault = summary
        else:
            raise CrossingError(f"{bench} at {corner}: unparsed line: {line}")

    if figures is None and not fault:
        raise CrossingError(f"{bench} at {corner}: no line of figures")
    if netlists is None:
        raise CrossingError(f"{bench} at {corner}: no closing line from signoff")
    run = Run(bench, corner, figures or {}, rows, fault, code, netlists)
    # A missed stretch row leaves the exit status at 0, and the log does not say which rows stretch.
    if (code != 0 and run.clean) or (code == 0 and run.fault):
        raise CrossingError(f"{bench} at {corner}: signoff exited {code}, but the log reads {run.verdict}")
    return run


def _check_label(label, bench, corner, pinned):
    words = label.split()
    if words[:2] != [bench, corner]:
        raise CrossingError(f"{bench} at {corner}: the log is of {' '.join(words[:2])}")
    settings = dict(word.split("=", 1) for word in words[2:] if "=" in word)
    for key, value in pinned.items():
        try:
            held = float(settings[key])
        except (KeyError, ValueError):
            raise CrossingError(f"{bench} at {corner}: the run was not held at {key} = {value:g}") from None
        if not math.isclose(held, value, rel_tol=1e-9, abs_tol=1e-9):
            raise CrossingError(f"{bench} at {corner}: the run was at {key} = {held:g}, not {value:g}")


def load(config, path):
    """The run logged in build/crossings/BENCH.CORNER.log."""
    path = pathlib.Path(path)
    bench, dot, corner = path.name.removesuffix(".log").partition(".")
    if not dot or not corner or not path.name.endswith(".log"):
        raise CrossingError(f"{path}: not named BENCH.CORNER.log")
    try:
        text = path.read_text()
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from error
    return read_log(text, bench, corner, pins(config, corner, bench))


# TABLES

def table(config, runs):
    known = corners(config)
    order = [name for name in known if any(run.corner == name for run in runs)]
    benches = list(dict.fromkeys(run.bench for run in runs))
    found = {(run.bench, run.corner): run for run in runs}

    lines = ["| crossing | process | temp (C) | VDD (V) | VPP (V) | res, cap |", "|---|---|---|---|---|---|"]
    for name in order:
        corner = known[name]
        passives = f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"
        lines.append(f"| {name} | {corner['process']} | {corner['temp']:g} | {corner['vdd']:g} | {corner['params']['vpp']:g} | {passives} |")

    lines += ["", "| bench | " + " | ".join(order) + " |", "|---|" + "---|" * len(order)]
    for bench in benches:
        cells = [found[bench, name].verdict if (bench, name) in found else "not run" for name in order]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")

    lines += ["", "| bench | crossing | figures | rows |", "|---|---|---|---|"]
    for run in runs:
        figures = run.fault or ", ".join(f"{name} {value}" for name, value in run.figures.items())
        rows = "<br>".join(f"{row.name}: {row.status}, {row.detail}" for row in run.rows) or "none judged"
        lines.append(f"| {run.bench} | {run.corner} | {figures.replace('|', '/')} | {rows.replace('|', '/')} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Crossing runs of the block benches.")
    commands = parser.add_subparsers(dest="command", required=True)
    held = commands.add_parser("pins", help="print the --at settings that hold a run at a corner")
    held.add_argument("config")
    held.add_argument("bench")
    held.add_argument("corner")
    summed = commands.add_parser("table", help="print the table of the logged runs")
    summed.add_argument("config")
    summed.add_argument("logs", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "pins":
            values = pins(arguments.config, arguments.corner, arguments.bench)
            print(" ".join(f"--at {key}={value:g}" for key, value in values.items()))
            return 0
        runs = [load(arguments.config, path) for path in arguments.logs]
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    print(table(arguments.config, runs), end="")
    unclean = [run for run in runs if not run.clean]
    if unclean:
        print(f"crossings: {len(unclean)} of {len(runs)} runs failed or missed a row", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
