import json
import os
import pathlib
import re
import sys

# BATCH RUN OF ONE PATTERN HALF
# Reads the half's record beside its deck and writes dout as the record expects, unless FAKE_MODE
# asks for a flipped bit, an early stop, an error line, a crash or no table at all.
mode = os.environ.get("FAKE_MODE", "right")
deck = pathlib.Path(sys.argv[-1])
text = deck.read_text()
half = re.search(r"^wrdata (\w+)\.txt", text, re.M)[1]
record = json.loads(deck.with_suffix(".json").read_text())

if mode == "crash" and half == "inverse":
    sys.exit(2)
if mode == "error" and half == "checkerboard":
    print("Error: no such vector v(dout9)")
if mode == "nothing" and half == "inverse":
    sys.exit(0)

rows = ["time v(vdd) " + " ".join(f"v(dout{bit})" for bit in range(8))]
word = 0
points = [(0.0, 0)]
for index, read in enumerate(record["reads"]):
    word = read["expect"]
    if mode == "flip" and half == "inverse" and index == 5:
        word ^= 0x04
    points.append((read["start_ns"] + 9.0, word))
stop = record["stop_ns"] - (100.0 if mode == "short" and half == "checkerboard" else 0.0)
previous = 0
for at, value in points:
    rows.append(f"{(at - 0.01) * 1e-9:.12e} 1.8 " + " ".join(f"{1.8 * ((previous >> bit) & 1):g}" for bit in range(8)))
    rows.append(f"{at * 1e-9:.12e} 1.8 " + " ".join(f"{1.8 * ((value >> bit) & 1):g}" for bit in range(8)))
    previous = value
rows.append(f"{stop * 1e-9:.12e} 1.8 " + " ".join(f"{1.8 * ((previous >> bit) & 1):g}" for bit in range(8)))
(deck.parent / f"{half}.txt").write_text("\n".join(rows) + "\n")
