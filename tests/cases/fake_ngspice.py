import os
import re
import sys

trips = [float(value) for value in os.environ["FAKE_TRIPS"].split(",")]
mode = os.environ.get("FAKE_MODE", "latch")
levels = {}

for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "quit":
        break
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "alterparam":
        name, value = words[1].split("=")
        levels[name] = float(value)
    elif words[0] == "tran" and mode == "crash":
        sys.exit(3)
    elif words[:2] == ["meas", "tran"]:
        name = words[2]
        kind, row, _ = re.fullmatch(r"(fired|decided)(\d+)_(\d+)", name).groups()
        row = int(row)

        # pair differential at san_en 0.94 of the injected one less 29 mV, decided outside +-5.5 mV of the trip
        differential = 0.94 * levels.get(f"trim{row}_mv", 0.0) - 29.0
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
        else:
            print(f"{name:<20}=  {value:e}", flush=True)
