"""The co-simulation's host (tb/mobdram_host.sv) and top (tb/mobdram_cosim.sv), played in Icarus by
tb/tb_cosim.sv against the macro model, without ngspice."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CLOCK_NS = 2.5
SOURCES = ["tb/tb_cosim.sv", "tb/mobdram_cosim.sv", "tb/mobdram_host.sv", "tb/mobdram_model.sv", "rtl/mobdram_seq.sv"]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")


def word(op, addr=0, data=0, count=0):
    return f"{(op << 28) | (addr << 16) | data | count:08x}"


def play(tmp_path, lines, stream_name="stream.hex"):
    stream = tmp_path / stream_name
    if lines is not None:
        stream.write_text("\n".join(lines) + "\n")
    vvp = tmp_path / "tb_cosim.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "tb_cosim",
                    "-P", f'tb_cosim.STREAM="{stream}"', "-o", str(vvp), *[str(ROOT / s) for s in SOURCES]],
                   check=True, cwd=tmp_path)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True, cwd=tmp_path)
    return done.stdout


def events(out):
    found = []
    for line in out.splitlines():
        match = re.match(r"cosim: (write|read|data) (\d+) ([0-9a-fx]+) at ([0-9.]+)", line)
        if match:
            found.append((match.group(1), int(match.group(2)), match.group(3), float(match.group(4))))
    return found


def test_a_stream_plays_in_order_with_sleep_and_idle(tmp_path):
    out = play(tmp_path, [
        "// writes, reads, an idle, a sleep, reads again",
        word(1, 3, 0x5A), word(1, 4, 0xA5), word(2, 3), word(2, 4),
        word(3, count=4), word(4, count=8), word(2, 3), word(2, 4), word(0),
        word(2, 7),                       # after the end: never issued
    ])
    assert "model_failures = 0" in out
    seen = events(out)
    accesses = [(kind, addr) for kind, addr, _, _ in seen if kind != "data"]
    assert accesses == [("write", 3), ("write", 4), ("read", 3), ("read", 4), ("read", 3), ("read", 4)]
    assert [(addr, data) for kind, addr, data, _ in seen if kind == "data"] == [(3, "5a"), (4, "a5"), (3, "5a"), (4, "a5")]
    starts = [at for kind, _, _, at in seen if kind != "data"]
    # back to back: each access starts where the last one ends
    assert starts[1] - starts[0] == pytest.approx(20.0)
    sleep_from = float(re.search(r"sleep from ([0-9.]+)", out).group(1))
    sleep_to = float(re.search(r"sleep to ([0-9.]+)", out).group(1))
    assert sleep_to - sleep_from == pytest.approx(8 * CLOCK_NS)
    # the idle of 4 cycles and the sleep both wait for the fourth access to end
    assert sleep_from - (starts[3] + 20.0) >= 4 * CLOCK_NS
    # after the sleep the read waits for the wake count, then starts where awake rises
    awake = [float(t) for t in re.findall(r"awake at ([0-9.]+)", out)]
    assert starts[4] == pytest.approx(awake[-1])
    assert "cosim: done" in out


def test_a_missing_stream_is_reported(tmp_path):
    out = play(tmp_path, None, "no_such_stream.hex")
    assert "mobdram_host: ERROR: cannot open the stream" in out
    assert events(out) == []


def test_an_unknown_op_stops_the_host(tmp_path):
    out = play(tmp_path, [word(1, 1, 0x11), word(9), word(2, 1)])
    assert "mobdram_host: ERROR: op 9" in out
    assert [kind for kind, _, _, _ in events(out) if kind != "data"] == ["write"]
