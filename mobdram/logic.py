import argparse
import os
import pathlib
import re
import subprocess
import sys

from mobdram import timing

ROOT = pathlib.Path(__file__).resolve().parent.parent
TIMING_SVH = ROOT / "rtl" / "mobdram_timing.svh"
RTL = ROOT / "rtl" / "mobdram_seq.sv"

BENCHES = {
    "seq": {"top": "tb_seq", "sources": ["tb/tb_seq.sv", "tb/mobdram_model.sv"], "figure": "failures"},
    "reset": {"top": "tb_reset", "sources": ["tb/tb_reset.sv"], "figure": "unknown_outputs"},
}


class BenchError(Exception):
    pass


def check_timing(svh=TIMING_SVH):
    """The RTL's parameters must be the table's: a stale copy would judge an old timing."""
    wanted = timing.verilog()
    if not svh.exists() or svh.read_text() != wanted:
        raise BenchError(f"{svh} is not the timing table of mobdram/timing.py: run make rtl")


def figure_lines(text, name):
    """Values printed as 'name = number' on a line of their own."""
    return [float(m.group(1)) for m in re.finditer(rf"^{name} = (-?[0-9.eE+-]+)\s*$", text, re.M)]


def run(bench, out, rtl=RTL, timeout=600):
    spec = BENCHES[bench]
    out.mkdir(parents=True, exist_ok=True)
    check_timing()
    vvp = out / f"{spec['top']}.vvp"
    sources = [str(ROOT / s) for s in spec["sources"]] + [str(rtl)]
    compile_cmd = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", spec["top"], "-o", str(vvp), *sources]
    done = subprocess.run(compile_cmd, cwd=out, capture_output=True, text=True)
    (out / f"{spec['top']}.compile.log").write_text(done.stdout + done.stderr)
    if done.stdout or done.stderr:
        print(done.stdout + done.stderr, end="")
    if done.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed on {spec['top']} (exit {done.returncode})")
    try:
        sim = subprocess.run(["vvp", "-n", str(vvp)], cwd=out, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{spec['top']} ran past {timeout} s") from error
    log = sim.stdout + sim.stderr
    (out / f"{spec['top']}.log").write_text(log)
    print(log, end="")
    if sim.returncode != 0:
        raise BenchError(f"vvp exited {sim.returncode} on {spec['top']}")
    values = figure_lines(sim.stdout, spec["figure"])
    if len(values) != 1:
        raise BenchError(f"{spec['top']} printed {len(values)} lines of {spec['figure']}, not one")
    return values[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile and run one of the sequencer's Icarus benches.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", type=pathlib.Path, default=None, help="run folder (default $SIGNOFF_DIR or build/seq)")
    parser.add_argument("--rtl", type=pathlib.Path, default=RTL, help="the sequencer's source")
    parser.add_argument("--check", action="store_true", help="exit 1 when the figure is not 0 (make seq)")
    arguments = parser.parse_args(argv)
    out = arguments.out or pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq")
    try:
        value = run(arguments.bench, out.resolve(), arguments.rtl.resolve())
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    if arguments.check and value != 0:
        print(f"logic: {BENCHES[arguments.bench]['figure']} = {value:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
