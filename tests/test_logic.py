import importlib.util
from pathlib import Path

import numpy as np
import pytest

from waitune_meas.logic import read_count, run, simulate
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


# SELF-TEST COUNTER OF THE ONES BENCH

def counts_file(path, module, counts, shift=0):
    """A counts.txt as the ones deck writes it: each copy busy over its window, moved by
    shift periods, and its count from the window's end."""
    period = module.PERIOD
    time = np.arange(0.0, 19e-6, period / 8)
    columns = []
    for name, start in (("pos", module.POSITIVE_START), ("neg", module.NEGATIVE_START)):
        rise = start - period + shift * period + 1e-9
        fall = start + (module.SETTLE + module.COUNT - 1) * period + shift * period + 1e-9
        columns.append(((time > rise) & (time < fall)).astype(float))
    for name, start in (("pos", module.POSITIVE_START), ("neg", module.NEGATIVE_START)):
        fall = start + (module.SETTLE + module.COUNT - 1) * period + 1e-9
        for bit in reversed(range(module.COUNTER_BITS)):
            level = (counts[name] >> bit) & 1
            columns.append(np.where(time > fall, float(level), 0.0))
    data = np.empty((time.size, 2 * len(columns)))
    for k, column in enumerate(columns):
        data[:, 2 * k] = time
        data[:, 2 * k + 1] = column
    np.savetxt(path / "counts.txt", data)


def streams(ones_pos, ones_neg):
    return {"pos": np.array([1] * ones_pos + [0] * (256 - ones_pos)),
            "neg": np.array([1] * ones_neg + [0] * (256 - ones_neg))}


def test_counter_agrees(tmp_path, capsys):
    module = post_ones()
    counts_file(tmp_path, module, {"pos": 161, "neg": 95})
    module.counter_counts(str(tmp_path), streams(161, 95))
    printed = capsys.readouterr().out
    assert "counter_pos = 161\n" in printed
    assert "counter_neg = 95\n" in printed
    assert "count_error = 0\n" in printed


def test_larger_difference_is_reported(tmp_path, capsys):
    module = post_ones()
    counts_file(tmp_path, module, {"pos": 256, "neg": 94})
    module.counter_counts(str(tmp_path), streams(160, 96))
    assert "count_error = 96\n" in capsys.readouterr().out


@pytest.mark.parametrize("shift", [-1, 1])
def test_counter_off_the_window_fails(tmp_path, shift):
    module = post_ones()
    counts_file(tmp_path, module, {"pos": 160, "neg": 96}, shift)
    with pytest.raises(MeasurementError):
        module.counter_counts(str(tmp_path), streams(160, 96))


def test_unknown_count_bit_fails(tmp_path):
    module = post_ones()
    counts_file(tmp_path, module, {"pos": 160, "neg": 96})
    data = np.loadtxt(tmp_path / "counts.txt")
    data[:, 2 * 2 + 1] = 0.5
    np.savetxt(tmp_path / "counts.txt", data)
    with pytest.raises(MeasurementError):
        module.counter_counts(str(tmp_path), streams(160, 96))


def test_missing_counts_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post_ones().counter_counts(str(tmp_path), streams(160, 96))
