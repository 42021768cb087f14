import argparse
import dataclasses
import glob
import json
import os
import pathlib
import sys
import tomllib

from mobdram import cosim, measure, post
from mobdram.waves import WaveformError, load

# vectors of the accesses, from which the window of the energy reads is read
WINDOW = ["v(clk)", "v(eq_pin)", "v(data_valid)"]

SUPPLIES = ("vdd", "vpp")
MACRO = "mobdram"
DECK = "benches/energy.sp"
LIBRARY = "build/xschem/*.spice"
OUTPUT = "build/breakdown"
CONFIG = "signoff/mobdram.toml"
PLAN = "meters.json"
WAVES = "breakdown.txt"
NS = 1e-9

NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}  # primitives a level may hold
PASSED = (".param", ".model")                                     # dot lines a level may hold
CONTROL_KEPT = ("tran",)
CONTROL_REPLACED = ("save", "wrdata", "set wr_singlescale", "set wr_vecnames")

# The meters and the macro's sources meet at one node, so only an element left without a meter can
# set the rows apart from the sources. The energy bench is a separate run with its own time steps.
COMPLETE = 1e-3
AGREEMENT = 0.01


class BreakdownError(WaveformError):
    pass


# NETLIST TEXT

@dataclasses.dataclass
class Statement:
    where: str
    tokens: list

    @property
    def keyword(self):
        return self.tokens[0].lower()

    def text(self):
        return " ".join(self.tokens)


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    header: Statement
    body: list


def statements(text, source, first=1):
    """Logical lines of SPICE text: comments dropped and continuations joined to the line they extend."""
    found = []
    for number, raw in enumerate(text.splitlines(), first):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise BreakdownError(f"{source}:{number}: continuation with no line before it")
            found[-1].tokens += line[1:].split()
            continue
        found.append(Statement(f"{source}:{number}", line.split()))
    return found


def subcircuits(items):
    """The subcircuits of one file, by name, and the statements outside them, in order."""
    definitions, outside, current = {}, [], None
    for item in items:
        if item.keyword == ".subckt":
            if current is not None:
                raise BreakdownError(f"{item.where}: .subckt inside .subckt {current.name}")
            if len(item.tokens) < 2:
                raise BreakdownError(f"{item.where}: .subckt with no name")
            ports = []
            for token in item.tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token.lower())
            current = Subckt(item.tokens[1].lower(), ports, item, [])
        elif item.keyword == ".ends":
            if current is None:
                raise BreakdownError(f"{item.where}: .ends with no .subckt")
            if len(item.tokens) > 1 and item.tokens[1].lower() != current.name:
                raise BreakdownError(f"{item.where}: .ends {item.tokens[1]} closes .subckt {current.name}")
            if current.name in definitions:
                raise BreakdownError(f"{item.where}: {current.name} is defined twice")
            definitions[current.name] = current
            current = None
        elif current is not None:
            current.body.append(item)
        else:
            outside.append(item)
    if current is not None:
        raise BreakdownError(f"{current.header.where}: .subckt {current.name} has no .ends")
    return definitions, outside


def cell_of(item):
    """Subcircuit name of an instance line and the index just past its last node."""
    end = len(item.tokens)
    while end > 1 and ("=" in item.tokens[end - 1] or item.tokens[end - 1].lower() == "params:"):
        end -= 1
    if end < 3:
        raise BreakdownError(f"{item.where}: instance {item.tokens[0]} has no nodes")
    return item.tokens[end - 1].lower(), end - 1


@dataclasses.dataclass
class Element:
    item: Statement
    nodes: list          # token indices of the nodes
    cell: str = None     # subcircuit of an instance, None for a primitive

    @property
    def name(self):
        return self.item.keyword


def element(item, ports_of):
    """One statement of a level, with its nodes found; None for a passed dot line."""
    keyword = item.keyword
    if keyword.startswith("."):
        if keyword in PASSED:
            return None
        raise BreakdownError(f"{item.where}: {item.tokens[0]} inside a subcircuit is not understood")
    if keyword.startswith("x"):
        cell, end = cell_of(item)
        if cell not in ports_of:
            raise BreakdownError(f"{item.where}: {item.tokens[0]} instantiates {cell}, "
                                 "which is neither a level of the deck nor a cell of the library")
        if end - 1 != len(ports_of[cell]):
            raise BreakdownError(f"{item.where}: {item.tokens[0]} has {end - 1} pins and {cell} "
                                 f"has {len(ports_of[cell])} ports")
        return Element(item, list(range(1, end)), cell)
    count = NODES.get(keyword[0])
    if count is None:
        raise BreakdownError(f"{item.where}: cannot tell the nodes of {item.tokens[0]}")
    if len(item.tokens) < count + 2:
        raise BreakdownError(f"{item.where}: {item.tokens[0]} has too few fields")
    return Element(item, list(range(1, count + 1)))


# METERS

@dataclasses.dataclass
class Tap:
    element: Element
    index: int           # token index of the rerouted node
    label: str
    supply: str

    @property
    def meter(self):
        return f"vmeter_{self.element.name}_{self.label}"

    @property
    def node(self):
        return f"meter_{self.element.name}_{self.label}"


class Hierarchy:
    """The macro and the levels below it that the deck defines, with a meter on every supply pin.

    A subcircuit that the deck's own files define is a level and is opened; one from the cell
    library is a block. A pin is a supply pin when its net carries one of the macro's supply ports.
    """

    def __init__(self, levels, library, macro, instance):
        overlap = sorted(set(levels) & set(library))
        if overlap:
            raise BreakdownError(f"{', '.join(overlap)} defined both in the deck and in the cell library")
        if macro not in levels:
            raise BreakdownError(f"the deck defines no subcircuit {macro}")
        self.levels = levels
        self.ports_of = {**{name: level.ports for name, level in levels.items()}, **library}
        self.macro = macro
        self.supplies = [port for port in levels[macro].ports if port in SUPPLIES]
        if not self.supplies:
            raise BreakdownError(f"{macro} has no port named {' or '.join(SUPPLIES)}")
        self.elements = {}
        self.feeds = {}
        self.paths = {}
        self._walk(macro, {port: port for port in self.supplies}, instance, ())
        self.taps = {name: self._taps(name) for name in self.paths}

    def _parsed(self, name):
        if name not in self.elements:
            parsed = [element(item, self.ports_of) for item in self.levels[name].body]
            self.elements[name] = [item for item in parsed if item is not None]
        return self.elements[name]

    def _walk(self, name, feed, path, within):
        if self.feeds.setdefault(name, feed) != feed:
            raise BreakdownError(f"two instances of {name} feed its ports from different supplies")
        self.paths.setdefault(name, []).append((path, within))
        for each in self._parsed(name):
            if each.cell in self.levels:
                if each.cell == self.macro or each.cell in within:
                    raise BreakdownError(f"{each.item.where}: {each.cell} instantiates itself")
                ports = self.levels[each.cell].ports
                child = {ports[pin]: feed[each.item.tokens[index].lower()]
                         for pin, index in enumerate(each.nodes) if each.item.tokens[index].lower() in feed}
                self._walk(each.cell, child, f"{path}.{each.name}", within + (each.cell,))

    def _taps(self, name):
        feed = self.feeds[name]
        taps = []
        for each in self.elements[name]:
            if each.cell in self.levels:
                continue
            ports = self.ports_of[each.cell] if each.cell else None
            for pin, index in enumerate(each.nodes):
                net = each.item.tokens[index].lower()
                if net in feed:
                    taps.append(Tap(each, index, ports[pin] if ports else str(pin + 1), feed[net]))

        # new names must not meet any the level already uses
        taken = set(self.levels[name].ports) | {each.name for each in self.elements[name]}
        taken |= {each.item.tokens[index].lower() for each in self.elements[name] for index in each.nodes}
        for tap in taps:
            for new in (tap.meter, tap.node):
                if new in taken:
                    raise BreakdownError(f"{tap.element.item.where}: the meter name {new} is taken in {name}")
                taken.add(new)
        return taps

    def row(self, level, each):
        return each.cell if each.cell else f"{level} devices"

    def text(self, name):
        """The level's definition with its supply pins rerouted through their meters."""
        level = self.levels[name]
        taps = {}
        for tap in self.taps[name]:
            taps.setdefault(id(tap.element.item), []).append(tap)
        lines = [level.header.text()]
        for item in level.body:
            tokens, meters = list(item.tokens), []
            for tap in taps.get(id(item), []):
                tokens[tap.index] = tap.node
                meters.append(f"{tap.meter} {item.tokens[tap.index]} {tap.node} 0")
            lines += [" ".join(tokens), *meters]
        lines.append(f".ends {level.header.tokens[1]}")
        return lines

    def plan(self):
        """Meter vectors with their rows and supplies, instance counts of each row, and of each level."""
        meters, counts, levels = [], {}, {}
        for name, paths in self.paths.items():
            if name != self.macro:
                levels[name] = len(paths)
            for each in self.elements[name]:
                if each.cell in self.levels:
                    continue
                touching = any(tap.element is each for tap in self.taps[name])
                if each.cell or touching:
                    counts[self.row(name, each)] = counts.get(self.row(name, each), 0) + len(paths)
            for path, within in paths:
                for tap in self.taps[name]:
                    meters.append({"vector": f"i(v.{path}.{tap.meter})", "row": self.row(name, tap.element),
                                   "supply": tap.supply, "within": list(within)})
        return meters, counts, levels


# DECK

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise BreakdownError(f"{path}: {error.strerror}") from error


def include_path(item):
    if len(item.tokens) != 2:
        raise BreakdownError(f"{item.where}: {item.tokens[0]} needs exactly one path")
    return item.tokens[1].strip("'\"")


def read_library(patterns):
    ports = {}
    paths = sorted({path for pattern in patterns for path in glob.glob(pattern)})
    if not paths:
        raise BreakdownError(f"no cell library in {' '.join(patterns)}")
    for path in paths:
        definitions, _ = subcircuits(statements(read_text(path), path))
        for name, definition in definitions.items():
            if name in ports:
                raise BreakdownError(f"{path}: {name} is defined in two files of the library")
            ports[name] = definition.ports
    return ports


def dc_source(item):
    values = [token.lower() for token in item.tokens[3:]]
    if values[:1] == ["dc"]:
        values = values[1:]
    return len(values) == 1 and "(" not in values[0]


def metered_file(items, hierarchy):
    """A level file again, statement by statement, with every level under the macro metered."""
    lines, skipping = [], False
    for item in items:
        if item.keyword == ".subckt" and item.tokens[1].lower() in hierarchy.paths:
            lines += hierarchy.text(item.tokens[1].lower())
            skipping = True
        elif skipping:
            skipping = item.keyword != ".ends"
        else:
            lines.append(item.text())
    return lines


def included(path, seen=()):
    """{path: statements} of an included file and of every file that it includes in turn."""
    if path in seen:
        raise BreakdownError(f"{path} includes itself")
    own, found = [], {}
    for item in statements(read_text(path), path):
        if item.keyword in (".include", ".inc"):
            found.update(included(include_path(item), (*seen, path)))
        elif item.keyword == ".lib":
            raise BreakdownError(f"{item.where}: a .lib inside an included file is not followed")
        else:
            own.append(item)
    return {path: own, **found}


def read_deck(deck):
    """The deck's parts in order (include, line or control), the statements of each included file,
    and every statement outside a subcircuit, from the deck and its includes alike. A file that an
    included file includes is read too, and stays where its parent includes it."""
    lines = read_text(deck).splitlines()
    if not lines:
        raise BreakdownError(f"{deck}: empty")
    parts, control, files, outside = [], None, {}, []
    for item in statements("\n".join(lines[1:]), deck, first=2):
        if control is not None and item.keyword != ".endc":
            control.append(item)
        elif item.keyword in (".include", ".inc"):
            path = include_path(item)
            for each, contents in included(path).items():
                files[each] = subcircuits(contents)
                outside += files[each][1]
            parts.append(("include", path))
        elif item.keyword == ".control":
            control = []
        elif item.keyword == ".endc":
            parts.append(("control", control))
            control = None
        elif item.keyword == ".end":
            break
        else:
            outside.append(item)
            parts.append(("line", item))
    if control is not None:
        raise BreakdownError(f"{deck}: .control with no .endc")
    return parts, files, outside


def macro_instance(outside, levels, macro):
    """The one instance of the macro at the top, and the net on each of its ports."""
    instances = [item for item in outside if item.keyword.startswith("x") and cell_of(item)[0] == macro]
    if len(instances) != 1:
        raise BreakdownError(f"{len(instances)} instances of {macro} at the top of the deck, expected one")
    if macro not in levels:
        raise BreakdownError(f"the deck defines no subcircuit {macro}")
    instance = instances[0]
    ports = levels[macro].ports
    nets = [token.lower() for token in instance.tokens[1:cell_of(instance)[1]]]
    if len(nets) != len(ports):
        raise BreakdownError(f"{instance.where}: {len(nets)} pins on {macro}, which has {len(ports)} ports")
    return instance.keyword, dict(zip(ports, nets))


def sources(outside, hierarchy, nets):
    """The source of each macro supply, and the bench's own DC sources."""
    grounded = [item for item in outside if item.keyword.startswith("v") and len(item.tokens) >= 4
                and item.tokens[2].lower() in ("0", "gnd")]
    supplies = []
    for supply in hierarchy.supplies:
        feeding = [item for item in grounded if item.tokens[1].lower() == nets[supply]]
        if len(feeding) != 1:
            raise BreakdownError(f"{len(feeding)} sources from ground to {nets[supply]}, "
                                 f"the {supply} of {hierarchy.macro}")
        supplies.append({"supply": supply, "net": nets[supply], "source": feeding[0].keyword})
    taken = {entry["net"] for entry in supplies}
    bench = [{"source": item.keyword, "net": item.tokens[1].lower()} for item in grounded
             if dc_source(item) and item.tokens[1].lower() not in taken]
    return supplies, bench


def tran_line(parts, deck):
    blocks = [part for kind, part in parts if kind == "control"]
    if len(blocks) != 1:
        raise BreakdownError(f"{deck}: {len(blocks)} control blocks, expected one")
    kept = []
    for item in blocks[0]:
        line = " ".join(token.lower() for token in item.tokens)
        if item.keyword in CONTROL_KEPT:
            kept.append(item.text())
        elif not any(line == name or line.startswith(name + " ") for name in CONTROL_REPLACED):
            raise BreakdownError(f"{item.where}: control line '{item.text()}' is not understood")
    if len(kept) != 1:
        raise BreakdownError(f"{deck}: {len(kept)} tran lines in the control block, expected one")
    return kept[0]


def drawn_cells(config):
    """Names of the cells that the configuration simulates from their layout: blocks, never opened."""
    try:
        with open(config, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BreakdownError(f"{config}: {error}") from error
    cells = settings.get("cell", [])
    if not isinstance(cells, list):
        raise BreakdownError(f"{config}: cell is not a list of tables")
    return sorted(cell["name"] for cell in cells if cell.get("layout"))


def build(deck=DECK, library=(LIBRARY,), output=OUTPUT, macro=MACRO, drawn=(), window=WINDOW):
    """Write the metered copy of the deck's levels, its deck and its meter plan into output.

    A drawn cell that the deck also defines is a block: the simulation takes its extracted netlist in
    place of the deck's schematic, so meters inside it would never be seen.
    """
    output = pathlib.Path(output)
    parts, files, outside = read_deck(deck)

    # LEVELS
    levels, home = {}, {}
    for path, (definitions, _) in files.items():
        for name, definition in definitions.items():
            if name in levels:
                raise BreakdownError(f"{definition.header.where}: {name} is also defined in {home[name]}")
            levels[name] = definition
            home[name] = path

    cells = read_library(library)
    for name in drawn:
        if name in levels:
            cells[name] = levels.pop(name).ports
            del home[name]
    instance, nets = macro_instance(outside, levels, macro)
    hierarchy = Hierarchy(levels, cells, macro, instance)
    supplies, bench = sources(outside, hierarchy, nets)
    tran = tran_line(parts, deck)

    # METERED LEVEL FILES
    (output / "netlist").mkdir(parents=True, exist_ok=True)
    copies = {}
    named = {part for kind, part in parts if kind == "include"}
    for path in sorted({home[name] for name in hierarchy.paths}):
        # the copy replaces the deck's own include line, which a nested file does not have
        if path not in named:
            raise BreakdownError(f"{path} holds a level of the macro but the deck does not include it itself")
        target = output / "netlist" / pathlib.Path(path).name
        if target in copies.values():
            raise BreakdownError(f"{path}: a second level file named {target.name}")
        copies[path] = target
        text = [f"* {path} with a meter on every supply pin, typed out by mobdram/breakdown.py"]
        text += metered_file(statements(read_text(path), path), hierarchy)
        target.write_text("\n".join(text) + "\n")

    # DECK AND PLAN
    meters, counts, opened = hierarchy.plan()
    vectors = [f"v({entry['net']})" for entry in supplies + bench]
    vectors += [f"i({entry['source']})" for entry in supplies + bench]
    vectors += [meter["vector"] for meter in meters]
    # the window of the energy reads comes from the accesses on the waveform
    vectors += [name for name in window if name not in vectors]
    deck_lines = [f"{macro} energy breakdown: the stimulus of {deck} with a meter on every supply pin of every block"]
    for kind, part in parts:
        if kind == "include":
            deck_lines.append(f".include {copies.get(part, part)}")
        elif kind == "line":
            deck_lines.append(part.text())
        else:
            deck_lines += [".control", "set num_threads=1", f"save {' '.join(vectors)}", tran,
                           "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {' '.join(vectors)}", ".endc"]
    deck_lines.append(".end")
    (output / "breakdown.sp").write_text("\n".join(deck_lines) + "\n")

    plan = {"macro": macro, "supplies": supplies, "bench": bench, "meters": meters, "counts": counts, "levels": opened}
    (output / PLAN).write_text(json.dumps(plan, indent=1) + "\n")
    return plan


# ENERGY

@dataclasses.dataclass
class Breakdown:
    supplies: list
    rows: dict           # row: {supply: pJ per read}, metered supplies only
    counts: dict
    levels: dict         # level: (instances, {supply: pJ per read})
    macro: dict          # supply: pJ per read from the macro's own sources
    bench: dict          # source: pJ per read
    reads: int
    window: tuple

    @property
    def blocks(self):
        return {supply: sum(row.get(supply, 0.0) for row in self.rows.values()) for supply in self.supplies}


def read_plan(path):
    try:
        plan = json.loads(read_text(path))
    except ValueError as error:
        raise BreakdownError(f"{path}: {error}") from error
    keys = ("macro", "supplies", "bench", "meters", "counts", "levels")
    if not isinstance(plan, dict) or any(key not in plan for key in keys):
        raise BreakdownError(f"{path}: not a meter plan")
    if not plan["meters"]:
        raise BreakdownError(f"{path}: no meter in the plan")
    return plan


def energies(waves, plan, window):
    """Energy per read of every row, every level and every source over the window (start and stop in
    s, and the reads counted in it)."""
    start, stop, reads = window
    if not reads:
        raise BreakdownError("no energy read in the window")
    time = waves["time"]

    def picojoules(net, current):
        for name in (f"v({net})", current):
            if name not in waves:
                raise BreakdownError(f"no vector {name} in the run")
        return measure.integral(time, waves[f"v({net})"] * waves[current], start, stop) / reads * 1e12

    supplies = [entry["supply"] for entry in plan["supplies"]]
    net_of = {entry["supply"]: entry["net"] for entry in plan["supplies"]}
    rows = {row: {} for row in plan["counts"]}
    levels = {level: (count, {}) for level, count in plan["levels"].items()}
    for meter in plan["meters"]:
        if meter["supply"] not in net_of or meter["row"] not in rows:
            raise BreakdownError(f"meter {meter['vector']} names a supply or row the plan lacks")
        energy = picojoules(net_of[meter["supply"]], meter["vector"])
        for target in [rows[meter["row"]]] + [levels[level][1] for level in meter["within"]]:
            target[meter["supply"]] = target.get(meter["supply"], 0.0) + energy

    # sources deliver power, so their own current is negative
    macro = {entry["supply"]: -picojoules(entry["net"], f"i({entry['source']})") for entry in plan["supplies"]}
    bench = {entry["source"]: -picojoules(entry["net"], f"i({entry['source']})") for entry in plan["bench"]}
    return Breakdown(supplies, rows, plan["counts"], levels, macro, bench, reads, (start, stop))


def check_complete(result):
    total = sum(result.macro.values())
    if not total > 0:
        raise BreakdownError(f"the macro's sources delivered {total:.4g} pJ per read")
    for supply in result.supplies:
        missed = result.macro[supply] - result.blocks[supply]
        if abs(missed) > COMPLETE * total:
            raise BreakdownError(f"the rows miss {missed:.4g} pJ per read of the {supply} source's "
                                 f"{result.macro[supply]:.4g} pJ")


def table(result, corner):
    def number(value):
        text = f"{value:.3f}"
        return "0.000" if float(text) == 0 else text

    def cells(energies):
        values = [number(energies[supply]) if supply in energies else "-" for supply in result.supplies]
        return values + [number(sum(energies.values())) if energies else "-"]

    start, stop = result.window
    heading = ["block", "instances", *(f"{supply.upper()} pJ" for supply in result.supplies), "total pJ"]
    body = [[row, str(result.counts[row]), *cells(energies)] for row, energies in result.rows.items()]
    body.append(["sum of blocks", "", *cells(result.blocks)])
    body.append(["macro sources", "", *cells(result.macro)])
    for level, (count, energies) in result.levels.items():
        body.append([f"within {level}", str(count), *cells(energies)])
    for source, energy in result.bench.items():
        body.append([f"bench source {source}", "", *["" for _ in result.supplies], number(energy)])

    widths = [max(len(line[column]) for line in [heading] + body) for column in range(len(heading))]

    def format_line(line):
        return "  ".join([line[0].ljust(widths[0])] + [text.rjust(width) for text, width in zip(line[1:], widths[1:])])

    lines = [f"Energy per read at {corner}: {result.reads} reads from {start / NS:g} to {stop / NS:g} ns",
             "", format_line(heading), format_line(["-" * width for width in widths])]
    lines += [format_line(line) for line in body]
    lines += ["", "A dash marks a block with no pin on that supply. The charge it moves is drawn through the block "
              "that drives it.", "The bench sources feed the drivers and receivers on the pins and are not part "
              "of the macro's figure."]
    return "\n".join(lines)


def compare(result, reference):
    ours = sum(result.macro.values())
    error = ours / reference - 1
    line = f"energy bench read_pj {reference:.4f} pJ, macro sources here {ours:.4f} pJ ({error * 100:+.2f}%)"
    if abs(error) > AGREEMENT:
        raise BreakdownError(f"{line}, more than {AGREEMENT * 100:g}% apart")
    return line


# COMMANDS

def main(argv=None):
    parser = argparse.ArgumentParser(description="Energy of one read of the macro, block by block.")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the metered netlists, the deck and the meter plan")
    deck.add_argument("--deck", default=DECK)
    deck.add_argument("--library", nargs="+", default=[LIBRARY])
    deck.add_argument("--output", default=OUTPUT)
    deck.add_argument("--macro", default=MACRO)
    deck.add_argument("--config", default=CONFIG, help="sign-off configuration whose drawn cells are blocks")
    for name in ("table", "report"):
        each = commands.add_parser(name)
        each.add_argument("--plan", type=pathlib.Path, default=pathlib.Path(OUTPUT) / PLAN)
        each.add_argument("--folder", type=pathlib.Path, default=os.environ.get("SIGNOFF_DIR"))
        each.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
        each.add_argument("--record", type=pathlib.Path, default=post.COSIM / "energy.json")
        if name == "report":
            each.add_argument("--energy", type=pathlib.Path, required=True, help="run folder of the energy bench")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "deck":
            drawn = drawn_cells(arguments.config)
            plan = build(arguments.deck, arguments.library, arguments.output, arguments.macro, drawn)
            print(f"{len(plan['meters'])} meters in {len(plan['counts'])} rows, written to {arguments.output}")
            return 0
        for name in ("folder", "corner"):
            if getattr(arguments, name) is None:
                parser.error(f"no {name}: give --{name} or set SIGNOFF_{name.upper()}")
        plan = read_plan(arguments.plan)
        record = json.loads(read_text(arguments.record))
        waves = load(arguments.folder / WAVES)
        result = energies(waves, plan, cosim.energy_window(waves, record))
        check_complete(result)
        print(table(result, arguments.corner))
        if arguments.command == "report":
            reference = cosim.energy(load(arguments.energy / "energy.txt"), record)["read_pj"]
            print()
            print(compare(result, reference))
        else:
            print(f"macro_pj = {sum(result.macro.values()):.6g}")
            print(f"blocks_pj = {sum(result.blocks.values()):.6g}")
            print(f"bench_pj = {sum(result.bench.values()):.6g}")
    except (WaveformError, KeyError, TypeError, ValueError) as error:
        print(f"breakdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
