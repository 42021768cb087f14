import os
import re
import sys

# PIPE SESSION OF THE READ AMPLIFIER SEARCH
# The pair differential at the fire edge is 0.98 of the injected one, and the outputs split by 1.5 V
# outside a window of +-2 mV about FAKE_TRIP; FAKE_MODE garbles one answer.
trip = float(os.environ["FAKE_TRIP"])
mode = os.environ.get("FAKE_MODE", "amplifier")
injected = 0.0

for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "quit":
        break
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "alterparam":
        injected = float(words[1].split("=")[1])
    elif words[:2] == ["meas", "tran"]:
        name = words[2]
        kind = re.fullmatch(r"(fired|decided)_\d+", name)[1]
        differential = 0.98 * injected
        away = differential - trip
        value = differential * 1e-3 if kind == "fired" else (1.5 if away > 0 else -1.5) if abs(away) > 2.0 else away * 0.1
        if mode == "nan" and kind == "decided":
            print(f"{name} = nan", flush=True)
        elif mode == "failed" and kind == "fired":
            print(f"Error: measure  {name}  when : out of interval", flush=True)
        elif mode == "backwards" and kind == "decided":
            print(f"{name:<20}=  {-value:e}", flush=True)
        else:
            print(f"{name:<20}=  {value:e}", flush=True)
