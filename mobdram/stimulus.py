import os

from mobdram import timing

ROWS = 16
WORDS = 32
BITS = 8
ACCESS_NS = timing.ns(timing.ACCESS_HALVES)
EDGE_NS = 0.1
WAKE_CYCLES_NS = 30.0
HOLD_S = 1.0                           # last point of every source, past the longest bench

PHASES = timing.phases()
EQ_RISE_NS = timing.ns(timing.EQ_RISE)


def checkerboard(address, inverse=False):
    row, word = divmod(address, 2)
    ones = (row + word) % 2 == 1
    return 0xFF if ones != inverse else 0x00


class Timeline:
    """Levels of bench pins over time, typed out as PWL sources with 100 ps edges."""

    def __init__(self, pins, start_ns, initial=None, high=None):
        self.pins = list(pins)
        self.now = start_ns
        self.initial = {pin: 0 for pin in self.pins}
        self.initial.update(initial or {})
        self.level = dict(self.initial)
        self.high = {pin: "vdd" for pin in self.pins}
        self.high.update(high or {})
        self.edges = {pin: [] for pin in self.pins}
        self.marks = {}

    def _set(self, pin, level, at):
        if self.level[pin] != level:
            if self.edges[pin] and at < self.edges[pin][-1][0] + EDGE_NS:
                raise ValueError(f"{pin} changes twice within one edge at {at:g} ns")
            self.edges[pin].append((at, level))
            self.level[pin] = level

    def _value(self, pin, level):
        if isinstance(level, str):
            return f"{{{level}}}"
        return f"{{{self.high[pin]}}}" if level else "0"

    def pwl(self, pin):
        level = self.initial[pin]
        points = [f"0, {self._value(pin, level)}"]
        for at, new in self.edges[pin]:
            # 12 significant digits: an edge 1 ms into a hold bench still lands on its 10 ps
            points.append(f"{at:.12g}n, {self._value(pin, level)}")
            points.append(f"{at + EDGE_NS:.12g}n, {self._value(pin, new)}")
            level = new
        # the pwl function of a B source runs on past its last point along the last slope
        points.append(f"{HOLD_S:g}, {self._value(pin, level)}")
        return ", ".join(points)

    def spice(self):
        # B sources in place of PWL voltage sources, which put a breakpoint on both corners of every
        # edge, and ngspice restarts its step at a tenth of the gap to the next one at each.
        lines = [f"* Typed out by mobdram/stimulus.py; every edge is {EDGE_NS * 1000:g} ps before the bench drivers."]
        for pin in self.pins:
            lines.append(f"bstim_{pin} stim_{pin} 0 v=pwl(time, {self.pwl(pin)})")

        # One breakpoint at the start of every edge, from a source that drives nothing. Without it a
        # step of a long hold runs over whole accesses, and in a run of accesses the longer steps put
        # VBLP 30 to 45 mV off and every read of the pattern bench wrong.
        starts = sorted({at for edges in self.edges.values() for at, _ in edges if at > 0})
        lines.append("vpace stim_pace 0 pwl(0 0 " + " ".join(f"{at:.12g}n 0" for at in starts) + ")")
        return "\n".join(lines) + "\n"

    def wait(self, duration_ns):
        self.now += duration_ns

    def mark(self, name):
        self.marks[name] = self.now


# SLICE BENCHES

SETTLE_NS = 8.0
TRIAL_NS = 14.0 + SETTLE_NS
ROW_PINS = [f"sel{row}" for row in range(ROWS)]
SLOT_PIN = "slot"


def stored(row):
    """Split bench data: both values on both lines, a 1 in rows 0, 1, 4, 5 and so on."""
    return 1 if row % 4 in (0, 1) else 0


class SliceSequence(Timeline):
    """Column-slice benches: row accesses without a column, and offset trials through the column switch."""

    def __init__(self, row_pins, row_high="vdd", start_ns=10.0, slot=False, corner=None):
        pins = ["eq", "pd", "san_en", "sap_en", "csl", "wlb_en", "dl", "dlb"] + list(row_pins)
        pins += [SLOT_PIN] if slot else []
        middle = "vdd/2"
        super().__init__(pins, start_ns, initial={"eq": 1, "dl": middle, "dlb": middle},
                         high={pin: row_high for pin in [*row_pins, SLOT_PIN] if pin in pins})
        self.row_pins = list(row_pins)
        # signoff names the corner of each run, and a bench typed out by hand takes the typical one
        self.corner = corner or os.environ.get("SIGNOFF_CORNER") or "tt"
        self.row_delay = timing.row_pin_delay(self.corner)
        self.reads = []
        self.trials = []

    def row_access(self, row, label=None):
        start = self.now
        self._set("eq", 0, start)
        pin = self.row_pins[row]
        first_rise, later_rise, late_fall = self.row_delay
        opening = min(rise for name, rise, _ in PHASES if name == "wl_en")
        edges = [(rise + (first_rise if rise == opening else later_rise), pin, 1) if name == "wl_en" else (rise, name, 1)
                 for name, rise, _ in PHASES if name != "csl_en"]
        edges += [(fall + late_fall, pin, 0) if name == "wl_en" else (fall, name, 0)
                  for name, _, fall in PHASES if name != "csl_en"]
        for at, name, level in sorted(edges):
            self._set(name, level, start + at)
        self._set("eq", 1, start + EQ_RISE_NS)
        self.now = start + ACCESS_NS
        self.reads.append({"start_ns": start, "row": row, "expect": stored(row), "label": label})

    def power_down(self, hold_ns, wake_ns=WAKE_CYCLES_NS):
        self.marks["pd_start_ns"] = self.now
        self._set("pd", 1, self.now)
        self.now += hold_ns
        self._set("pd", 0, self.now)
        self.marks["pd_release_ns"] = self.now
        self.now += wake_ns

    def trial(self, row, millivolts):
        """Inject a differential through the column switch, then sense it as a read would.

        The wordline opens while the pair is still equalized, so the cell follows the line, and closes
        before the NMOS half fires, as in a read. The figure is taken against the differential that
        stands on the pair when san_en rises, not against the injected one.
        """
        # a name stands for a deck parameter in mV, so a search can alter it between runs
        half = f"{millivolts}/2000" if isinstance(millivolts, str) else f"{millivolts / 2000:g}"
        self._set("dl", f"vdd/2+({half})", self.now)
        self._set("dlb", f"vdd/2-({half})", self.now)
        self._sense(self.row_pins[row], row, millivolts)

    def slot(self):
        """A trial on the slot pin, which a search gates onto a row, with the injection left to the search."""
        if SLOT_PIN not in self.pins:
            raise ValueError("this sequence has no slot pin")
        self._sense(SLOT_PIN, None, None)

    def _sense(self, pin, row, millivolts):
        start = self.now
        self._set(pin, 1, start + 0.3)

        # The cell comes from a full-level restore. Through its L 1 um device at ss it needs about
        # 10 ns to follow the equalized line to within a millivolt.
        sense = start + SETTLE_NS
        # No restore: a cell driven to the decided level would tilt the next trial toward the same
        # decision, and at ss and 70 C the sweep then jumped by tens of mV at its trip point.
        # The line shuts as in a read, one half cycle of wl_en ahead of san_en and late by the row path.
        close = 7.25 - timing.HALF_NS + self.row_delay[2]
        for at, name, level in [(4.0, "eq", 0), (4.2, "csl", 1), (6.0, "csl", 0), (close, pin, 0),
                                (7.25, "san_en", 1), (8.5, "sap_en", 1),
                                (13.0, "san_en", 0), (13.0, "sap_en", 0), (13.0, "eq", 1)]:
            self._set(name, level, sense + at)
        self.trials.append({"row": row, "dv_mv": millivolts, "start_ns": start, "decide_ns": sense + 12.5})
        self.now = start + TRIAL_NS

    def record(self):
        return {"stop_ns": self.now, "reads": self.reads, "trials": self.trials, "marks": self.marks}


# BENCH SEQUENCES

def trim(rows=(0, 1), corner=None):
    sequence = SliceSequence(["wl0", "wl1"], row_high="vpp", corner=corner)
    for row in rows:
        sequence.trial(row, f"trim{row}_mv")
    return sequence


def split(hold_ns=1e6, corner=None):
    sequence = SliceSequence(ROW_PINS, row_high="vpp", corner=corner)
    for row in range(ROWS):
        sequence.row_access(row, "restore")
    sequence.wait(10.0)
    sequence.power_down(hold_ns)
    for row in range(ROWS):
        sequence.row_access(row, "split")
    return sequence


def split_trim(corner=None):
    # one trial on the slot pin, which the search gates onto the row under test
    sequence = SliceSequence(ROW_PINS, row_high="vpp", slot=True, corner=corner)
    sequence.slot()
    return sequence


# The lines are released from VBLP to a common mode 0.2 V below it with the trim on them, as the access
# bench at ss_cold shows them when the amplifiers fire (0.72 and 0.47 V at 0 C). At VBLP itself the
# amplifier at ss_cold left inputs of up to 140 mV undecided 8 ns after it fired. The decision is read
# on the amplifier's own outputs, since the dout latch keeps its old value when the pair does not decide.
READ_AMPLIFIER_RELEASE_NS = 2.0
READ_AMPLIFIER_FIRE_NS = 4.0
READ_AMPLIFIER_DECIDE_NS = 12.0
READ_AMPLIFIER_COMMON_MODE = "vdd/2-0.2"


def read_amplifier():
    """One trial of the read amplifier of one bit, with the injection left to a deck parameter."""
    sequence = Timeline(["idle", "busy", "sense_b", "dl", "dlb"], 0.0,
                        initial={"idle": 1, "sense_b": 1, "dl": "vdd/2", "dlb": "vdd/2"})
    sequence._set("idle", 0, READ_AMPLIFIER_RELEASE_NS)
    sequence._set("busy", 1, READ_AMPLIFIER_RELEASE_NS)
    sequence._set("dl", f"{READ_AMPLIFIER_COMMON_MODE}+(trim_mv/2000)", READ_AMPLIFIER_RELEASE_NS)
    sequence._set("dlb", f"{READ_AMPLIFIER_COMMON_MODE}-(trim_mv/2000)", READ_AMPLIFIER_RELEASE_NS)
    sequence._set("sense_b", 0, READ_AMPLIFIER_FIRE_NS)
    return sequence
