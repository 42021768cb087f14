import argparse
import pathlib
import sys

HALF_NS = 1.25                         # both edges of a 2.5 ns clock
ACCESS_HALVES = 16                     # eight cycles, 20 ns

# (pin, rise, fall) in half cycles from the start edge, which is a rising edge
# wl_en rises with eq's fall, and the macro holds the wordline off until its equalize has let go, so
# the share starts as early as the pair allows. Its enable falls at rise 1 because the row path keeps
# the line open for about 1.3 ns after that at ss_cold, which shuts it about 0.7 ns before the NMOS half
# fires.
# wl_en changes on rising edges only, so it is one flip-flop of the sequencer. A pin with edges on
# both clock edges is the XOR of two toggle flip-flops, 0.3 to 0.4 ns later at the flow's slow corner
# than a plain one, which moved wl_en's close 0.4 ns toward san_en's rise. The restore opening is on
# a rising edge for that, and the boost follows it by one half cycle.
PULSES = [
    ("wl_en", 0, 2),
    ("san_en", 3, 13),
    ("sap_en", 4, 13),
    ("wl_en", 6, 12),
    ("csl_en", 5, 11),
    ("wlb_en", 7, 11),
]
EQ_FALL = 0
EQ_RISE = 14
# At half 9 the co-simulated access bench gave read_ns 12.15 at ss_cold (0.6 ns clock to output, bridge
# and bench driver); at half 8 dout still settles 0.57 ns ahead of data_valid there.
DATA_VALID = 8
ROW_READY = 14
MACRO_PINS = ["eq", "wl_en", "san_en", "sap_en", "csl_en", "wlb_en"]

# Wordline edges at the line's 50% crossing, from the 50% crossing of wl_en's source (stim_wl_en,
# the sequencer's output after its clock-to-output delay and the bridge's ramp) through the bench
# driver and the row path, or of a slice bench's row pin through bench_hv_driver, in ns at each locked
# corner: the first opening's rise, a later opening's rise and a fall. The first opening waits for
# eq's release inside the macro, and eq leaves the sequencer 0.31 ns after wl_en at the flow's slow
# corner, so its rise runs through eq's later pin and the equalize buffer; the restore opening does
# not wait. First rise and fall: the median of the 128 reads of the pattern bench driven by the
# sequencer at each corner (signoff sim of the sources of the commit that sets them). Later rise: the
# bench-timed access bench, the middle of its eight timed reads. Where only the circuit moved the row
# path, each figure moves by the change in the median of the nine reads of the co-simulated access
# bench, which reads the fall about 0.04 ns below the pattern bench. Bench driver figures from a 25 fF
# line with one cell. The slice benches delay their row pins by the difference, so the line opens and
# shuts as in the macro.
ROW_PATH_NS = {
    "tt": (1.79, 1.25, 1.00),
    "ss_cold": (2.35, 1.67, 1.27),
    "ff_hot": (1.53, 1.01, 0.88),
    "fs_cold": (2.03, 1.44, 1.10),
    "sf_hot": (2.15, 1.50, 1.20),
}
BENCH_WORDLINE_NS = {
    "tt": (0.20, 0.21),
    "ss_cold": (0.22, 0.23),
    "ff_hot": (0.19, 0.21),
    "fs_cold": (0.18, 0.20),
    "sf_hot": (0.23, 0.24),
}
PROCESS_CORNERS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "fs": "fs_cold", "sf": "sf_hot"}


def locked_corner(corner):
    """The locked corner whose row path stands for a corner; a crossing takes that of its process."""
    if corner in ROW_PATH_NS:
        return corner
    process = corner.split("_")[0]
    if process not in PROCESS_CORNERS:
        raise KeyError(f"no row path for corner {corner}")
    return PROCESS_CORNERS[process]


def row_pin_delay(corner):
    """(first rise, later rise, fall) delay in ns of a slice bench's row pin behind the wl_en edges of
    the timing table."""
    first, later, fall = ROW_PATH_NS[locked_corner(corner)]
    rise_bench, fall_bench = BENCH_WORDLINE_NS[locked_corner(corner)]
    return round(first - rise_bench, 3), round(later - rise_bench, 3), round(fall - fall_bench, 3)


def ns(half):
    return half * HALF_NS


def phases():
    """Pulses of the access strobes in ns from the start edge, as the benches time them."""
    return [(pin, ns(rise), ns(fall)) for pin, rise, fall in PULSES]


def levels(pin):
    """Level of a macro pin in each half cycle of a read, bit h for the half that starts at edge h."""
    if pin == "eq":
        return [0 if EQ_FALL <= half < EQ_RISE else 1 for half in range(ACCESS_HALVES)]
    pulses = [(rise, fall) for name, rise, fall in PULSES if name == pin]
    if not pulses:
        raise KeyError(f"no pin {pin} in the timing table")
    return [int(any(rise <= half < fall for rise, fall in pulses)) for half in range(ACCESS_HALVES)]


def check():
    for pin, rise, fall in PULSES:
        if not 0 <= rise < fall < ACCESS_HALVES:
            raise ValueError(f"{pin} pulse {rise} to {fall} is outside the access")
    for pin in MACRO_PINS:
        # the last half is the idle level between accesses: equalized, every strobe off
        if levels(pin)[-1] != (pin == "eq"):
            raise ValueError(f"{pin} ends the access away from its idle level")
    if not EQ_FALL < DATA_VALID < ACCESS_HALVES or not EQ_FALL < ROW_READY < ACCESS_HALVES:
        raise ValueError("data_valid and row_ready must fall inside the access")


def verilog():
    """SystemVerilog parameters of the same table, for the sequencer and its bench."""
    check()
    lines = [
        "// Typed out by mobdram/timing.py from its table; do not edit.",
        f"localparam int ACCESS_HALVES = {ACCESS_HALVES};",
        f"localparam int DATA_VALID_HALF = {DATA_VALID};",
        f"localparam int ROW_READY_HALF = {ROW_READY};",
    ]
    for pin in MACRO_PINS:
        bits = "".join(str(bit) for bit in reversed(levels(pin)))
        lines.append(f"localparam logic [{ACCESS_HALVES - 1}:0] {pin.upper()}_LEVELS = {ACCESS_HALVES}'b{bits};")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the timing table as SystemVerilog parameters.")
    parser.add_argument("output", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        text = verilog()
    except ValueError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
