import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from mobdram import stimulus  # noqa: E402

trips = [float(value) for value in os.environ["FAKE_TRIPS"].split(",")]
mode = os.environ.get("FAKE_MODE", "latch")
deck = sys.argv[-1]
levels = {}
listings = 0

# SPLIT READS
# the split toward the stored value is 300 mV on row 0 and 5 mV more on each row after it
SPLIT_MV = {row: 300.0 + 5.0 * row for row in range(16)}


def write_hold(path):
    # VBLP sits 12 mV below half VDD from the hold on
    lines = ["time v(vdd) v(san_en) v(bl) v(blb) v(vblp)", "0 1.8 0 0.9 0.9 0.888"]
    for read in stimulus.split().record()["reads"]:
        if read["label"] != "split":
            continue
        row, start = read["row"], read["start_ns"]
        toward = 1 if (row % 2 == 0) == bool(read["expect"]) else -1
        half = toward * SPLIT_MV[row] / 2000
        for at, sense, bl, blb in [(1.0, 0, 0.9, 0.9), (2.0, 0, 0.9 + half, 0.9 - half),
                                   (3.7, 0, 0.9 + half, 0.9 - half), (3.8, 1.8, 0.9 + half, 0.9 - half),
                                   (16.0, 1.8, 0.9 + half, 0.9 - half), (17.0, 0, 0.9, 0.9)]:
            lines.append(f"{(start + at) * 1e-9:.15e} 1.8 {sense} {bl} {blb} 0.888")
    if mode == "short_hold":
        lines = lines[:40]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def listing(kind, parameter):
    global listings
    listings += 1
    names = {"m": ["m.xs.xsa.xmn1", "m.xs.xsa.xmn2", "m.xs.xc0.xm1"], "c": ["c.xs.xc0.c1", "cbl"], "r": ["rdl"]}[kind]
    values = {"m": [0.00312, -0.00107, 0.0214], "c": [4.1e-14, 9e-15], "r": [500.0]}[kind]
    if mode == "redraw" and "trim" in deck or mode == "drift" and listings > 3:
        values = [value * 1.5 for value in values]
    print(" BSIM4v5: Berkeley Short Channel IGFET Model-4" if kind == "m" else " Fixed device")
    print("     device " + " ".join(names))
    print("      model " + " ".join("x" for _ in names))
    print(f"{parameter:>11} " + " ".join(f"{value:g}" for value in values), flush=True)


for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "quit":
        break
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "show":
        listing(words[1], words[3])
    elif words[0] == "alterparam":
        name, value = words[1].split("=")
        levels[name] = float(value)
    elif words[0] == "alter":
        name, value = words[2].split("=")
        levels[f"{words[1]}.{name}"] = float(value)
    elif words[0] == "tran" and mode == "crash":
        sys.exit(3)
    elif words[0] == "wrdata":
        write_hold(words[1])
    elif words[:2] == ["meas", "tran"]:
        name = words[2]
        kind, row, _ = re.fullmatch(r"(fired|decided)(\d+)_(\d+)", name).groups()
        row = int(row)
        if f"trim{row}_mv" in levels:
            injected = levels[f"trim{row}_mv"]
        else:
            if levels.get(f"esel{row}.gain") != 1 or levels.get(f"esel{1 - row}.gain") != 0:
                raise SystemExit(f"row {row} measured without its gate")
            injected = levels.get("vtrim_dl.dc", 0.0) * 2000

        # pair differential at san_en 0.94 of the injected one less 29 mV, decided outside +-5.5 mV of the trip
        differential = 0.94 * injected - 29.0
        away = differential - trips[row]
        value = differential * 1e-3 if kind == "fired" else (1.5 if away > 0 else -1.5) if abs(away) > 5.5 else away * 0.1

        if mode == "nan" and kind == "decided":
            print(f"{name} = nan", flush=True)
        elif mode == "failed" and kind == "fired":
            print(f"Error: measure  {name}  when : out of interval", flush=True)
            print(f" {line.strip()} failed!", flush=True)
        elif mode == "garbled" and kind == "fired":
            print(f"{name} = 1.2.3e-03", flush=True)
        elif mode == "silent" and kind == "decided":
            pass
        elif mode == "chatty":
            while True:
                print("warning: the same line again", flush=True)
        else:
            print(f"{name:<20}=  {value:e}", flush=True)
