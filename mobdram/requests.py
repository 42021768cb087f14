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


def clock(stop_ns, half_ns=CLOCK_NS / 2, edge_ns=0.1, past_ns=0.001):
    """The bench clock: rising 50% crossings at 1.3 + 2.5 k ns, with a breakpoint at the start of each
    edge and one past_ns after its 50% crossing. A pulse source puts one at both corners of every edge,
    and ngspice restarts its step small at each, which cost the access bench a fifth more analysis time
    at ss_cold. adc_bridge sees the clock only at a timepoint, so without the second breakpoint it
    passed an edge on at whatever step followed the crossing, 3 to 77 ps late in the pattern bench."""
    period = 2 * half_ns
    phase = f"(time-{period:g}n*floor(time/{period:g}n))"
    lines = ["* Typed out by mobdram/requests.py: the bench clock and the breakpoints at its edges.",
             f"bclock clk 0 v={{vdd}}*(max(0, 1-{phase}/{edge_ns:g}n) + min(1, max(0, ({phase}-{half_ns:g}n)/{edge_ns:g}n)))"]
    starts = [half_ns * k for k in range(1, math.ceil(stop_ns / half_ns) + 1)]
    points = " ".join(f"{at:.12g}n 0 {at + edge_ns / 2 + past_ns:.12g}n 0" for at in starts)
    lines.append(f"vclock_pace clock_pace 0 pwl(0 0 {points})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the request streams and their records.")
    parser.add_argument("folder", type=pathlib.Path)
    arguments = parser.parse_args(argv)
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
