"""Fractions of ones, supply power and state swings of the ones bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.command_bench import corner_header  # noqa: E402
from waitune_meas.loop_model import (combined_swings, run_blocks, run_model,  # noqa: E402
                                     swing_errors, tuned_from_run)
from waitune_meas.waveform import (MeasurementError, average, bits, drawn_power,  # noqa: E402
                                   fraction_of_ones, read_wrdata, source_power)

PERIOD = 31.25e-9
SETTLE, COUNT = 32, 256
POSITIVE_START = 2e-6 - SETTLE * PERIOD      # 32 cycles of tuning and start-up first
NEGATIVE_START = 10e-6                       # input steps here
VREFP, VREFN, VCM = 1.45, 0.95, 1.20         # the bench's sources

NAMES = ["dout", "idd", "irefp", "irefn", "icm", "x1p", "x1n", "x2p", "x2n", "s1p", "s1n"]
COUNTER_BITS = 9
COUNTER_NAMES = (["busy_pos", "busy_neg"] + [f"pos{bit}" for bit in reversed(range(COUNTER_BITS))]
                 + [f"neg{bit}" for bit in reversed(range(COUNTER_BITS))])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = read_wrdata(os.path.join(run, "ones.txt"), NAMES)

    windows = {}
    streams = {}
    for name, start in (("pos", POSITIVE_START), ("neg", NEGATIVE_START)):
        first = start + SETTLE * PERIOD
        stream = bits(time, wave["dout"], first, PERIOD, COUNT, vdd / 2)
        print(f"fraction_{name} = {fraction_of_ones(stream):.5f}")
        windows[name] = (first, first + COUNT * PERIOD)
        streams[name] = stream

    sources = {"vdd": (vdd, "idd"), "vrefp": (VREFP, "irefp"), "vrefn": (VREFN, "irefn"),
               "vcm": (VCM, "icm")}
    powers = {name: source_power(time, volts, wave[column], list(windows.values()))
              for name, (volts, column) in sources.items()}
    for name, power in powers.items():
        print(f"power_{name}_mw = {power * 1e3:.5g}")
    print(f"power_mw = {drawn_power(powers) * 1e3:.4f}")

    inside = np.zeros_like(time, dtype=bool)
    for start, stop in windows.values():
        inside |= (time >= start) & (time <= stop)
    x1 = wave["x1p"][inside] - wave["x1n"][inside]
    x2 = wave["x2p"][inside] - wave["x2n"][inside]
    sum_cm = 0.5 * (wave["s1p"][inside] + wave["s1n"][inside])
    swings = {"x1_peak_v": np.max(np.abs(x1)), "x2_peak_v": np.max(np.abs(x2))}
    for name in ("x1", "x2"):
        diff = wave[name + "p"] - wave[name + "n"]
        square = np.mean([average(time, diff ** 2, *w) for w in windows.values()])
        swings[f"{name}_rms_v"] = np.sqrt(square)
    for name, value in swings.items():
        print(f"{name} = {value:.4f}")
    print(f"sum1_cm_ripple_mv = {1e3 * (sum_cm.max() - sum_cm.min()):.3f}")

    counter_counts(run, streams)
    model_comparison(run, streams, swings, windows)


def model_comparison(run, streams, swings, windows):
    """The model at this corner, with parameters from block runs of its own at the run's
    tuned value and no noise, since the transistors are silent in a transient."""
    tuned = tuned_from_run(os.path.join(run, "tuning.txt"), *windows["pos"])
    parameters = run_blocks(run, corner_header(run), os.path.join(run, "cells.spice"),
                            tuned_dvc=tuned, noise=False)
    runs = {}
    for name, level in (("pos", 0.25), ("neg", -0.25)):
        stimulus = {"level": level, "settle": round(SETTLE + POSITIVE_START / PERIOD), "cycles": COUNT}
        runs[name] = run_model(run, parameters, stimulus, f"model_{name}")
        print(f"model_fraction_{name} = {fraction_of_ones(runs[name][1]):.5f}")
    delta = abs(fraction_of_ones(runs["pos"][1]) - fraction_of_ones(streams["pos"]))
    print(f"model_delta = {delta:.5f}")

    model = combined_swings([figures for figures, _ in runs.values()])
    errors = swing_errors(model, swings)
    for name in errors:
        print(f"model_{name} = {model[name]:.4f}")
        print(f"swing_error_{name[:-2]}_pct = {errors[name]:.2f}")
    print(f"swing_error_pct = {max(errors.values()):.2f}")


def counter_counts(run, streams):
    """The self-test counter's count of each window, against the bench's own count of the
    same bits. Each copy's busy must rise on the edge before its window and fall on the
    window's last counted edge, so that it counted exactly the bench's bits."""
    time, wave = read_wrdata(os.path.join(run, "counts.txt"), COUNTER_NAMES)

    def level(name, at):
        return int(bits(time, wave[name], at, PERIOD, 1, 0.5)[0])

    errors = []
    for name, start in (("pos", POSITIVE_START), ("neg", NEGATIVE_START)):
        last = start + (SETTLE + COUNT - 1) * PERIOD
        around = [start - 1.5 * PERIOD, start - 0.5 * PERIOD, last - 0.5 * PERIOD,
                  last + 0.5 * PERIOD]
        busy = [level(f"busy_{name}", at) for at in around]
        if busy != [0, 1, 1, 0]:
            raise MeasurementError(f"counter {name}: busy reads {busy} around its window, "
                                   "not [0, 1, 1, 0]")
        word = "".join(str(level(f"{name}{bit}", last + 0.5 * PERIOD))
                       for bit in reversed(range(COUNTER_BITS)))
        count = int(word, 2)
        print(f"counter_{name} = {count}")
        errors.append(abs(count - int(np.sum(streams[name]))))
    print(f"count_error = {max(errors)}")


if __name__ == "__main__":
    main()
