import pathlib

import numpy as np
import pytest

from mobdram import cosim, requests
from mobdram.waves import WaveformError

ROOT = pathlib.Path(__file__).parent.parent

NS = 1e-9
VDD = 1.8
STEP_NS = 0.01


class Bench:
    """Waveforms of a co-simulated bench: a 2.5 ns clock with 50% crossings at 1.3 + 2.5 k ns, eq falling
    0.65 ns after each start edge, data_valid and dout as each read asks."""

    def __init__(self, record, stop_ns):
        self.record = record
        self.time = np.arange(0.0, stop_ns + STEP_NS / 2, STEP_NS) * NS
        phase = (self.time / NS - 1.3) % 2.5
        self.waves = {"time": self.time, "v(vdd)": np.full_like(self.time, VDD),
                      "v(clk)": np.where(phase < 1.25, VDD, 0.0),
                      "v(eq_pin)": np.full_like(self.time, VDD), "v(data_valid)": np.zeros_like(self.time),
                      "v(xdut.sense_b)": np.full_like(self.time, VDD), "v(xdut.dl0)": np.full_like(self.time, 0.9),
                      "v(xdut.dlb0)": np.full_like(self.time, 0.9),
                      **{f"v(dout{bit})": np.zeros_like(self.time) for bit in range(8)}}

    def low(self, name, start_ns, stop_ns):
        inside = (self.time >= start_ns * NS) & (self.time < stop_ns * NS)
        self.waves[name][inside] = 0.0

    def high(self, name, start_ns, stop_ns):
        inside = (self.time >= start_ns * NS) & (self.time < stop_ns * NS)
        self.waves[name][inside] = VDD

    def word(self, at_ns, word):
        for bit in range(8):
            level = VDD if (word >> bit) & 1 else 0.0
            self.waves[f"v(dout{bit})"][self.time >= at_ns * NS] = level


def edge(k):
    return 1.3 + 2.5 * k


def played(stream, settle_ns=(9.0,), valid_ns=11.95, first=20, split_mv=200.0):
    """Every access 8 cycles after the last, from clock edge `first`; read i settles dout settle_ns[i]
    after its start edge and raises data_valid valid_ns after it."""
    record = stream.record()
    bench = Bench(record, edge(first + 8 * len(record["accesses"]) + 4))
    previous, reads = 0, 0
    for index, access in enumerate(record["accesses"]):
        start = edge(first + 8 * index)
        bench.low("v(eq_pin)", start + 0.65, start + 17.5 + 0.65)
        if not access["write"]:
            bench.word(start + settle_ns[min(reads, len(settle_ns) - 1)], access["expect"])
            bench.high("v(data_valid)", start + valid_ns, start + 20.65)
            # bit 0's lines part toward the read word before the amplifier fires at 8 ns
            toward = 1 if ((access["address"] // 2) % 2 == 0) == bool(access["expect"] & 1) else -1
            inside = (bench.time >= (start + 7.0) * NS) & (bench.time < (start + 12.0) * NS)
            bench.waves["v(xdut.dl0)"][inside] = 0.9 + toward * split_mv / 2000
            bench.waves["v(xdut.dlb0)"][inside] = 0.9 - toward * split_mv / 2000
            bench.low("v(xdut.sense_b)", start + 8.0, start + 14.0)
            reads += 1
        else:
            bench.word(start + 5.0, access["expect"])
    return bench


def two_reads():
    stream = requests.Requests()
    stream.write(0, 0x00)
    stream.write(1, 0xFF)
    # dout then holds 0xFF, so each timed read must move it
    stream.read(0, "timed")
    stream.read(1, "timed")
    return stream


# LOG

@pytest.mark.parametrize("line", ["/tmp/x.vvp: Unable to open input file.",
                                  "Instance: aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.",
                                  "mobdram_host: ERROR: cannot open the stream /tmp/x.hex"])
def test_a_sequencer_that_did_not_load_fails(line):
    with pytest.raises(WaveformError):
        cosim.check_log(f"mobdram_host: 18 ops from x.hex\n{line}\n")


def test_a_loaded_sequencer_passes_and_an_empty_log_fails():
    cosim.check_log("Circuit: mobdram access\nmobdram_host: 18 ops from /b/access.hex\n")
    with pytest.raises(WaveformError):
        cosim.check_log("")
    with pytest.raises(WaveformError):
        cosim.check_log("Circuit: mobdram access\n")


# ACCESS

def test_read_time_runs_from_the_start_edge_to_data_valid():
    bench = played(two_reads(), settle_ns=(9.0,), valid_ns=11.95)
    figures = cosim.access(bench.waves, bench.record)
    assert figures["read_ns"] == pytest.approx(11.95, abs=0.02)
    assert figures["valid_margin_ns"] == pytest.approx(2.95, abs=0.02)
    assert figures["dl_split_mv"] == pytest.approx(200.0, abs=1.0)


def test_a_split_against_the_word_is_negative():
    bench = played(two_reads(), split_mv=-30.0)
    assert cosim.access(bench.waves, bench.record)["dl_split_mv"] == pytest.approx(-30.0, abs=1.0)


@pytest.mark.parametrize("settle", [(9.0, 10.5), (10.5, 9.0)])
def test_the_slower_read_sets_the_margin_in_either_order(settle):
    bench = played(two_reads(), settle_ns=settle)
    assert cosim.access(bench.waves, bench.record)["valid_margin_ns"] == pytest.approx(1.45, abs=0.02)


def test_data_valid_before_dout_settles_fails():
    bench = played(two_reads(), settle_ns=(12.5,))
    with pytest.raises(WaveformError):
        cosim.access(bench.waves, bench.record)


def test_a_missing_data_valid_fails():
    bench = played(two_reads())
    bench.waves["v(data_valid)"][:] = 0.0
    with pytest.raises(WaveformError):
        cosim.accesses(bench.waves, bench.record, VDD)


def test_an_access_missing_from_the_waveform_fails():
    bench = played(two_reads())
    bench.waves["v(eq_pin)"][:] = VDD
    with pytest.raises(WaveformError):
        cosim.accesses(bench.waves, bench.record, VDD)


def test_bit_errors_count_a_wrong_word_at_data_valid():
    stream = two_reads()
    bench = played(stream)
    assert cosim.bit_errors(bench.waves, bench.record, VDD) == 0
    stream.accesses[3]["expect"] = 0xF0
    assert cosim.bit_errors(bench.waves, stream.record(), VDD) == 4


# ENERGY

def test_energy_divides_by_the_data_valid_pulses():
    stream = requests.Requests()
    stream.write(0, 0x00)
    stream.write(1, 0xFF)
    for address in (0, 1, 0, 1):
        stream.read(address, "energy")
    bench = played(stream)
    # 1 mA from 1.8 V throughout: 36 pJ per 20 ns access
    bench.waves.update({"v(vpp)": np.full_like(bench.time, 3.3), "i(vdd)": np.full_like(bench.time, -1e-3),
                        "i(vpp)": np.zeros_like(bench.time)})
    figures = cosim.energy(bench.waves, bench.record)
    assert figures["reads"] == 4
    assert figures["read_pj"] == pytest.approx(36.0, rel=0.01)


def test_rows_and_records_of_the_streams_agree():
    access = requests.access().record()
    assert len([read for read in access["reads"] if read["label"] == "timed"]) == 8
    assert requests.access().hex().splitlines()[-1] == "00000000"
    with pytest.raises(ValueError):
        requests.Requests().read(3)


# STREAMS AGAINST THE DECKS

DECKS = {"access": "benches/access.sp", "wake": "benches/wake.sp", "restore": "benches/restore.sp",
         "powerdown": "benches/powerdown.sp", "energy": "benches/energy.sp"}


def tran_stop_ns(path):
    import re
    stop = re.search(r"^tran \S+ (\S+)$", (ROOT / path).read_text(), re.M)[1]
    scale = {"n": 1.0, "u": 1e3}[stop[-1]]
    return float(stop[:-1]) * scale


@pytest.mark.parametrize("bench", sorted(DECKS))
def test_each_deck_runs_as_long_as_its_stream(bench):
    assert tran_stop_ns(DECKS[bench]) == pytest.approx(requests.BENCHES[bench]().stop_ns())


@pytest.mark.parametrize("bench", sorted(requests.BENCHES))
def test_the_host_finishes_each_stream_before_the_transient_ends(bench, tmp_path):
    # the sequencer and host in Icarus alone, against the behavioural macro
    import shutil
    import subprocess
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the PATH")
    stream = requests.BENCHES[bench]()
    (tmp_path / "stream.hex").write_text(stream.hex())
    compiled = tmp_path / "tb.vvp"
    sources = ["tb/tb_cosim.sv", "tb/mobdram_cosim.sv", "tb/mobdram_host.sv", "tb/mobdram_model.sv", "rtl/mobdram_seq.sv"]
    subprocess.run(["iverilog", "-g2012", "-I", "rtl", "-P", f'tb_cosim.STREAM="{tmp_path / "stream.hex"}"',
                    "-o", str(compiled), *sources], cwd=ROOT, check=True)
    printed = subprocess.run(["vvp", "-n", str(compiled)], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    done = [float(line.split()[-1]) for line in printed.splitlines() if line.startswith("cosim: done at")]
    assert done, printed[-500:]
    # the bench clock's edges sit 0.05 ns later than the Icarus bench's, and the last access must end inside
    assert done[0] + 5.0 < stream.stop_ns()
    assert "model_failures = 0" in printed


# BENCH CLOCK

def test_the_bench_clock_has_a_breakpoint_just_past_each_crossing():
    text = requests.clock(5.0)
    pace = [line for line in text.splitlines() if line.startswith("vclock_pace ")][0]
    times = [float(word[:-1]) for word in pace.split("(")[1].rstrip(")").split()[2::2]]
    # each edge's start, then 1 ps past its 50% crossing, for both edges of every cycle
    assert times == pytest.approx([1.25, 1.301, 2.5, 2.551, 3.75, 3.801, 5.0, 5.051])
    # the source itself crosses half VDD 0.05 ns into each edge, rising at 1.3 ns
    assert "((time-2.5n*floor(time/2.5n))-1.25n)/0.1n" in text


# WAKE, RESTORE AND POWER-DOWN

def slept():
    """Two words written, then a sleep, then the first read after it."""
    stream = requests.Requests()
    stream.write(0, 0x00)
    stream.write(1, 0xFF)
    stream.idle(5.0)
    stream.sleep(50.0)
    stream.read(0, "wake")
    return stream


def wake_bench(release_ns=150.0, vblp=(0.87, 0.9), word=None):
    """The host's sleep from 130 ns to release_ns (50% crossings), the wake read at clock edge 64, and
    VBLP ramping from vblp[0] at the release to vblp[1] at the read's start edge."""
    stream = slept()
    record = stream.record()
    bench = Bench(record, edge(76))
    for index, first in enumerate((20, 28, 64)):
        start = edge(first)
        bench.low("v(eq_pin)", start + 0.65, start + 18.15)
        access = record["accesses"][index]
        if access["write"]:
            bench.word(start + 5.0, access["expect"])
        else:
            bench.word(start + 9.0, access["expect"] if word is None else word)
            bench.high("v(data_valid)", start + 11.95, start + 20.65)
    sleep = np.zeros_like(bench.time)
    sleep[(bench.time >= 130.0 * NS) & (bench.time < release_ns * NS)] = VDD
    bench.waves["v(sleep)"] = sleep
    bench.waves["v(xdut.vblp)"] = np.interp(bench.time, [0.0, release_ns * NS, edge(64) * NS],
                                            [vblp[0], vblp[0], vblp[1]])
    return bench, record


def test_wake_runs_from_the_release_edge_to_data_valid():
    bench, record = wake_bench()
    figures = cosim.wake(bench.waves, record)
    # sleep falls at 150 ns, after the clock edge at 148.8 ns; data_valid rises 11.95 ns after edge 64
    assert figures["wake_ns"] == pytest.approx(edge(64) + 11.95 - edge(59), abs=0.02)
    assert figures["vblp_error_mv"] == pytest.approx(0.0, abs=0.5)
    assert figures["sleep_drift_mv"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("low, error", [(0.8, -100.0), (0.95, 50.0)])
def test_wake_reports_the_reference_error_with_its_sign(low, error):
    bench, record = wake_bench(vblp=(0.87, low))
    assert cosim.wake(bench.waves, record)["vblp_error_mv"] == pytest.approx(error, abs=0.5)


def test_a_wrong_word_after_the_wake_fails():
    bench, record = wake_bench(word=0xFF)
    with pytest.raises(WaveformError):
        cosim.wake(bench.waves, record)


def test_a_read_that_follows_no_sleep_is_not_a_wake():
    with pytest.raises(WaveformError):
        bench = played(two_reads())
        bench.waves["v(sleep)"] = np.zeros_like(bench.time)
        bench.waves["v(xdut.vblp)"] = np.full_like(bench.time, 0.9)
        cosim.wake(bench.waves, bench.record)


def restored(close_ns):
    """A stored 1 read from row 0; row_ready rises 17.5 ns after its start edge, the line shuts at close_ns."""
    stream = requests.Requests()
    stream.write(0, 0xFF)
    stream.write(1, 0x00)
    stream.read(0, "restore")
    bench = played(stream)
    start = edge(20 + 16)
    ready = np.zeros_like(bench.time)
    ready[(bench.time >= (start + 18.2) * NS) & (bench.time < (start + 20.65) * NS)] = VDD
    bench.waves["v(row_ready)"] = ready
    bench.waves["v(xdut.wl0)"] = np.where(bench.time < (start + close_ns) * NS, 3.3, 0.0)
    bench.waves["v(xdut.wl1)"] = np.zeros_like(bench.time)
    bench.waves["v(xdut.xcol0.xc0_sn)"] = np.interp(bench.time, [start * NS, (start + 15.0) * NS], [0.9, 1.9])
    bench.waves["v(xdut.xcol0.xc1_sn)"] = np.zeros_like(bench.time)
    return bench


def test_restore_reads_the_cell_when_row_ready_rises():
    bench = restored(close_ns=17.0)
    assert cosim.restore(bench.waves, bench.record)["stored_high_v"] == pytest.approx(1.9, abs=1e-3)


def test_restore_fails_while_the_wordline_is_open():
    bench = restored(close_ns=19.0)
    with pytest.raises(WaveformError):
        cosim.restore(bench.waves, bench.record)


def test_powerdown_averages_both_supplies_with_their_sign():
    stream = requests.Requests()
    stream.write(0, 0x00)
    stream.idle(5.0)
    stream.sleep(1000.0)
    stream.read(0)
    record = stream.record()
    bench = Bench(record, edge(460))
    for access, first in zip(record["accesses"], (20, 440)):
        start = edge(first)
        bench.low("v(eq_pin)", start + 0.65, start + 18.15)
        bench.word(start + 9.0, access["expect"])
        if not access["write"]:
            bench.high("v(data_valid)", start + 11.95, start + 20.65)
    pd = np.zeros_like(bench.time)
    pd[(bench.time >= 80.0 * NS) & (bench.time < 1080.0 * NS)] = VDD
    sleep = np.zeros_like(bench.time)
    sleep[(bench.time >= 78.0 * NS) & (bench.time < 1078.0 * NS)] = VDD
    # the sources deliver 0.3 uA and 0.1 uA in the window, so their own currents are negative
    inside = (bench.time > 570.0 * NS) & (bench.time < 1080.0 * NS)
    bench.waves.update({"v(pd)": pd, "v(sleep)": sleep, "i(vdd)": np.where(inside, -0.3e-6, -5e-6),
                        "i(vpp)": np.where(inside, -0.1e-6, -1e-6)})
    assert cosim.powerdown(bench.waves, record)["supply_ua"] == pytest.approx(0.4, rel=0.02)


def test_an_odd_row_takes_its_split_from_dlb():
    stream = requests.Requests()
    stream.write(2, 0x00)
    stream.write(3, 0xFF)
    stream.read(2, "timed")                    # row 1, whose cells sit on BLB
    bench = played(stream, split_mv=150.0)
    assert cosim.access(bench.waves, bench.record)["dl_split_mv"] == pytest.approx(150.0, abs=1.0)


def test_a_read_whose_amplifier_never_fires_fails():
    bench = played(two_reads())
    bench.waves["v(xdut.sense_b)"][:] = VDD
    with pytest.raises(WaveformError):
        cosim.access(bench.waves, bench.record)
