import argparse
import csv
import dataclasses
import json
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23               # J/K
KELVIN = 273.15
LN10 = math.log(10)

SHARE_STEPS = 200                      # Runge-Kutta steps through the share window
HOLD_STEPS = 48                        # bisection steps of the hold search, on the logarithm of the hold
SHORTEST_HOLD_S = 1e-6
LONGEST_HOLD_S = 100.0
KEPT_V = 0.1                           # split that the worst cell keeps, less its offset
OFFSET_SIGMAS = 3
HOT_C = 70
TEMPERATURES_C = (0, 27, 70)
FAILURE_TEMPERATURES_C = (27, 70)
TABLE_SLACK_V = 1e-3                   # how far a level may lie outside the on-current table
COMPLETENESS_POINTS = 73               # cell levels of the share completeness curve, 0 to VDD


class ModelError(ValueError):
    pass


# EQUATIONS

def transfer(cs, cbl):
    return cs / (cs + cbl)


def split(cell, vblp, cs, cbl, coupling, complete=1.0):
    """dV = (Vs - VBLP) x Cs / (Cs + Cbl) - dVc, on the cell's own line against the other.

    complete is the share of the charge that the cell gives up while its wordline is open, 1 for a
    share that has settled.
    """
    return (cell - vblp) * transfer(cs, cbl) * complete - coupling


def stored_zero(hold, i0, slope, cs):
    """Cs dVs/dt = I0 10^(-Vs/S) from Vs = 0, so Vs = S log10(1 + ln10 I0 t / (S Cs))."""
    return slope * np.log10(1 + LN10 * i0 * hold / (slope * cs))


def stored_one(hold, junction, cs, vdd):
    """Cs dVs/dt = -Ij from Vs = VDD."""
    return vdd - junction * hold / cs


def ktc_sigma(temp_c, cs, cbl):
    """kT/Cs on the written level, referred to the split, and kT/(Cs + Cbl) on the equalized line."""
    kt = BOLTZMANN * (temp_c + KELVIN)
    return math.sqrt(kt / cs * transfer(cs, cbl) ** 2 + kt / (cs + cbl))


def below(kept, offset, offset_sigma, noise_sigma, threshold):
    """Probability that a split less its offset and noise falls below threshold.

    kept is the split toward the stored value and offset the mean offset against it.
    """
    sigma = math.hypot(offset_sigma, noise_sigma)
    if sigma <= 0:
        raise ModelError("offset and noise have no spread")
    return 0.5 * np.vectorize(math.erfc)((np.asarray(kept) - offset - threshold) / (sigma * math.sqrt(2)))


# SHARE

class OnCurrent:
    """Current of the access device from its cell side to its line side, from a table over its gate,
    line and cell levels."""

    def __init__(self, gate_levels, line_levels, cell_levels, currents):
        self.grids = []
        for name, levels in (("gate", gate_levels), ("line", line_levels), ("cell", cell_levels)):
            levels = np.asarray(levels, dtype=float)
            if levels.ndim != 1 or len(levels) < 2 or np.any(np.diff(levels) <= 0):
                raise ModelError(f"on-current table: {name} levels must rise, two at least")
            self.grids.append((name, levels))
        self.currents = np.asarray(currents, dtype=float)
        shape = tuple(len(levels) for _, levels in self.grids)
        if self.currents.shape != shape:
            raise ModelError(f"on-current table: {self.currents.shape} currents for {shape} levels")
        if not np.all(np.isfinite(self.currents)):
            raise ModelError("on-current table: a current is not a number")

    @staticmethod
    def _place(levels, grid, name):
        levels = np.asarray(levels, dtype=float)
        if np.any(levels < grid[0] - TABLE_SLACK_V) or np.any(levels > grid[-1] + TABLE_SLACK_V):
            raise ModelError(f"on-current table: a {name} level lies outside {grid[0]:g} to {grid[-1]:g} V")
        index = np.clip(np.searchsorted(grid, levels) - 1, 0, len(grid) - 2)
        fraction = np.clip((levels - grid[index]) / (grid[index + 1] - grid[index]), 0.0, 1.0)
        return index, fraction

    def __call__(self, gate, line, cell):
        gate, line, cell = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (gate, line, cell)))
        places = [self._place(value, grid, name) for value, (name, grid) in zip((gate, line, cell), self.grids)]
        total = np.zeros(gate.shape)
        for corner in range(8):
            weight = np.ones(gate.shape)
            index = []
            for axis, (position, fraction) in enumerate(places):
                upper = (corner >> axis) & 1
                weight = weight * (fraction if upper else 1 - fraction)
                index.append(position + upper)
            total = total + weight * self.currents[tuple(index)]
        return total


@dataclasses.dataclass
class Wordline:
    times: np.ndarray                  # s, from the first sample
    levels: np.ndarray                 # V

    def __post_init__(self):
        self.times = np.asarray(self.times, dtype=float)
        self.levels = np.asarray(self.levels, dtype=float)
        if self.times.ndim != 1 or len(self.times) < 2 or np.any(np.diff(self.times) <= 0):
            raise ModelError("wordline: its times must rise, two at least")
        if self.levels.shape != self.times.shape:
            raise ModelError(f"wordline: {len(self.levels)} levels at {len(self.times)} times")

    def __call__(self, time):
        return np.interp(time, self.times, self.levels)


def share(cell, line, cs, line_c, current, wordline, steps=SHARE_STEPS):
    """Cell and line levels after the wordline pulse: Cs dVs/dt = -I(Vwl, Vs, Vl) and
    Cl dVl/dt = I(Vwl, Vs, Vl), with Cl the line with the other one floating."""
    cell = np.asarray(cell, dtype=float)
    moved = np.zeros_like(cell)
    start, stop = wordline.times[0], wordline.times[-1]
    step = (stop - start) / steps

    def rate(time, charge):
        return current(wordline(time), line + charge / line_c, cell - charge / cs)

    for index in range(steps):
        time = start + index * step
        k1 = rate(time, moved)
        k2 = rate(time + step / 2, moved + step / 2 * k1)
        k3 = rate(time + step / 2, moved + step / 2 * k2)
        k4 = rate(time + step, moved + step * k3)
        moved = moved + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return cell - moved / cs, line + moved / line_c


def completeness(cell, line, cs, line_c, current, wordline):
    """Share of the settled charge transfer that the wordline pulse gives."""
    cell = np.asarray(cell, dtype=float)
    settled = (cell - line) * cs / (cs + line_c)
    _, end = share(cell, line, cs, line_c, current, wordline)
    moved = np.abs(settled) > 1e-9
    return np.where(moved, (end - line) / np.where(moved, settled, 1.0), 1.0)


# HOLD SEARCH

def hold_time(margin, steps=HOLD_STEPS, shortest=SHORTEST_HOLD_S, longest=LONGEST_HOLD_S):
    """Longest hold at which margin(hold) is still at least 0, by bisection on the logarithm of the
    hold in a fixed count of steps. 0 when the shortest hold fails, longest when none does."""
    if margin(shortest) < 0:
        return 0.0
    if margin(longest) >= 0:
        return longest
    low, high = math.log(shortest), math.log(longest)
    for _ in range(steps):
        middle = (low + high) / 2
        if margin(math.exp(middle)) >= 0:
            low = middle
        else:
            high = middle
    return math.exp(low)


# PARAMETER FITS

def fit_subthreshold(levels, currents):
    """I0 and S of I = I0 10^(-Vs/S), by a least-squares line through log10 I against Vs.

    currents holds one column for each device, or is one list.
    """
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    single = currents.ndim == 1
    if single:
        currents = currents[:, None]
    if len(levels) < 2 or currents.shape[0] != len(levels):
        raise ModelError(f"{currents.shape[0]} currents at {len(levels)} levels, two levels at least")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ModelError("a stored 0 takes no leakage current from its line at a level of the fit")
    gradient, intercept = np.polyfit(levels, np.log10(currents), 1)
    if np.any(gradient >= 0):
        raise ModelError("the leakage into a stored 0 does not fall as it rises")
    i0, slope = 10.0 ** intercept, -1.0 / gradient
    return (float(i0[0]), float(slope[0])) if single else (i0, slope)


# PARAMETERS

@dataclasses.dataclass
class Line:
    cs: float                          # F, the cell with its wordline open
    coupling: float                    # V, dVc
    level: float                       # V, the own line when the wordline opens
    lines: dict                        # F, {value: own line with the other floating, over the swing of that value}
    follows: dict                      # {value: share of the own line's move that the other line does not follow}

    def cbl(self, value):
        # The line capacitance referred to the split, so that Cs / (Cs + Cbl) is the settled share
        # of (Vs - VBLP) that stands between the two lines.
        return (self.cs + self.lines[value]) / self.follows[value] - self.cs


@dataclasses.dataclass
class Leakage:
    i0: np.ndarray                     # A, into a stored 0 at 0 V
    slope: np.ndarray                  # V a decade
    junction: np.ndarray               # A, out of a stored 1


@dataclasses.dataclass
class Offset:
    mean: float                        # V, mean trip point of the latch
    sigma: float                       # V
    samples: int


@dataclasses.dataclass
class Parameters:
    vdd: float
    lines: dict                        # {temp_c: {"bl": Line, "blb": Line}}
    wordline: dict                     # {temp_c: Wordline}
    on: dict                           # {temp_c: OnCurrent}
    leakage: dict                      # {temp_c: Leakage}, nominal
    draws: dict                        # {temp_c: Leakage}, one entry a cell
    offset: Offset

    @property
    def vblp(self):
        return self.vdd / 2


def _name(path):
    return ".".join(str(key) for key in path)


def _walk(tree, path):
    value = tree
    for key in path:
        inside = key in value if isinstance(value, dict) else isinstance(value, list) and 0 <= key < len(value)
        if not inside:
            raise ModelError(f"model parameters: no {_name(path)}")
        value = value[key]
    return value


def _checked(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"model parameters: {name} is {value!r}, not a number")
    if positive and value <= 0:
        raise ModelError(f"model parameters: {name} is {value!r}, not above 0")
    return value


def _number(tree, path, positive=False, whole=False):
    value = _checked(_walk(tree, path), _name(path), positive)
    if whole and value != int(value):
        raise ModelError(f"model parameters: {_name(path)} is {value!r}, not a count")
    return value


def _numbers(tree, path, positive=False):
    values = _walk(tree, path)
    name = _name(path)
    if not isinstance(values, list) or not values:
        raise ModelError(f"model parameters: {name} is not a list of numbers")
    return np.array([_checked(value, f"{name}[{index}]", positive) for index, value in enumerate(values)])


def _grid(tree, path, shape):
    values = _walk(tree, path)
    try:
        grid = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"model parameters: {_name(path)} is not a grid of numbers") from None
    if list(grid.shape) != list(shape):
        raise ModelError(f"model parameters: {_name(path)} has the shape {list(grid.shape)}, expected {list(shape)}")
    if not np.all(np.isfinite(grid)):
        raise ModelError(f"model parameters: {_name(path)} holds a value that is not a number")
    return grid


def _temperatures(tree, key):
    if not isinstance(tree.get(key), dict) or not tree[key]:
        raise ModelError(f"model parameters: no {key}")
    temperatures = {}
    for name in tree[key]:
        try:
            temperatures[float(name)] = name
        except ValueError:
            raise ModelError(f"model parameters: {key} has the temperature {name!r}") from None
    return temperatures


def parameters(tree):
    """Model parameters from the tree that the model bench writes, each checked."""
    if not isinstance(tree, dict):
        raise ModelError("model parameters: not a table")
    lines, wordline, on, leakage, draws = {}, {}, {}, {}, {}
    for temp, name in _temperatures(tree, "lines").items():
        lines[temp] = {}
        for side in ("bl", "blb"):
            base = ["lines", name, side]
            swings, follows = {}, {}
            for value, word in ((1, "one"), (0, "zero")):
                swings[value] = _number(tree, base + [f"line_{word}_ff"], positive=True) * 1e-15
                follows[value] = _number(tree, base + [f"follow_{word}"], positive=True)
                if follows[value] > 1:
                    raise ModelError(f"model parameters: {_name(base)}.follow_{word} is {follows[value]:g}, above 1")
            lines[temp][side] = Line(_number(tree, base + ["cs_ff"], positive=True) * 1e-15,
                                     _number(tree, base + ["coupling_mv"]) * 1e-3,
                                     _number(tree, base + ["level_v"], positive=True), swings, follows)
    for temp, name in _temperatures(tree, "wordline").items():
        wordline[temp] = Wordline(_numbers(tree, ["wordline", name, "time_ns"]) * 1e-9,
                                  _numbers(tree, ["wordline", name, "gate_v"]))
    for temp, name in _temperatures(tree, "on").items():
        levels = [_numbers(tree, ["on", name, f"{axis}_v"]) for axis in ("gate", "line", "cell")]
        on[temp] = OnCurrent(*levels, _grid(tree, ["on", name, "current_ua"], [len(axis) for axis in levels]) * 1e-6)
    for key, target in (("leakage", leakage), ("draws", draws)):
        for temp, name in _temperatures(tree, key).items():
            base = [key, name]
            values = [_numbers(tree, base + [field], positive=True) if key == "draws"
                      else np.array([_number(tree, base + [field], positive=True)])
                      for field in ("i0_pa", "slope_mv", "junction_fa")]
            if len({len(value) for value in values}) != 1:
                raise ModelError(f"model parameters: {_name(base)} has lists of unequal length")
            target[temp] = Leakage(values[0] * 1e-12, values[1] * 1e-3, values[2] * 1e-15)
    offset = Offset(_number(tree, ["offset", "mean_mv"]) * 1e-3, _number(tree, ["offset", "sigma_mv"]) * 1e-3,
                    int(_number(tree, ["offset", "samples"], positive=True, whole=True)))
    if offset.samples < 2:
        raise ModelError("model parameters: an offset sigma needs two samples at least")
    if offset.sigma < 0:
        raise ModelError("model parameters: offset.sigma_mv is below 0")
    result = Parameters(_number(tree, ["vdd_v"], positive=True), lines, wordline, on, leakage, draws, offset)
    for temp in lines:
        for name, table in (("wordline", wordline), ("on-current table", on)):
            if temp not in table:
                raise ModelError(f"model parameters: lines at {temp:g} C but no {name} there")
    return result


def load(path):
    try:
        with open(path) as handle:
            tree = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from error
    return parameters(tree)


# RETENTION

class Retention:
    """Split and bit failures of the cells against hold time, on the parameters of one corner."""

    def __init__(self, parameters, points=COMPLETENESS_POINTS):
        self.parameters = parameters
        self.points = points
        self.complete = {}

    def _at(self, table, temp_c, name):
        if temp_c not in table:
            raise ModelError(f"model parameters: no {name} at {temp_c:g} C")
        return table[temp_c]

    def levels(self, hold, leakage, line):
        """Stored 1 and stored 0 after the hold, each held between the rails, where its leakage stops."""
        vdd = self.parameters.vdd
        return (np.clip(stored_one(hold, leakage.junction, line.cs, vdd), 0, vdd),
                np.clip(stored_zero(hold, leakage.i0, leakage.slope, line.cs), 0, vdd))

    def completeness(self, level, line, temp_c, value):
        """Share completeness of a cell at level, from a curve over the cell levels made once a line."""
        key = (temp_c, id(line), value)
        if key not in self.complete:
            on = self._at(self.parameters.on, temp_c, "on-current table")
            wordline = self._at(self.parameters.wordline, temp_c, "wordline")
            levels = np.linspace(0, self.parameters.vdd, self.points)
            self.complete[key] = (levels, completeness(levels, line.level, line.cs, line.lines[value], on, wordline))
        levels, complete = self.complete[key]
        return np.interp(level, levels, complete)

    def cell_split(self, level, line, temp_c, value):
        """Split toward its own line of a cell at level on that line, with the share the pulse gives."""
        complete = self.completeness(level, line, temp_c, value)
        return split(level, self.parameters.vblp, line.cs, line.cbl(value), line.coupling, complete)

    def kept(self, hold, temp_c, leakage):
        """Splits toward the stored value, {(side, value): array over the cells}."""
        lines = self._at(self.parameters.lines, temp_c, "line parameters")
        result = {}
        for side, line in lines.items():
            one, zero = self.levels(hold, leakage, line)
            result[(side, 1)] = self.cell_split(one, line, temp_c, 1)
            result[(side, 0)] = -self.cell_split(zero, line, temp_c, 0)
        return result

    def nominal(self, hold, temp_c):
        return self.kept(hold, temp_c, self._at(self.parameters.leakage, temp_c, "nominal leakage"))

    def worst(self, hold, temp_c):
        """Smallest split toward its stored value over the drawn cells, both values and both lines."""
        kept = self.kept(hold, temp_c, self._at(self.parameters.draws, temp_c, "leakage draws"))
        return min(float(np.min(values)) for values in kept.values())

    def margin(self, hold, temp_c):
        """Worst split less the offset's mean, taken against either value, less 3 sigma and 100 mV."""
        offset = self.parameters.offset
        return self.worst(hold, temp_c) - abs(offset.mean) - OFFSET_SIGMAS * offset.sigma - KEPT_V

    def hold(self, temp_c=HOT_C):
        return hold_time(lambda hold: self.margin(hold, temp_c))

    def noise(self, temp_c):
        lines = self._at(self.parameters.lines, temp_c, "line parameters")
        return max(ktc_sigma(temp_c, line.cs, line.cbl(value)) for line in lines.values() for value in (0, 1))

    def failures(self, hold, temp_c, threshold):
        """Expected count of failing bits among the drawn cells, each on either line and holding a 1 or
        a 0 by equal odds."""
        offset = self.parameters.offset
        kept = self.kept(hold, temp_c, self._at(self.parameters.draws, temp_c, "leakage draws"))
        noise = self.noise(temp_c)
        total = 0.0
        for values in kept.values():
            total += float(np.sum(below(values, abs(offset.mean), offset.sigma, noise, threshold)))
        # two lines and two values for each drawn cell
        return total / 4


# FAILURES AGAINST HOLD TIME

HOLDS_MS = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 5000)
COLUMNS = ["source", "temp_c", "hold_ms", "line", "value", "split_mv", "worst_split_mv", "bits_below_0",
           "bits_below_100mv"]


def failure_rows(parameters, holds_ms=HOLDS_MS, temperatures=FAILURE_TEMPERATURES_C):
    """The model's nominal splits, worst split and expected failing bits at each hold and temperature."""
    retention = Retention(parameters)
    rows = []
    for temp in temperatures:
        for hold_ms in holds_ms:
            hold = hold_ms * 1e-3
            nominal = retention.nominal(hold, temp)
            worst = retention.worst(hold, temp)
            failing = [retention.failures(hold, temp, threshold) for threshold in (0.0, KEPT_V)]
            for (line, value), kept in sorted(nominal.items()):
                rows.append({"source": "model", "temp_c": temp, "hold_ms": hold_ms, "line": line, "value": value,
                             "split_mv": float(kept[0]) * 1e3, "worst_split_mv": worst * 1e3,
                             "bits_below_0": failing[0], "bits_below_100mv": failing[1]})
    return rows


def transistor_rows(points):
    """Rows of the slice transients that the model bench compared the model with."""
    rows = []
    for temp, reads in sorted(points.items(), key=lambda item: float(item[0])):
        for read in reads:
            rows.append({"source": "transistors", "temp_c": float(temp), "hold_ms": read["hold_s"] * 1e3,
                         "line": read["line"], "value": read["value"], "split_mv": read["split_mv"],
                         "worst_split_mv": "", "bits_below_0": "", "bits_below_100mv": ""})
    return rows


def table(rows):
    """Worst split and failing bits of 256 against hold time, one line a temperature and hold."""
    lines = ["| temp (C) | hold (ms) | stored 1 (mV) | stored 0 (mV) | worst cell (mV) | bits below 0 | bits below 100 mV |",
             "|---|---|---|---|---|---|---|"]
    groups = {}
    for row in rows:
        if row["source"] == "model":
            groups.setdefault((row["temp_c"], row["hold_ms"]), []).append(row)
    for (temp, hold_ms), group in groups.items():
        one = min(row["split_mv"] for row in group if row["value"] == 1)
        zero = min(row["split_mv"] for row in group if row["value"] == 0)
        first = group[0]
        lines.append(f"| {temp:g} | {hold_ms:g} | {one:.1f} | {zero:.1f} | {first['worst_split_mv']:.1f} | "
                     f"{first['bits_below_0']:.3g} | {first['bits_below_100mv']:.3g} |")
    return "\n".join(lines) + "\n"


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bit failures against hold time from the model bench's parameters.")
    parser.add_argument("parameters", help="model.json that the model bench wrote")
    parser.add_argument("--compare", help="compare.json of the same run, for the transistor points")
    parser.add_argument("--csv", help="write the splits and failures here")
    arguments = parser.parse_args(argv)
    try:
        rows = failure_rows(load(arguments.parameters))
        if arguments.compare:
            try:
                with open(arguments.compare) as handle:
                    points = json.load(handle)
            except (OSError, ValueError) as error:
                raise ModelError(f"{arguments.compare}: {error}") from error
            rows += transistor_rows(points)
        if arguments.csv:
            write_csv(arguments.csv, rows)
    except (ModelError, KeyError, TypeError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
