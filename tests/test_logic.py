import importlib.util
from pathlib import Path

import numpy as np
import pytest

from waitune_meas.logic import RTL, read_count, run, simulate, write_events
from waitune_meas.waveform import MeasurementError

POST_ONES = Path(__file__).resolve().parent.parent / "benches" / "post_ones.py"


def post_ones():
    spec = importlib.util.spec_from_file_location("post_ones", POST_ONES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# COUNTS PRINTED BY ICARUS

def test_count_is_read():
    output = "FAIL at 10 ps: busy\nchecks = 36\nfailures = 3\n"
    assert read_count(output, "failures") == 3
    assert read_count(output, "checks") == 36


@pytest.mark.parametrize("output", [
    "",
    "checks = 36\n",
    "failures = 3\nfailures = 0\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures =\n",
    "unknown_failures = 0\n",
])
def test_missing_or_garbled_count_fails(output):
    with pytest.raises(MeasurementError):
        read_count(output, "failures")


# TOOL RUNS

def test_failed_or_missing_tool_fails(tmp_path):
    with pytest.raises(MeasurementError):
        run(["false"], tmp_path / "false.log")
    with pytest.raises(MeasurementError):
        run(["no_such_simulator_here"], tmp_path / "missing.log")


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasurementError):
        simulate("bench", [tmp_path / "no_bench.sv"], tmp_path)


# EVENT FILES

def test_events_are_merged_into_levels_per_picosecond(tmp_path):
    signals = {"clk": [(0.0, 0), (50e-12, 1), (15.675e-9, 0), (31.3e-9, 1)],
               "rst": [(0.0, 1), (500.05e-12, 0)],
               "dout": [(0.0, 1), (16.2004e-9, 0)]}
    assert write_events(tmp_path / "replay.events", signals) == 6
    assert (tmp_path / "replay.events").read_text().splitlines() == [
        "0 0 1 1",
        "50 1 1 1",
        "500 1 0 1",
        "15675 0 0 1",
        "16200 0 0 0",
        "31300 1 0 0",
    ]


@pytest.mark.parametrize("events", [
    [],
    [(1e-12, 0), (2e-12, 1)],
    [(0.0, 0), (1e-9, 2)],
    [(0.0, 0), (1e-9, 0.5)],
    [(0.0, 0), (np.nan, 1)],
    [(0.0, 0), (2e-9, 1), (1e-9, 0)],
    [(0.0, 0), (1.0e-9, 1), (1.0004e-9, 0)],
])
def test_garbled_events_fail(tmp_path, events):
    with pytest.raises(MeasurementError):
        write_events(tmp_path / "replay.events", {"clk": [(0.0, 0)], "dout": events})


# SELF-TEST COUNTER REPLAY OF THE ONES BENCH

VDD = 1.8
RTL_VIEW = ([RTL], [])


def ones_record(module, stream, delay=16.2e-9):
    """dout of a ones run that takes bit k at delay after edge k - 1, with 100 ps ramps,
    over the deck's 19 us."""
    period = module.PERIOD
    time, value = [0.0], [VDD * stream[0]]
    for k in range(1, len(stream)):
        if stream[k] != stream[k - 1]:
            at = (k - 1) * period + delay
            time += [at, at + 100e-12]
            value += [VDD * stream[k - 1], VDD * stream[k]]
    time.append(19e-6)
    value.append(VDD * stream[-1])
    return np.array(time), np.array(value)


def known_stream(module):
    """Bits with a known count in each window. Every bit next to a window differs from the
    one at the window's other end, so a window moved by a period counts differently."""
    period = module.PERIOD
    stream = np.random.default_rng(5).integers(0, 2, int(round(19e-6 / period)))
    windows = {}
    for name, start in (("pos", module.POSITIVE_START), ("neg", module.NEGATIVE_START)):
        first = int(round(start / period)) + module.SETTLE
        stream[first - 1], stream[first] = 0, 1
        stream[first + module.COUNT - 1] = 1
        if first + module.COUNT < stream.size:
            stream[first + module.COUNT] = 0
        windows[name] = (first, first + module.COUNT)
    counts = {name: int(stream[begin:end].sum()) for name, (begin, end) in windows.items()}
    return stream, windows, counts


def bench_streams(stream, windows, shift=0):
    return {name: stream[begin + shift:end + shift] for name, (begin, end) in windows.items()}


def test_replay_counts_the_bench_bits(tmp_path, capsys):
    module = post_ones()
    stream, windows, counts = known_stream(module)
    time, dout = ones_record(module, stream)
    module.counter_counts(str(tmp_path), VDD, time, dout, bench_streams(stream, windows),
                          RTL_VIEW)
    printed = capsys.readouterr().out
    assert f"counter_pos = {counts['pos']}\n" in printed
    assert f"counter_neg = {counts['neg']}\n" in printed
    assert "count_error = 0\n" in printed


def test_replay_events_hold_the_deck_timing(tmp_path):
    module = post_ones()
    stream, _, _ = known_stream(module)
    signals = module.replay_signals(*ones_record(module, stream), VDD)
    assert signals["clk"][1:5] == [(pytest.approx(50e-12), 1), (pytest.approx(15.675e-9), 0),
                                   (pytest.approx(31.3e-9), 1), (pytest.approx(46.925e-9), 0)]
    assert signals["rst"] == [(0.0, 1), (500.05e-9, 0)]
    assert signals["start_pos"] == [(0.0, 0), (953.05e-9, 1), (984.05e-9, 0)]
    assert signals["start_neg"] == [(0.0, 0), (9953.05e-9, 1), (9984.05e-9, 0)]


@pytest.mark.parametrize("shift", [-1, 1])
def test_a_window_moved_by_a_period_is_reported(tmp_path, capsys, shift):
    module = post_ones()
    stream, windows, counts = known_stream(module)
    if shift > 0:
        windows["neg"] = (windows["neg"][0], windows["neg"][1] - 1)
    time, dout = ones_record(module, stream)
    module.counter_counts(str(tmp_path), VDD, time, dout,
                          bench_streams(stream, windows, shift), RTL_VIEW)
    assert "count_error = 1\n" in capsys.readouterr().out


def test_dout_at_a_clock_edge_fails(tmp_path):
    module = post_ones()
    stream, windows, _ = known_stream(module)
    time, dout = ones_record(module, stream, delay=module.PERIOD + 0.5e-9)
    with pytest.raises(MeasurementError):
        module.counter_counts(str(tmp_path), VDD, time, dout, bench_streams(stream, windows),
                              RTL_VIEW)


def test_flat_or_short_record_fails(tmp_path):
    module = post_ones()
    stream, windows, _ = known_stream(module)
    time, dout = ones_record(module, stream)
    with pytest.raises(MeasurementError):
        module.counter_counts(str(tmp_path), VDD, time, np.zeros_like(dout),
                              bench_streams(stream, windows), RTL_VIEW)
    short = time < 18.9e-6
    with pytest.raises(MeasurementError):
        module.counter_counts(str(tmp_path), VDD, time[short], dout[short],
                              bench_streams(stream, windows), RTL_VIEW)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    module = post_ones()
    stream, windows, _ = known_stream(module)
    monkeypatch.setattr(module, "NETLIST", tmp_path / "no_netlist.v")
    with pytest.raises(MeasurementError):
        module.counter_counts(str(tmp_path), VDD, *ones_record(module, stream),
                              bench_streams(stream, windows))


def test_garbled_event_file_fails_the_replay(tmp_path):
    module = post_ones()
    events = tmp_path / "replay.events"
    events.write_text("0 0 1 0 0 1\n50 1 1 0 0\n")
    with pytest.raises(MeasurementError):
        simulate("ones_replay", [*module.REPLAY, RTL], tmp_path, top="ones_replay",
                 plusargs=[f"+events={events}"])
