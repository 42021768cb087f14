import argparse
import json
import math
import pathlib
import sys

from mobdram.stimulus import BITS, WORDS, checkerboard

CLOCK_NS = 2.5
ACCESS_NS = 20.0
FIRST_ACCESS_NS = 50.0                 # reset released at 10.3 ns, two synchroniser cycles and the wake count
WAKE_NS = 40.0                         # a release of sleep to the first access taken
TAIL_NS = 10.0
OP_END, OP_WRITE, OP_READ, OP_IDLE, OP_SLEEP = range(5)


class Requests:
    """Accesses, idle time and sleep in the order the host plays them, with the word each read expects."""

    def __init__(self):
        self.words = []
        self.duration_ns = FIRST_ACCESS_NS + TAIL_NS
        self.accesses = []
        self.contents = {}
        self.released = False

    def _access(self, op, address, data, label):
        if not 0 <= address < WORDS:
            raise ValueError(f"address {address} outside 0 to {WORDS - 1}")
        if not 0 <= data < 1 << BITS:
            raise ValueError(f"data {data} is not a byte")
        self.words.append(op << 28 | address << 16 | data)
        self.duration_ns += ACCESS_NS
        expect = data if op == OP_WRITE else self.contents.get(address)
        self.accesses.append({"write": op == OP_WRITE, "address": address, "expect": expect, "label": label,
                              "after_sleep": self.released})
        self.released = False

    def write(self, address, data, label=None):
        self._access(OP_WRITE, address, data, label)
        self.contents[address] = data

    def read(self, address, label=None):
        if address not in self.contents:
            raise ValueError(f"read of address {address}, which was never written")
        self._access(OP_READ, address, 0, label)

    def _wait(self, op, duration_ns):
        cycles = math.ceil(duration_ns / CLOCK_NS - 1e-9)
        if not 0 < cycles < 1 << 24:
            raise ValueError(f"{duration_ns:g} ns is not a count of cycles the host can wait")
        self.words.append(op << 28 | cycles)
        self.duration_ns += cycles * CLOCK_NS + (WAKE_NS if op == OP_SLEEP else CLOCK_NS)

    def idle(self, duration_ns):
        self._wait(OP_IDLE, duration_ns)

    def sleep(self, duration_ns):
        self._wait(OP_SLEEP, duration_ns)
        self.released = True

    def hex(self):
        return "\n".join(f"{word:08x}" for word in [*self.words, OP_END << 28]) + "\n"

    def reads(self):
        return [access for access in self.accesses if not access["write"]]

    def stop_ns(self):
        """A transient's length that holds every access of the stream, rounded up to 10 ns."""
        return math.ceil(self.duration_ns / 10.0) * 10.0

    def record(self):
        return {"accesses": self.accesses, "reads": self.reads(), "stop_ns": self.stop_ns()}


# BENCH STREAMS

def pattern(inverse=False):
    requests = Requests()
    for address in range(WORDS):
        requests.write(address, checkerboard(address, inverse))
    # every read expects the complement of the word before it, so a read that never drives dout counts
    order = [base + step for base in range(0, WORDS, 4) for step in (1, 0, 2, 3)]
    for label in ("read", "read again"):
        for address in order:
            requests.read(address, label)
    return requests


def access():
    requests = Requests()
    for address, data in {0: 0x00, 1: 0xFF, 2: 0xFF, 3: 0x00, 28: 0x00, 29: 0xFF, 30: 0xFF, 31: 0x00}.items():
        requests.write(address, data)
    requests.read(1)
    for address in (0, 2, 3, 1, 28, 30, 31, 29):
        requests.read(address, "timed")
    return requests


def wake():
    # the word read before power-down is the complement of the first word read after it
    requests = Requests()
    for address, data in {0: 0x00, 1: 0xFF, 6: 0xFF, 7: 0x00}.items():
        requests.write(address, data)
    for before, after in ((1, 0), (7, 6)):
        requests.read(before)
        requests.idle(20.0)
        requests.sleep(400.0)
        requests.read(after, "wake")
        requests.idle(20.0)
    return requests


def restore():
    requests = Requests()
    requests.write(0, 0xFF)
    requests.write(2, 0xFF)
    requests.read(0, "restore")
    requests.read(2, "restore")
    return requests


def powerdown():
    requests = Requests()
    for address in range(4):
        requests.write(address, checkerboard(address))
    requests.idle(20.0)
    requests.sleep(2000.0)
    requests.read(0, "after power-down")
    return requests


def energy():
    requests = Requests()
    for address in range(4):
        requests.write(address, checkerboard(address))
    requests.read(0)
    for address in (1, 2, 3, 0, 1, 2, 3, 0):
        requests.read(address, "energy")
    return requests


BENCHES = {
    "access": access,
    "wake": wake,
    "restore": restore,
    "powerdown": powerdown,
    "energy": energy,
    "pattern_checkerboard": lambda: pattern(False),
    "pattern_inverse": lambda: pattern(True),
}


def clock(stop_ns, half_ns=CLOCK_NS / 2, edge_ns=0.1):
    """The bench clock: rising 50% crossings at 1.3 + 2.5 k ns, with one breakpoint at the start of each
    edge. A pulse source puts one at both corners of every edge, and ngspice restarts its step small at
    each, which cost the access bench a fifth more analysis time at ss_cold."""
    period = 2 * half_ns
    phase = f"(time-{period:g}n*floor(time/{period:g}n))"
    lines = ["* Typed out by mobdram/requests.py: the bench clock and the breakpoints at its edges.",
             f"bclock clk 0 v={{vdd}}*(max(0, 1-{phase}/{edge_ns:g}n) + min(1, max(0, ({phase}-{half_ns:g}n)/{edge_ns:g}n)))"]
    starts = [half_ns * k for k in range(1, math.ceil(stop_ns / half_ns) + 1)]
    points = " ".join(f"{at:.12g}n 0" for at in starts)
    lines.append(f"vclock_pace clock_pace 0 pwl(0 0 {points})")
    return "\n".join(lines) + "\n"


# the recorded vector's bits, most significant first, as the d_cosim outputs are ordered
RECORDED = ["pd", "eq", "ra3", "ra2", "ra1", "ra0", "ca", "wl_en", "san_en", "sap_en", "wlb_en", "csl_en", "we",
            *(f"din{bit}" for bit in range(7, -1, -1)), "data_valid", "row_ready", "awake", "sleep"]
SLEEP_RAMP_NS = 0.15                   # the host's sleep bridge in benches/cosim.spice


def output_delays(text):
    """{output: (delay, ramp)} in ns from the buffer and bridge models of the sequencer's delay file."""
    import re
    delays = {name: float(value) for name, value in re.findall(r"^\.model delay_(\w+) d_buffer\(rise_delay=([\d.]+)n", text, re.M)}
    ramps = {name: float(value) for name, value in re.findall(r"^\.model bridge_(\w+) dac_bridge\(.* t_rise=([\d.]+)n", text, re.M)}
    missing = [name for name in RECORDED if name != "sleep" and (name not in delays or name not in ramps)]
    if missing:
        raise ValueError(f"no clock-to-output delay or ramp for {', '.join(missing)}")
    return {**{name: (delays[name], ramps[name]) for name in RECORDED if name != "sleep"}, "sleep": (0.0, SLEEP_RAMP_NS)}


def replay(record_text, delays):
    """B sources that replay the sequencer's recorded outputs, each behind its own clock-to-output delay
    and ramp ({output: (delay, ramp)} in ns), and the stop time of the run in ns."""
    changes, done = [], None
    for line in record_text.splitlines():
        words = line.split()
        if words[:2] == ["record:", "done"]:
            done = float(words[2])
        elif words[:1] == ["record:"] and len(words) == 3:
            if len(words[2]) != len(RECORDED) or set(words[2]) - {"0", "1", "x", "z"}:
                raise ValueError(f"unreadable outputs {words[2]} at {words[1]} ns")
            # the flip-flops are unknown until the first clock edge under reset; from then on every
            # output must be known
            if set(words[2]) - {"0", "1"}:
                if changes:
                    raise ValueError(f"the sequencer's outputs were {words[2]} at {words[1]} ns")
                continue
            changes.append((float(words[1]), words[2]))
        elif "time-out" in line or "ERROR" in line:
            raise ValueError(f"the recording run printed: {line.strip()}")
    if done is None or not changes:
        raise ValueError("the recording never finished its stream")
    levels = {name: [] for name in RECORDED}
    previous = None
    for at, bits in changes:
        for index, name in enumerate(RECORDED):
            level = int(bits[index])
            if previous is None or level != int(previous[index]):
                levels[name].append((at + delays[name][0], level))
        previous = bits
    lines = ["* Typed out by mobdram/requests.py: the outputs of mobdram_seq recorded in Icarus, each behind",
             "* its clock-to-output delay and its bridge's ramp at the flow's slow corner."]
    starts = set()
    for name, edges in levels.items():
        node = "sleep" if name == "sleep" else f"stim_{name}"
        value = {0: "0", 1: "{vdd}"}
        points = [f"0, {value[edges[0][1]]}"]
        level = edges[0][1]
        for at, new in edges[1:]:
            points.append(f"{at:.12g}n, {value[level]}")
            points.append(f"{at + delays[name][1]:.12g}n, {value[new]}")
            starts.add(at)
            level = new
        points.append(f"1, {value[level]}")
        lines.append(f"breplay_{name} {node} 0 v=pwl(time, {', '.join(points)})")
    lines.append("vreplay_pace replay_pace 0 pwl(0 0 " + " ".join(f"{at:.12g}n 0" for at in sorted(starts)) + ")")
    return "\n".join(lines) + "\n", math.ceil((done + TAIL_NS) / 10.0) * 10.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the request streams and their records.")
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--replay", nargs=3, metavar=("RECORD", "DELAYS", "OUTPUT"),
                        help="type out the replay of one recorded run instead")
    arguments = parser.parse_args(argv)
    if arguments.replay:
        record, delays, output = map(pathlib.Path, arguments.replay)
        try:
            text, stop = replay(record.read_text(), output_delays(delays.read_text()))
        except (OSError, ValueError) as error:
            print(f"requests: {error}", file=sys.stderr)
            return 1
        output.write_text(text)
        output.with_suffix(".stop").write_text(f"{stop:g}\n")
        return 0
    arguments.folder.mkdir(parents=True, exist_ok=True)
    longest = 0.0
    for name, build in BENCHES.items():
        requests = build()
        longest = max(longest, requests.stop_ns())
        (arguments.folder / f"{name}.hex").write_text(requests.hex())
        (arguments.folder / f"{name}.json").write_text(json.dumps(requests.record(), indent=1) + "\n")
    (arguments.folder / "clock.spice").write_text(clock(longest))
    return 0


if __name__ == "__main__":
    sys.exit(main())
