import json
import os
import pathlib
import re
import sys

# BATCH RUN OF ONE PATTERN HALF
# Reads the half's record beside its deck and writes the waveforms that the sequencer and the macro
# would give, unless FAKE_MODE asks for a flipped bit, an early stop, an error line, a crash, no table,
# a wordline shut late, a thin data-line split or a compiled sequencer that d_cosim could not open.
mode = os.environ.get("FAKE_MODE", "right")
deck = pathlib.Path(sys.argv[-1])
text = deck.read_text()
half = re.search(r"^wrdata (\w+)\.txt", text, re.M)[1]
record = json.loads(deck.with_suffix(".json").read_text())
stop = float(re.search(r"^tran \S+ (\S+)n$", text, re.M)[1])

if mode == "crash" and half == "inverse":
    sys.exit(2)
if mode == "error" and half == "checkerboard":
    print("Error: no such vector v(dout9)")
if mode == "nothing" and half == "inverse":
    sys.exit(0)
# what the host prints once it has read its stream, or what ngspice prints when d_cosim misses the .vvp
if mode == "unloaded" and half == "checkerboard":
    print("Unable to open input file pattern_checkerboard.vvp")
else:
    print(f"mobdram_host: {len(record['accesses'])} ops from pattern_{half}.hex")

# Access k starts at clock edge 20 + 8 k (50% at 1.3 + 2.5 n ns), and every pin moves 0.65 ns after
# its edge. The selected wordline crosses VPP/2 at the typical corner's row path behind stim_wl_en
# (1.79 ns up, 1.00 ns down) unless FAKE_MODE=late_close holds it open 2 ns longer, past the NMOS
# enable at 4.95 ns. dout moves 9.65 ns into a read and data_valid rises at 11.95 ns.
VDD, VPP = 1.8, 3.3
late = 2.0 if mode == "late_close" else 0.0
changes = []
reads = 0
for index, access in enumerate(record["accesses"]):
    start = 1.3 + 2.5 * (20 + 8 * index)
    pin = start + 0.65
    row = access["address"] // 2
    opened, shut = pin + 1.79, pin + 2.5 + 1.00 + late
    changes += [(pin - 0.05, "eq_pin", VDD), (pin + 0.05, "eq_pin", 0.0), (pin + 17.45, "eq_pin", 0.0), (pin + 17.55, "eq_pin", VDD),
                (pin - 0.05, "stim_wl_en", 0.0), (pin + 0.05, "stim_wl_en", VDD),
                (pin + 2.45, "stim_wl_en", VDD), (pin + 2.55, "stim_wl_en", 0.0),
                (opened - 0.1, f"wl{row}", 0.0), (opened + 0.1, f"wl{row}", VPP),
                (shut - 0.1, f"wl{row}", VPP), (shut + 0.1, f"wl{row}", 0.0),
                (pin + 4.2, "san", 0.0), (pin + 4.4, "san", VDD), (pin + 15.6, "san", VDD), (pin + 15.8, "san", 0.0)]
    word = access["expect"]
    if access["write"]:
        changes.append((pin + 5.0, "dout", word))
        continue
    if mode == "flip" and half == "inverse" and reads == 5:
        word ^= 0x04
    changes += [(pin + 9.0, "dout", word), (start + 11.9, "data_valid", 0.0), (start + 12.0, "data_valid", VDD),
                (start + 20.6, "data_valid", VDD), (start + 20.7, "data_valid", 0.0)]
    # bit 0's data lines part by 200 mV toward the read word (20 mV in one read with FAKE_MODE=thin_split)
    # before the read amplifiers fire 8 ns in
    toward = 1 if (row % 2 == 0) == bool(word & 1) else -1
    half_split = 0.01 if mode == "thin_split" and reads == 7 else 0.1
    changes += [(pin + 7.0, "dl0", 0.9), (pin + 7.5, "dl0", 0.9 + toward * half_split),
                (pin + 7.0, "dlb0", 0.9), (pin + 7.5, "dlb0", 0.9 - toward * half_split),
                (pin + 12.0, "dl0", 0.9 + toward * half_split), (pin + 12.5, "dl0", 0.9),
                (pin + 12.0, "dlb0", 0.9 - toward * half_split), (pin + 12.5, "dlb0", 0.9),
                (pin + 7.9, "sense_b", VDD), (pin + 8.1, "sense_b", 0.0),
                (pin + 14.0, "sense_b", 0.0), (pin + 14.2, "sense_b", VDD)]
    reads += 1
if mode == "short" and half == "checkerboard":
    stop -= 100.0

tracks = {name: [(0.0, 0.0)] for name in ["san", "stim_wl_en", "data_valid", *(f"wl{row}" for row in range(16))]}
tracks.update(eq_pin=[(0.0, VDD)], dl0=[(0.0, 0.9)], dlb0=[(0.0, 0.9)], sense_b=[(0.0, VDD)])
dout = [(0.0, 0)]
for at, name, value in sorted(changes, key=lambda change: change[0]):
    if name == "dout":
        dout.append((at, value))
    else:
        tracks[name].append((at, value))


def level(track, at):
    before = [point for point in track if point[0] <= at]
    after = [point for point in track if point[0] > at]
    t0, v0 = before[-1]
    if not after:
        return v0
    t1, v1 = after[0]
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0)


def clock(at):
    phase = (at - 1.25) % 2.5
    return VDD * min(1.0, phase / 0.1) if phase < 1.25 else VDD * max(0.0, 1.0 - (phase - 1.25) / 0.1)


times = sorted({0.0, stop, *(at for at, _, _ in changes if at < stop), *(at - 0.01 for at, _ in dout[1:] if at < stop),
                *(1.25 + 1.25 * k + offset for k in range(int(stop / 1.25)) for offset in (0.0, 0.1)
                  if 1.25 + 1.25 * k + offset < stop)})
names = ["san", "dl0", "dlb0", "sense_b", "eq_pin", "data_valid", "stim_wl_en"]
header = ("time v(vdd) v(vpp) v(clk) " + " ".join(f"v(xdut.{name})" if name in ("san", "dl0", "dlb0", "sense_b") else f"v({name})"
                                                for name in names)
          + " " + " ".join(f"v(dout{bit})" for bit in range(8)) + " " + " ".join(f"v(xdut.wl{row})" for row in range(16)))
rows = [header]
for at in times:
    value = [v for t, v in dout if t <= at][-1]
    bits = " ".join(f"{VDD * ((value >> bit) & 1):g}" for bit in range(8))
    lines = " ".join(f"{level(tracks[f'wl{row}'], at):.6g}" for row in range(16))
    named = " ".join(f"{level(tracks[name], at):.6g}" for name in names)
    rows.append(f"{at * 1e-9:.12e} {VDD} {VPP} {clock(at):.6g} {named} {bits} {lines}")
(deck.parent / f"{half}.txt").write_text("\n".join(rows) + "\n")
