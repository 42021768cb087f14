#!/usr/bin/env python3
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

NMOS = dict(W=1, L=0.15)
PMOS_L = 0.2  # pfet_01v8 at L 0.15 leaks about 30 nA/um at ff, 70 C

# widths in um: (nmos, pmos)
INVERTER = (0.5, 1)
DRIVER = (1, 2)
NAND2 = (1, 1)
NAND4 = (2, 1)
SELECT = (2.5, 3)

# The row closes through the PMOS of wl_en's NAND4, the ph driver's NMOS and the PMOS of ph's NAND2,
# so those are widened alone: the close at ss and 0 C came 0.3 ns sooner and the opening did not slow.
ENABLE_PMOS = 4
ENABLE_DRIVER = (2, 4)
ROW_PMOS = 3


class Sheet:
    def __init__(self):
        self.lines = [HEADER.rstrip("\n")]
        self.devices = 0
        self.labels = 0

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, kind, x, y, drain, gate, source, width):
        self.devices += 1
        if kind == "n":
            name, model, length, body = f"MN{self.devices}", "nfet_01v8", NMOS["L"], "vss"
            top, bottom = drain, source
        else:
            name, model, length, body = f"MP{self.devices}", "pfet_01v8", PMOS_L, "vdd"
            top, bottom = source, drain
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
            f"{{name={name} W={width} L={length} nf=1 mult=1 model={model} spiceprefix=X}}"
        )
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y - 30, top, 1)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, body, 1)

    def inverter(self, x, y, out, a, sizes):
        self.mos("p", x, y, out, a, "vdd", sizes[1])
        self.mos("n", x, y + 100, out, a, "vss", sizes[0])

    def nand(self, x, y, out, inputs, sizes, wide=None):
        wide = wide or {}
        for step, a in enumerate(inputs):
            self.mos("p", x + 160 * step, y, out, a, "vdd", wide.get(a, sizes[1]))
        upper = out
        for step, a in enumerate(inputs):
            lower = "vss" if step == len(inputs) - 1 else f"{out}_{step}"
            self.mos("n", x + 160 * step, y + 100 + 100 * step, upper, a, lower, sizes[0])
            upper = lower

    def port(self, kind, x, y, net):
        flip = 0 if kind == "ipin" else 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 {flip} {{name=p{net} lab={net}}}")


def address(bits, code):
    return [f"ra{bit}" if code >> step & 1 else f"rab{bit}" for step, bit in enumerate(bits)]


def schematic():
    sheet = Sheet()

    # address and enable
    sheet.text(0, -400, "ADDRESS AND ENABLE", 0.3)
    for bit in range(4):
        sheet.inverter(200 * bit, -300, f"rab{bit}", f"ra{bit}", INVERTER)
    sheet.inverter(800, -300, "pdb", "pd", INVERTER)

    # predecoders
    sheet.text(0, 0, "PREDECODE RA1 RA0", 0.3)
    for code in range(4):
        x = 500 * code
        sheet.nand(x, 100, f"plb{code}", address((0, 1), code), NAND2)
        sheet.inverter(x + 340, 100, f"pl{code}", f"plb{code}", DRIVER)
    sheet.text(2000, 100, "each predecoded line drives four NAND2 inputs")

    sheet.text(0, 450, "PREDECODE RA3 RA2, GATED BY WL_EN AND PD", 0.3)
    for code in range(4):
        x = 820 * code
        sheet.nand(x, 550, f"phb{code}", address((2, 3), code) + ["wl_en", "pdb"], NAND4, {"wl_en": ENABLE_PMOS})
        sheet.inverter(x + 660, 550, f"ph{code}", f"phb{code}", ENABLE_DRIVER)
    sheet.text(3300, 550, "wl_en enters here, so each of its two pulses moves four gate inputs and one predecoded line, not sixteen rows")
    sheet.text(3300, 590, "pd holds every ph low, so every sel stays low in power-down")

    # one NAND2 and NOR2 per row
    sheet.text(0, 1000, "ROW SELECT", 0.3)
    for row in range(16):
        x, y = 700 * (row % 4), 1100 + 400 * (row // 4)
        sheet.nand(x, y, f"rowb{row}", [f"pl{row % 4}", f"ph{row // 4}"], NAND2, {f"ph{row // 4}": ROW_PMOS})
        sheet.inverter(x + 340, y, f"sel{row}", f"rowb{row}", SELECT)
    sheet.text(2800, 1140, "select NMOS at 2.5 um: on a deselect it also sinks the charge of the driver's shifter node b")
    sheet.text(2800, 1180, "PMOS at L 0.2 keeps the decoder below 100 nA in power-down at ff, 70 C")
    sheet.text(2800, 1220, "select PMOS at 3 um: the larger shifter NMOS of wl_driver would otherwise slow the opening")

    inputs = ["ra0", "ra1", "ra2", "ra3", "wl_en", "pd"]
    for step, net in enumerate(inputs):
        sheet.port("ipin", -400, -300 + 40 * step, net)
    for row in range(16):
        sheet.port("opin", -250, -300 + 40 * row, f"sel{row}")
    sheet.port("iopin", -400, 0, "vdd")
    sheet.port("iopin", -400, 40, "vss")
    return "\n".join(sheet.lines) + "\n"


def symbol():
    left = ["ra0", "ra1", "ra2", "ra3", "wl_en", "pd"]
    right = [f"sel{row}" for row in range(16)]
    supplies = ["vdd", "vss"]
    top, bottom = -340, 340
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -80 {top} 80 {top} {{}}",
        f"L 4 -80 {bottom} 80 {bottom} {{}}",
        f"L 4 -80 {top} -80 {bottom} {{}}",
        f"L 4 80 {top} 80 {bottom} {{}}",
    ]
    pins, names = [], []

    def pin(x, y, net, direction, outward):
        lines.append(f"L 4 {x} {y} {x + outward} {y} {{}}")
        end = x + outward
        pins.append(f"B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
        if outward < 0:
            names.append(f"T {{{net}}} {x + 5} {y - 5} 0 0 0.15 0.15 {{}}")
        else:
            names.append(f"T {{{net}}} {x - 5} {y - 5} 0 1 0.15 0.15 {{}}")

    for step, net in enumerate(left):
        pin(-80, -300 + 40 * step, net, "in", -20)
    for step, net in enumerate(right):
        pin(80, -300 + 40 * step, net, "out", 20)
    for step, net in enumerate(supplies):
        pin(-80, 260 + 40 * step, net, "inout", -20)

    lines += pins + names
    lines.append(f"T {{@symname}} -75 {bottom + 5} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -75 {top - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "row_decoder.sch").write_text(schematic())
    (HERE / "row_decoder.sym").write_text(symbol())
