"""Known-answer tests of the typed-out bench stimuli."""
import re

import pytest

from mobdram import stimulus


def edge_times(line):
    return [float(t) for t in re.findall(r"(?<![\w.])(\d+(?:\.\d+)?(?:e[+-]?\d+)?)n ", line)]


def test_edges_after_a_long_hold_keep_their_place():
    sequence = stimulus.split()
    record = sequence.record()
    read = [r for r in record["reads"] if r["label"] == "split"][0]
    line = [l for l in sequence.spice().splitlines() if l.startswith("vstim_san_en ")][0]
    times = edge_times(line)
    # the first sense enable after the hold rises at the read's own phase, not at the read's start
    after = [t for t in times if t >= read["start_ns"]]
    assert after, "no san_en edge after the hold"
    first = after[0]
    rise = [at for name, at, _ in stimulus.PHASES if name == "san_en"][0]
    assert first == pytest.approx(read["start_ns"] + rise, abs=1e-3)


def test_edges_rise_in_order():
    for build in stimulus.BENCHES.values():
        for line in build().spice().splitlines():
            if line.startswith("vstim_"):
                times = edge_times(line)
                assert times == sorted(times), line[:40]


def test_two_changes_within_one_edge_fail():
    sequence = stimulus.SliceSequence(["wl0", "wl1"])
    sequence._set("eq", 0, 10.0)
    with pytest.raises(ValueError):
        sequence._set("eq", 1, 10.05)
