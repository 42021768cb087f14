#!/usr/bin/env python3
import pathlib
import sys

ROWS = 16
COLUMNS = 16
BITS = 8

WIRE_FF = {
    "data_line": 40,
    "column_select": 20,
    "vblp": 100,
    "periphery": 15,
    "power_down": 60,
    "row_select": 5,
}


def lines():
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    selects = " ".join(f"sel{row}" for row in range(ROWS))
    din = " ".join(f"din{bit}" for bit in range(BITS))
    dout = " ".join(f"dout{bit}" for bit in range(BITS))

    yield "* mobdram: 16 x 16 1T1C array with its periphery"
    yield "* Typed out by netlist/gen_mobdram.py; edit the script, not this file."
    yield ""
    yield ".subckt mobdram vdd vpp vss pd eq ra0 ra1 ra2 ra3 wl_en san_en sap_en wlb_en csl_en ca we"
    yield f"+ {din}"
    yield f"+ {dout}"

    yield ""
    yield "* PIN BUFFERS"
    yield ("xctl pd eq san_en sap_en wl_en wlb_en csl_en we ca ra0 "
           "pdi eqi eqb san sapb wli wlbi csli wei cai ra0i vdd vss ctrl_buffer")

    yield ""
    yield "* ROW PATH"
    yield f"xdec ra0i ra1 ra2 ra3 wli pdi {selects} vdd vss row_decoder"
    for row in range(ROWS):
        yield f"xwld{row} sel{row} pdi idle{row} wl{row} vrow{row} vpp vdd vss wl_driver"
        yield f"xwlb{row} sel{row} wlbi wl{row} idle{row} vrow{row} vpp vdd vss wl_boost"

    yield ""
    yield "* BITLINE REFERENCE"
    yield "xvhalf pdi vblp vdd vss vhalf_gen"

    yield ""
    yield "* COLUMNS"
    for column in range(COLUMNS):
        bit, word = divmod(column, 2)
        select = "csl_odd" if word else "csl_even"
        yield (f"xcol{column} {wordlines} bl{column} blb{column} eqi eqb san sapb {select} "
               f"dl{bit} dlb{bit} vblp vdd vss column_slice")

    yield ""
    yield "* DATA PATH"
    yield "xcd csli wei cai pdi csl_even csl_odd dl_idle dl_busy sense_b vdd vss column_decoder"
    for bit in range(BITS):
        yield (f"xwd{bit} din{bit} dout{bit} dl{bit} dlb{bit} wei ra0i dl_idle dl_busy sense_b vblp "
               f"vdd vss write_driver")

    yield ""
    # The drawn slices carry the wordlines and the lines that cross the array (eqi, eqb, san, sapb),
    # so only the routes outside the array are estimated here.
    yield "* ESTIMATED WIRE LOADS"
    for row in range(ROWS):
        yield f"csel{row} sel{row} vss {WIRE_FF['row_select']}f"
    yield f"cvblp vblp vss {WIRE_FF['vblp']}f"
    for bit in range(BITS):
        yield f"cdl{bit} dl{bit} vss {WIRE_FF['data_line']}f"
        yield f"cdlb{bit} dlb{bit} vss {WIRE_FF['data_line']}f"
    for net in ("csl_even", "csl_odd", "dl_idle", "dl_busy", "sense_b"):
        yield f"c{net} {net} vss {WIRE_FF['column_select']}f"
    for net in ("wli", "wlbi", "csli", "wei", "cai", "ra0i"):
        yield f"c{net} {net} vss {WIRE_FF['periphery']}f"
    yield f"cpdi pdi vss {WIRE_FF['power_down']}f"
    yield ".ends mobdram"


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).with_name("mobdram.spice"))
    target.write_text("\n".join(lines()) + "\n")


if __name__ == "__main__":
    main()
