import argparse
import pathlib
import sys

from mobdram import measure, stimulus
from mobdram.trim import Ngspice, TripSearch, bench_arguments, read_values, search, start, write_trials
from mobdram.waves import WaveformError

FIXTURE = ["benches/drivers.spice", "benches/readamp.spice"]
TITLE = "mobdram read amplifier: trim search of the data-line differential that balances the amplifier of one bit"
BRACKET_MV = 0.5
SPAN_MV = 16.0
STEP_NS = 0.05

# the tolerances of the slice's offset search, whose bracket is also 0.5 mV
OPTIONS = ".option reltol=1e-4 vntol=1e-7 abstol=1e-13"


def deck_text(header, netlist, root):
    includes = [header, netlist, *(root / name for name in FIXTURE)]
    lines = [TITLE, *(f'.include "{path}"' for path in includes), ".param trim_mv=0", OPTIONS,
             ".save v(sense_b) v(dl) v(dlb) v(xwd.out) v(xwd.out_b)", stimulus.read_amplifier().spice()]
    return "\n".join([*lines, ".end"]) + "\n"


def step_commands(step, injected, vdd):
    # each step names its measures afresh, since a failed meas would leave an older value under its name
    decide = stimulus.READ_AMPLIFIER_DECIDE_NS
    return [f"alterparam trim_mv={injected:.9g}", "reset", f"tran {STEP_NS:g}n {decide + 0.5:g}n",
            "let pair = v(dl)-v(dlb)", "let outputs = v(xwd.out)-v(xwd.out_b)",
            f"meas tran fired_{step} find pair when v(sense_b)={vdd / 2:g} fall=1",
            f"meas tran decided_{step} find outputs at={decide:g}n", "destroy all"]


def runner(session, vdd):
    def run(step, probes):
        (row, injected), = probes.items()
        found = read_values(session.run(step_commands(step, injected, vdd)), [f"fired_{step}", f"decided_{step}"])
        return {row: (found[f"fired_{step}"] * 1e3, measure.side(found[f"decided_{step}"], vdd))}
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset of the read amplifier of one bit, one corner and sample.")
    arguments = bench_arguments(parser, argv)
    folder = arguments.folder

    searches = {0: TripSearch(span_mv=SPAN_MV, bracket_mv=BRACKET_MV)}
    try:
        deck = folder / "readamp.sp"
        deck.write_text(deck_text(arguments.header, arguments.netlist, pathlib.Path.cwd()))
        with Ngspice(deck, folder / "readamp.log") as session:
            start(session)
            trip = search(runner(session, arguments.vdd), searches)[0]
    except (WaveformError, OSError) as error:
        print(f"readamp: {error}", file=sys.stderr)
        return 1
    finally:
        write_trials(folder / "trials.txt", searches)
    print(f"offset_mv = {trip:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
