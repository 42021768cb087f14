"""Known-answer tests of the typed-out bench stimuli."""
import re
from pathlib import Path

import pytest

from mobdram import stimulus, trim


def edge_times(line):
    return [float(t) for t in re.findall(r"(?<![\w.])(\d+(?:\.\d+)?(?:e[+-]?\d+)?)n[ ,)]", line)]


def test_edges_after_a_long_hold_keep_their_place():
    sequence = stimulus.split()
    record = sequence.record()
    read = [r for r in record["reads"] if r["label"] == "split"][0]
    line = [l for l in sequence.spice().splitlines() if l.startswith("bstim_san_en ")][0]
    times = edge_times(line)
    # the first sense enable after the hold rises at the read's own phase, not at the read's start
    after = [t for t in times if t >= read["start_ns"]]
    assert after, "no san_en edge after the hold"
    first = after[0]
    rise = [at for name, at, _ in stimulus.PHASES if name == "san_en"][0]
    assert first == pytest.approx(read["start_ns"] + rise, abs=1e-3)


def test_edges_rise_in_order():
    for build in (stimulus.split, stimulus.trim, stimulus.split_trim):
        for line in build().spice().splitlines():
            if line.startswith(("bstim_", "vpace ")):
                times = edge_times(line)
                assert times == sorted(times), line[:40]


def test_two_changes_within_one_edge_fail():
    sequence = stimulus.SliceSequence(["wl0", "wl1"])
    sequence._set("eq", 0, 10.0)
    with pytest.raises(ValueError):
        sequence._set("eq", 1, 10.05)


def tran_stop_ns(deck):
    """Stop time in ns of the one tran line of a bench deck."""
    scale = {"": 1e9, "m": 1e6, "u": 1e3, "n": 1.0, "p": 1e-3}
    lines = [line.split() for line in deck.splitlines() if line.strip().lower().startswith("tran ")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} tran lines in the deck, expected 1")
    match = re.fullmatch(r"(\d+(?:\.\d+)?(?:e[+-]?\d+)?)(m|u|n|p|)s?", lines[0][2].lower())
    if not match:
        raise ValueError(f"tran stop {lines[0][2]!r} is not a number with a unit")
    return float(match[1]) * scale[match[2]]


def test_tran_stop_reads_its_unit():
    assert tran_stop_ns("x\ntran 1n 1.00233m 0 10u\n") == pytest.approx(1002330.0)
    assert tran_stop_ns("tran 0.5n 370n") == pytest.approx(370.0)
    assert tran_stop_ns("tran 20p 3.87u") == pytest.approx(3870.0)
    for garbled in ("no tran here", "tran 1n", "tran 1n 5x", "tran 1n 1u\ntran 1n 2u"):
        with pytest.raises((ValueError, IndexError)):
            tran_stop_ns(garbled)


def test_the_split_hold_runs_past_its_stimulus():
    record = stimulus.split().record()
    assert tran_stop_ns("\n".join(trim.hold_commands(record))) >= record["stop_ns"]


def test_a_split_search_step_runs_past_its_decision_and_within_its_stimulus():
    record = stimulus.split_trim().record()
    slot, = record["trials"]
    stop = tran_stop_ns("\n".join(trim.gate_commands(1, 0, 0.0, slot, 1.8)))
    assert slot["decide_ns"] < stop <= record["stop_ns"]


def test_a_slot_keeps_the_timing_of_a_row_trial():
    slotted = stimulus.SliceSequence(stimulus.ROW_PINS, slot=True)
    slotted.slot()
    rowed = stimulus.SliceSequence(stimulus.ROW_PINS, slot=True)
    rowed.trial(0, 0.0)
    lines = {line.split()[0]: line.split(" ", 3)[3] for line in slotted.spice().splitlines()[1:]}
    others = {line.split()[0]: line.split(" ", 3)[3] for line in rowed.spice().splitlines()[1:]}
    assert lines["bstim_slot"] == others["bstim_sel0"]
    for pin in ("eq", "san_en", "sap_en", "csl"):
        assert lines[f"bstim_{pin}"] == others[f"bstim_{pin}"]
    assert slotted.record()["trials"][0]["decide_ns"] == rowed.record()["trials"][0]["decide_ns"]


def test_a_sequence_without_a_slot_pin_takes_no_slot():
    with pytest.raises(ValueError):
        stimulus.SliceSequence(stimulus.ROW_PINS).slot()


def test_the_pace_source_has_a_corner_at_the_start_of_every_edge():
    sequence = stimulus.trim()
    starts = {at for edges in sequence.edges.values() for at, _ in edges if at > 0}
    pace = [line for line in sequence.spice().splitlines() if line.startswith("vpace ")]
    assert len(pace) == 1
    corners = edge_times(pace[0])
    assert corners == sorted(set(corners))
    assert set(corners) == starts
    # the source stays at 0 V and so drives nothing
    assert set(re.findall(r"n (\S+?)[ )]", pace[0])) == {"0"}
