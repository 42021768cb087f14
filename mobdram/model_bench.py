import argparse
import json
import os
import pathlib
import re
import sys
import types

import numpy as np

from mobdram import model, stimulus, timing, trim
from mobdram.waves import WaveformError, crossing, load, value_at

NS = 1e-9
DRIVERS = "benches/drivers.spice"
FIXTURE = "benches/model.sp"
ACCESS_MODEL = "nfet_g5v0d10v5"

OFFSET_SAMPLES = 5                     # latch trim searches, seeds 1 to 5
DRAWS = 256                            # access devices drawn for the leakage spread, one a cell
DRAW_SEED = 7
HOLD_NS = 1e6
# At ss and 0 C the pair was still 26 mV apart 20 ns after a read, and the generator's level after a
# wake differs from its level at the start of a run by tens of mV. Every read of the model's slice
# runs therefore follows a power-down of its own, so all start as a read after a hold does.
WAKE_HOLD_NS = 2e4
REST_NS = 20.0
INJECT_A = 1e-6                        # a known charge onto one line, 5 fC
SWING_A = 4e-6                         # 20 fC, about the line's move in a read
INJECT_NS = 5.0
VECTORS = ["v(vdd)", "v(san_en)", "v(bl)", "v(blb)", "v(wl0)", "v(wl1)"]

# Each deck of a device alone needs currents far below ngspice's default abstol of 1 pA.
DEVICE_OPTIONS = ".option gmin=1e-15 abstol=1e-20 reltol=1e-6"
FIT_LEVELS_V = (0.0, 0.025, 0.05, 0.075, 0.1)
TABLE_POINTS = 25                      # cell and line levels of the on-current table, 0 to VDD
GATE_POINTS = 23                       # gate levels of the on-current table, 0 to 1.1 VPP
WORDLINE_POINTS = 81                   # samples of the recorded wordline pulse


class BenchError(WaveformError):
    pass


# DECK PIECES

def header_variant(text, temp_c=None, seed=None):
    """The corner's header at another temperature, or with mismatch drawn from a fixed seed."""
    lines = text.splitlines()

    def replace(pattern, new, what):
        found = [index for index, line in enumerate(lines) if re.match(pattern, line.strip(), re.IGNORECASE)]
        if len(found) != 1:
            raise BenchError(f"the header has {len(found)} {what} lines, expected one")
        lines[found[0]] = new

    if temp_c is not None:
        replace(r"\.temp\s", f".temp {temp_c:g}", ".temp")
    if seed is not None:
        replace(r"\.param\s+mc_mm_switch\s*=", ".param MC_MM_SWITCH=1", "MC_MM_SWITCH")
        replace(r"\.option\s+seed\s*=", f".option seed={seed}", "seed")
    return "\n".join(lines) + "\n"


def slice_body(text):
    """Ports and instance lines of the column_slice subcircuit, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"(?ims)^\s*\.subckt\s+column_slice\s(.*?)$(.*?)^\s*\.ends\b", joined)
    if not match:
        raise BenchError("the netlist has no column_slice subcircuit")
    lines = [line.split() for line in match[2].splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return {port.lower() for port in match[1].split()}, lines


def access_devices(text):
    """{row: (storage node, model, size words)} of each cell's access device as drawn in the slice."""
    devices = {}
    ports, body = slice_body(text)
    for words in body:
        if len(words) < 6 or not words[0].lower().startswith(("x", "m")) or not words[5].lower().endswith(ACCESS_MODEL):
            continue
        drain, gate, source, _ = [word.lower() for word in words[1:5]]
        match = re.fullmatch(r"wl(\d+)", gate)
        if not match:
            continue
        row = int(match[1])
        line = "bl" if row % 2 == 0 else "blb"
        if line not in (drain, source):
            continue
        storage = source if drain == line else drain
        if storage in ports:
            continue
        if row in devices:
            raise BenchError(f"two access devices on wordline {row} of the slice")
        devices[row] = (storage, words[5], words[6:])
    if missing := [row for row in range(stimulus.ROWS) if row not in devices]:
        raise BenchError(f"no {ACCESS_MODEL} from a wordline to its line for rows {missing} in the slice; "
                         "the model reads the storage nodes of the extracted slice")
    if len({(model_name, tuple(size)) for _, model_name, size in devices.values()}) != 1:
        raise BenchError("the access devices of the slice differ in model or size")
    return devices


def wrdata(name, vectors):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {name} {' '.join(vectors)}", "destroy all"]


def run_deck(deck, commands, log):
    with trim.Ngspice(deck, log) as session:
        trim.start(session)
        text = session.run(commands)
    if bad := trim.failures(text):
        raise BenchError(f"ngspice, {deck.name}: {bad[0]}")
    return text


# ACCESS DEVICE

def device_deck(title, header, device, copies=1, options=DEVICE_OPTIONS):
    _, model_name, size = device
    lines = [title, f'.include "{header}"', options,
             "vline line 0 {vdd/2}", "vgate gate 0 0", "vcell cell 0 0"]
    if copies == 1:
        lines.append(f"xaccess line gate cell 0 {model_name} {' '.join(size)}")
    else:
        # separate instances, since copies made with m share one mismatch draw
        for index in range(copies):
            lines.append(f"vmeter{index} cell cell{index} 0")
            lines.append(f"xaccess{index} line gate cell{index} 0 {model_name} {' '.join(size)}")
    return "\n".join([*lines, ".end"]) + "\n"


def leakage_commands(vdd, vectors, stem):
    # The sweep of the stored 0 runs in small steps near 0 V, where the fit is made.
    step = FIT_LEVELS_V[1] - FIT_LEVELS_V[0]
    commands = [f"dc vcell {FIT_LEVELS_V[0]:g} {FIT_LEVELS_V[-1]:g} {step:g}", *wrdata(f"{stem}_zero.txt", vectors)]
    commands += [f"alter vcell dc={vdd:g}", f"dc vcell {vdd:g} {vdd:g} 1", *wrdata(f"{stem}_one.txt", vectors)]
    return commands


def gate_levels(vpp):
    # the pulse rides above VPP by the coupling of its own fall, so the table reaches past it
    return np.linspace(0, 1.1 * vpp, GATE_POINTS)


def on_commands(vdd, vpp, stem):
    step = vdd / (TABLE_POINTS - 1)
    stop = vdd * (1 + 1e-9)
    commands = ["alter vcell dc=0"]
    for index, gate in enumerate(gate_levels(vpp)):
        commands += [f"alter vgate dc={gate:.9g}", f"dc vcell 0 {stop:.9g} {step:.9g} vline 0 {stop:.9g} {step:.9g}",
                     *wrdata(f"{stem}_on{index}.txt", ["i(vcell)", "v(line)", "v(gate)"])]
    return commands


def load_table(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
        data = np.array([[float(field) for field in row] for row in rows])
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise BenchError(f"{path}: unreadable value ({error})") from error
    if not rows or data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path}: no table of {len(header)} named columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return data


def nominal_device(arguments, header, device, temp_c, table):
    """Leakage of the access device at one temperature, and its on-current table if asked for."""
    stem = f"device_{temp_c:g}c"
    path = arguments.folder / f"{stem}_header.spice"
    path.write_text(header_variant(header, temp_c=temp_c))
    deck = arguments.folder / f"{stem}.sp"
    deck.write_text(device_deck(f"mobdram model: access device at {temp_c:g} C", path, device))
    run_deck(deck, leakage_commands(arguments.vdd, ["i(vcell)", "v(cell)"], stem), arguments.folder / f"{stem}.log")

    zero = load_table(arguments.folder / f"{stem}_zero.txt")
    one = load_table(arguments.folder / f"{stem}_one.txt")
    check_levels(zero[:, 0], FIT_LEVELS_V, f"{stem}_zero.txt")
    i0, slope = model.fit_subthreshold(zero[:, 0], zero[:, 1])
    junction = -float(one[-1, 1])
    if junction <= 0:
        raise BenchError(f"a stored 1 gains charge at {temp_c:g} C ({-junction:g} A), so no junction leakage was measured")
    leakage = {"i0_pa": i0 * 1e12, "slope_mv": slope * 1e3, "junction_fa": junction * 1e15}
    if not table:
        return leakage, None

    # The on-current table runs at ngspice's own tolerances, since a point with the cell and the line
    # at one level found no operating point at the leakage decks' abstol (L 0.5 um, sf, 70 C).
    deck = arguments.folder / f"{stem}_on.sp"
    deck.write_text(device_deck(f"mobdram model: access device on at {temp_c:g} C", path, device, options=""))
    run_deck(deck, on_commands(arguments.vdd, arguments.vpp, stem), arguments.folder / f"{stem}_on.log")
    return leakage, on_table(arguments.folder, stem, arguments.vdd, arguments.vpp)


def check_levels(levels, expected, name):
    if len(levels) != len(expected) or np.max(np.abs(np.asarray(levels) - expected)) > 1e-6:
        raise BenchError(f"{name}: swept levels {list(np.round(levels, 4))}, expected {list(expected)}")


def on_table(folder, stem, vdd, vpp):
    """Current from the cell side to the line side over gate, line and cell levels."""
    grid = np.linspace(0, vdd, TABLE_POINTS)
    gates = gate_levels(vpp)
    currents = []
    for index, gate in enumerate(gates):
        name = f"{stem}_on{index}.txt"
        data = load_table(folder / name)
        if data.shape != (TABLE_POINTS ** 2, 4):
            raise BenchError(f"{name}: {data.shape[0]} points in {data.shape[1]} columns, "
                             f"expected {TABLE_POINTS ** 2} in four")
        cells = data[:, 0].reshape(TABLE_POINTS, TABLE_POINTS)
        lines = data[:, 2].reshape(TABLE_POINTS, TABLE_POINTS)
        if (np.max(np.abs(cells - grid[None, :])) > 1e-6 or np.max(np.abs(lines - grid[:, None])) > 1e-6
                or np.max(np.abs(data[:, 3] - gate)) > 1e-6):
            raise BenchError(f"{name}: the sweep is not the expected grid of gate, cell and line levels")
        # current that leaves the cell side for the line side
        currents.append((-data[:, 1].reshape(TABLE_POINTS, TABLE_POINTS) * 1e6).tolist())
    return {"gate_v": gates.tolist(), "line_v": grid.tolist(), "cell_v": grid.tolist(), "current_ua": currents}


def drawn_devices(arguments, header, device, temp_c):
    """Leakage of each of the drawn access devices at one temperature, from one fixed seed."""
    stem = f"draws_{temp_c:g}c"
    path = arguments.folder / f"{stem}_header.spice"
    path.write_text(header_variant(header, temp_c=temp_c, seed=DRAW_SEED))
    deck = arguments.folder / f"{stem}.sp"
    deck.write_text(device_deck(f"mobdram model: {DRAWS} drawn access devices at {temp_c:g} C", path, device, DRAWS))
    meters = [f"i(vmeter{index})" for index in range(DRAWS)]
    run_deck(deck, leakage_commands(arguments.vdd, meters, stem), arguments.folder / f"{stem}.log")

    zero = load_table(arguments.folder / f"{stem}_zero.txt")
    one = load_table(arguments.folder / f"{stem}_one.txt")
    if zero.shape[1] != DRAWS + 1 or one.shape[1] != DRAWS + 1:
        raise BenchError(f"{stem}: {zero.shape[1] - 1} devices written, expected {DRAWS}")
    check_levels(zero[:, 0], FIT_LEVELS_V, f"{stem}_zero.txt")
    # a meter reads the current from the shared cell node into its own device
    i0, slope = model.fit_subthreshold(zero[:, 0], -zero[:, 1:])
    junction = one[-1, 1:]
    if np.any(junction <= 0):
        raise BenchError(f"a drawn stored 1 gains charge at {temp_c:g} C, so no junction leakage was measured")
    spread = np.std(np.log(i0))
    if spread == 0:
        raise BenchError(f"the {DRAWS} drawn devices leak alike at {temp_c:g} C, so no mismatch was drawn")
    return {"i0_pa": (i0 * 1e12).tolist(), "slope_mv": (slope * 1e3).tolist(), "junction_fa": (junction * 1e15).tolist()}


# SLICE RUNS

class ModelSequence(stimulus.SliceSequence):
    """Row reads, each after a power-down of its own, and windows in which a known charge lands on one line."""

    def __init__(self):
        super().__init__(stimulus.ROW_PINS, row_high="vpp")
        self.windows = []

    def read(self, row, hold_ns):
        """A read after a power-down and its wake, as every read after a hold starts."""
        self.power_down(hold_ns)
        self.row_access(row)
        self.wait(REST_NS)

    def charge_window(self, row):
        """The pair isolated, a small charge onto the row's line, then the same again with its wordline open."""
        start = self.now
        pin = self.row_pins[row]
        self._set("eq", 0, start)
        self._set(pin, 1, start + 12.0)
        self._set(pin, 0, start + 32.0)
        self._set("eq", 1, start + 34.0)
        # levels are read where nothing moves: before and after each pulse
        self.windows.append({"row": row, "kind": "cell", "pulses": [(start + 3.0, INJECT_A), (start + 22.0, INJECT_A)],
                             "probes_ns": [(start + 2.5, start + 10.0), (start + 21.5, start + 29.0)]})
        self.now = start + 34.0 + REST_NS

    def swing_window(self, row, value):
        """The pair isolated and a charge onto the row's line as large as a read's move, up for a 1."""
        start = self.now
        self._set("eq", 0, start)
        self._set("eq", 1, start + 12.0)
        amps = SWING_A if value else -SWING_A
        self.windows.append({"row": row, "kind": "swing", "value": value, "pulses": [(start + 3.0, amps)],
                             "probes_ns": [(start + 2.5, start + 10.0)]})
        self.now = start + 12.0 + REST_NS

    def injection(self, side):
        points = ["0 0"]
        for window in self.windows:
            if ("bl" if window["row"] % 2 == 0 else "blb") != side:
                continue
            for at, amps in window["pulses"]:
                points += [f"{at:.12g}n 0", f"{at + stimulus.EDGE_NS:.12g}n {amps:g}",
                           f"{at + INJECT_NS:.12g}n {amps:g}", f"{at + INJECT_NS + stimulus.EDGE_NS:.12g}n 0"]
        return f"iinject_{side} 0 {side} pwl({' '.join(points)})"

    def record(self):
        record = super().record()
        record["windows"] = self.windows
        return record


def parameter_sequence(wake_hold_ns=WAKE_HOLD_NS):
    sequence = ModelSequence()
    for row in (0, 1):
        sequence.read(row, wake_hold_ns)
    for row in (2, 3):
        sequence.charge_window(row)
        for value in (1, 0):
            sequence.swing_window(row, value)
    return sequence


def compare_sequence(hold_ns=HOLD_NS, wake_hold_ns=WAKE_HOLD_NS):
    sequence = ModelSequence()
    for row in range(4):
        sequence.read(row, wake_hold_ns)
    sequence.read(4, hold_ns)
    for row in range(5, 8):
        sequence.read(row, wake_hold_ns)
    return sequence


def slice_deck(title, header, netlist, root, levels, sequence, nodes, injections=()):
    lines = [title, *(f'.include "{path}"' for path in (header, netlist, root / DRIVERS, root / FIXTURE))]
    lines += [f".ic v(xs.{nodes[row]})={level}" for row, level in sorted(levels.items())]
    lines += [*injections, ".option klu", f".save {' '.join(VECTORS)}", sequence.spice(), ".end"]
    return "\n".join(lines) + "\n"


def data_levels(rows_at_middle=()):
    return {row: "{vdd/2}" if row in rows_at_middle else ("{vdd}" if stimulus.stored(row) else "0")
            for row in range(stimulus.ROWS)}


def run_slice(arguments, root, header, nodes, name, sequence, levels, injections=(), hold=False):
    deck = arguments.folder / f"{name}.sp"
    deck.write_text(slice_deck(f"mobdram model: {name}", header, arguments.netlist, root, levels, sequence, nodes,
                               injections))
    stop = sequence.record()["stop_ns"] + 1.0
    analysis = f"tran 1n {stop:.12g}n 0 10u" if hold else f"tran 0.1n {stop:.12g}n"
    run_deck(deck, [analysis, *wrdata(f"{name}.txt", VECTORS)], arguments.folder / f"{name}.log")
    return load(arguments.folder / f"{name}.txt", VECTORS)


def side(row):
    return "bl" if row % 2 == 0 else "blb"


def own_split(waves, row, start_ns):
    """Differential of the row's own line against the other at san_en."""
    vdd = float(waves["v(vdd)"][0])
    time = waves["time"]
    fired = crossing(time, waves["v(san_en)"], vdd / 2, rising=True, after=start_ns * NS)
    difference = value_at(time, waves["v(bl)"], fired) - value_at(time, waves["v(blb)"], fired)
    return difference if side(row) == "bl" else -difference


def share_open_ns():
    """Rise of wl_en for the share, in ns from the start of an access."""
    return next(rise for pin, rise, _ in timing.phases() if pin == "wl_en")


def line_parameters(waves, record, vpp):
    """Cs, the line, the part of its move the other line keeps, dVc and the line level, on each line."""
    time = waves["time"]
    lines = {}
    for read in record["reads"]:
        row = read["row"]
        opens = crossing(time, waves[f"v(wl{row})"], 0.01 * vpp, rising=True, after=read["start_ns"] * NS)
        level = value_at(time, waves[f"v({side(row)})"], opens)
        # the cell sits at VDD/2, so all that stands on the pair is the coupling and the line's error
        lines[side(row)] = {"coupling_mv": -own_split(waves, row, read["start_ns"]) * 1e3, "level_v": level}
    for window in record["windows"]:
        own, other = side(window["row"]), "blb" if side(window["row"]) == "bl" else "bl"
        moves = []
        for (before, after), (_, amps) in zip(window["probes_ns"], window["pulses"]):
            charge = amps * INJECT_NS * NS
            own_move, other_move = [value_at(time, waves[f"v({name})"], after * NS)
                                    - value_at(time, waves[f"v({name})"], before * NS) for name in (own, other)]
            if not own_move * charge > 0:
                raise BenchError(f"{charge * 1e15:.1f} fC onto {own} moved it by {own_move * 1e3:.2f} mV")
            moves.append((charge / own_move, 1 - other_move / own_move))
        if window["kind"] == "swing":
            word = "one" if window["value"] else "zero"
            lines[own].update({f"line_{word}_ff": moves[0][0] * 1e15, f"follow_{word}": moves[0][1]})
            continue
        (alone, follow), (together, _) = moves
        if together <= alone:
            raise BenchError(f"the cell of row {window['row']} added {(together - alone) * 1e15:.2f} fF to {own}")
        lines[own].update(line_ff=alone * 1e15, follow=follow, cs_ff=(together - alone) * 1e15)
    expected = {"coupling_mv", "level_v", "line_ff", "follow", "cs_ff", "line_one_ff", "follow_one",
                "line_zero_ff", "follow_zero"}
    for name in ("bl", "blb"):
        if set(lines.get(name, {})) != expected:
            raise BenchError(f"the parameter run measured {sorted(lines.get(name, {}))} on {name}")
    return lines


def wordline_pulse(waves, record, vpp):
    """The first wordline pulse of row 0, from 1% of VPP up to 1% of VPP down, in even samples."""
    read = next(read for read in record["reads"] if read["row"] == 0)
    time, level = waves["time"], waves["v(wl0)"]
    start = crossing(time, level, 0.01 * vpp, rising=True, after=read["start_ns"] * NS)
    stop = crossing(time, level, 0.01 * vpp, rising=False, after=start)
    times = np.linspace(start, stop, WORDLINE_POINTS)
    return {"time_ns": ((times - start) / NS).tolist(), "gate_v": np.interp(times, time, level).tolist()}


def transistor_splits(waves, record):
    """Split toward the stored value at san_en of each read, with the time the cell was held."""
    rise = share_open_ns()
    points = []
    for read in record["reads"]:
        toward = 1 if read["expect"] else -1
        points.append({"row": read["row"], "line": side(read["row"]), "value": read["expect"],
                       "hold_s": (read["start_ns"] + rise) * NS,
                       "split_mv": toward * own_split(waves, read["row"], read["start_ns"]) * 1e3})
    return points


# OFFSET

def offset_samples(arguments, root, header, samples=OFFSET_SAMPLES):
    """Trip points of row 0 from the offset bench's trim search, one mismatch sample a seed."""
    trips = []
    for seed in range(1, samples + 1):
        folder = arguments.folder / f"offset_{seed}"
        folder.mkdir(exist_ok=True)
        path = folder / "header.spice"
        path.write_text(header_variant(header, seed=seed))
        sample = types.SimpleNamespace(folder=folder, header=path, netlist=arguments.netlist, vdd=arguments.vdd)
        searches = {0: trim.TripSearch()}
        try:
            points, _ = trim.trip_points("offset", sample, root, searches)
        finally:
            trim.write_trials(folder / "trials.txt", searches)
        trips.append(points[0])
    return trips


# BENCH

def compare(retention, points, temp_c):
    """Worst error of the model's split against the transistors' over the reads, in percent."""
    worst = 0.0
    for point in points:
        if not point["split_mv"] > 0:
            raise BenchError(f"the transistors read row {point['row']} with {point['split_mv']:.1f} mV toward its value")
        kept = retention.nominal(point["hold_s"], temp_c)[(point["line"], point["value"])]
        point["model_mv"] = float(kept[0]) * 1e3
        point["temp_c"] = temp_c
        worst = max(worst, abs(point["model_mv"] - point["split_mv"]) / point["split_mv"] * 100)
    return worst


def figures_of(parameters, tree, points, temp_c):
    retention = model.Retention(parameters)
    hot = model.HOT_C
    figures = {"split_error_pct": compare(retention, points[temp_c], temp_c),
               "split_error_hot_pct": compare(retention, points[hot], hot),
               "hold_ms": retention.hold(hot) * 1e3}

    for name, line in parameters.lines[temp_c].items():
        figures[f"cs_{name}_ff"] = line.cs * 1e15
        for value, word in ((1, "one"), (0, "zero")):
            figures[f"cbl_{name}_{word}_ff"] = line.cbl(value) * 1e15
            figures[f"transfer_{name}_{word}_pct"] = model.transfer(line.cs, line.cbl(value)) * 100
        figures[f"coupling_{name}_mv"] = line.coupling * 1e3
    bl = parameters.lines[temp_c]["bl"]
    figures["share_one_pct"] = float(retention.completeness(parameters.vdd, bl, temp_c, 1)) * 100
    figures["share_zero_pct"] = float(retention.completeness(0.0, bl, temp_c, 0)) * 100
    for temp in model.TEMPERATURES_C:
        leakage = tree["leakage"][f"{temp:g}"]
        figures[f"i0_{temp:g}c_pa"] = leakage["i0_pa"]
        figures[f"slope_{temp:g}c_mv"] = leakage["slope_mv"]
        figures[f"junction_{temp:g}c_fa"] = leakage["junction_fa"]
    draws = parameters.draws[hot]
    figures[f"worst_i0_{hot}c_pa"] = float(np.max(draws.i0)) * 1e12
    figures[f"worst_junction_{hot}c_fa"] = float(np.max(draws.junction)) * 1e15
    figures[f"worst_split_1ms_{hot}c_mv"] = retention.worst(1e-3, hot) * 1e3
    figures["offset_mean_mv"] = parameters.offset.mean * 1e3
    figures["offset_sigma_mv"] = parameters.offset.sigma * 1e3
    figures["offset_samples"] = parameters.offset.samples
    figures["ktc_noise_mv"] = retention.noise(temp_c) * 1e3
    return figures


def measure(arguments, root):
    netlist_text = arguments.netlist.read_text()
    devices = access_devices(netlist_text)
    nodes = {row: storage for row, (storage, _, _) in devices.items()}
    header = arguments.header.read_text()
    hot = model.HOT_C
    line_temps = sorted({arguments.temp, hot})
    tree = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd_v": arguments.vdd, "vpp_v": arguments.vpp,
            "temp_c": arguments.temp, "device": " ".join([devices[0][1], *devices[0][2]]),
            "lines": {}, "wordline": {}, "on": {}, "leakage": {}, "draws": {}}

    # ACCESS DEVICE
    for temp in sorted(set(model.TEMPERATURES_C) | {arguments.temp}):
        leakage, on = nominal_device(arguments, header, devices[0], temp, temp in line_temps)
        tree["leakage"][f"{temp:g}"] = leakage
        if on:
            tree["on"][f"{temp:g}"] = on
    for temp in model.FAILURE_TEMPERATURES_C:
        tree["draws"][f"{temp:g}"] = drawn_devices(arguments, header, devices[0], temp)

    # SLICE
    points = {}
    for temp in line_temps:
        path = arguments.folder / f"slice_{temp:g}c_header.spice"
        path.write_text(header_variant(header, temp_c=temp))
        sequence = parameter_sequence()
        injections = [sequence.injection("bl"), sequence.injection("blb")]
        waves = run_slice(arguments, root, path, nodes, f"parameters_{temp:g}c", sequence,
                          data_levels(rows_at_middle=(0, 1, 2, 3)), injections, hold=True)
        tree["lines"][f"{temp:g}"] = line_parameters(waves, sequence.record(), arguments.vpp)
        tree["wordline"][f"{temp:g}"] = wordline_pulse(waves, sequence.record(), arguments.vpp)

        sequence = compare_sequence()
        waves = run_slice(arguments, root, path, nodes, f"compare_{temp:g}c", sequence, data_levels(), hold=True)
        points[temp] = transistor_splits(waves, sequence.record())

    # OFFSET
    trips = offset_samples(arguments, root, header)
    tree["offset"] = {"mean_mv": float(np.mean(trips)), "sigma_mv": float(np.std(trips, ddof=1)),
                      "samples": len(trips), "trips_mv": trips}

    (arguments.folder / "model.json").write_text(json.dumps(tree, indent=1) + "\n")
    parameters = model.parameters(tree)
    figures = figures_of(parameters, tree, points, arguments.temp)
    (arguments.folder / "compare.json").write_text(json.dumps(points, indent=1) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model of errors and noise on block simulations of one corner.")
    parser.add_argument("--vpp", type=float, default=os.environ.get("SIGNOFF_VPP"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    arguments = trim.bench_arguments(parser, argv)
    for name in ("vpp", "temp"):
        if getattr(arguments, name) is None:
            parser.error(f"no {name}: give --{name} or set SIGNOFF_{name.upper()}")
    try:
        figures = measure(arguments, pathlib.Path.cwd())
    except (WaveformError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: ktc_noise_mv is an estimate from kT/C, since ngspice's devices are silent in transient")
    return 0


if __name__ == "__main__":
    sys.exit(main())
