"""Fractions of ones, supply power and state swings of the ones bench."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.command_bench import corner_header  # noqa: E402
from waitune_meas.logic import (KIT_DEFINES, ROOT, RTL, SYNTHESIS, kit_models,  # noqa: E402
                                read_count, simulate, write_events)
from waitune_meas.loop_model import (combined_swings, run_blocks, run_model,  # noqa: E402
                                     report_swings, tuned_from_run)
from waitune_meas.waveform import (MeasurementError, average, bits, crossings,  # noqa: E402
                                   drawn_power, fraction_of_ones, read_wrdata, source_power)

PERIOD = 31.25e-9
SETTLE, COUNT = 32, 256
POSITIVE_START = 2e-6 - SETTLE * PERIOD      # 32 cycles of tuning and start-up first
NEGATIVE_START = 10e-6                       # input steps here
VREFP, VREFN, VCM = 1.45, 0.95, 1.20         # the bench's sources

NAMES = ["dout", "idd", "irefp", "irefn", "icm", "x1p", "x1n", "x2p", "x2n", "s1p", "s1n"]

# SELF-TEST COUNTER REPLAY
NETLIST = ROOT / "build" / "logic" / "waitune_logic.v"
SYNTHESIS_SOURCES = [RTL, SYNTHESIS]
REPLAY = [Path(__file__).resolve().parent / "ones_replay.sv",
          Path(__file__).resolve().parent / "ones_counter.v"]
CLOCK_RISE = 50e-12                          # mid-ramp of the clock source's 100 ps edges
CLOCK_FALL = 100e-12 + 15.525e-9 + 50e-12
RESET_RELEASE = 500.05e-9
STARTS = {"pos": (953.05e-9, 984.05e-9),     # high over the edge before each window
          "neg": (9953.05e-9, 9984.05e-9)}
CLEARANCE = 1e-9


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

    counter_counts(run, vdd, time, wave["dout"], streams)
    model_comparison(run, streams, swings, windows)


def model_comparison(run, streams, swings, windows):
    """The model at this corner, with parameters from block runs of its own at the run's
    tuned value and no noise, since the transistors are silent in a transient."""
    tuned = tuned_from_run(os.path.join(run, "tuning.txt"), *windows["pos"])
    parameters = run_blocks(run, corner_header(run), os.path.join(run, "cells.spice"),
                            tuned=tuned, noise=False)
    runs = {}
    for name, level in (("pos", 0.25), ("neg", -0.25)):
        stimulus = {"level": level, "settle": round(SETTLE + POSITIVE_START / PERIOD), "cycles": COUNT}
        runs[name] = run_model(run, parameters, stimulus, f"model_{name}")
        print(f"model_fraction_{name} = {fraction_of_ones(runs[name][1]):.5f}")
    delta = abs(fraction_of_ones(runs["pos"][1]) - fraction_of_ones(streams["pos"]))
    print(f"model_delta = {delta:.5f}")

    model = combined_swings([figures for figures, _ in runs.values()])
    report_swings(model, swings)


def replay_signals(time, dout, vdd):
    """Clock, reset, starts and bit stream of the run, as events for the replay bench.

    The clock is taken at the source, where its ramps cross vdd/2. The 50 ohm into the
    clock node's gates delays the node by a few picoseconds, and dout changes after the
    falling edge, so the counter's rising edges sample it as the run's edges would. A dout
    crossing within CLEARANCE of a rising edge fails, because there the order of the two
    is not known."""
    first, changes, levels = crossings(time, dout, vdd / 2)
    stop = time[-1]
    judged = NEGATIVE_START + (SETTLE + COUNT - 0.5) * PERIOD
    if stop < judged:
        raise MeasurementError(f"the record ends at {stop:.6g} s, before the negative "
                               f"window's end is judged at {judged:.6g} s")

    counted = changes[changes > RESET_RELEASE]
    if counted.size == 0:
        raise MeasurementError("dout does not cross vdd/2 after the reset")
    phase = (counted - CLOCK_RISE) % PERIOD
    distance = np.minimum(phase, PERIOD - phase)
    if distance.min() < CLEARANCE:
        worst = int(np.argmin(distance))
        raise MeasurementError(f"dout crosses vdd/2 at {counted[worst]:.6g} s, "
                               f"{distance[worst] * 1e12:.0f} ps from a rising clock edge")

    cycles = PERIOD * np.arange(int(stop // PERIOD) + 1)
    edges = sorted([(at + CLOCK_RISE, 1) for at in cycles] + [(at + CLOCK_FALL, 0) for at in cycles])
    signals = {
        "clk": [(0.0, 0)] + [(at, level) for at, level in edges if at <= stop],
        "rst": [(0.0, 1), (RESET_RELEASE, 0)],
    }
    for name, (rise, fall) in STARTS.items():
        signals[f"start_{name}"] = [(0.0, 0), (rise, 1), (fall, 0)]
    signals["dout"] = [(0.0, first)] + list(zip(changes.tolist(), levels.tolist()))
    return signals


def counter_counts(run, vdd, time, dout, streams, design=None):
    """The self-test counter's count of each window, against the bench's own count of the
    same bits. The gate-level counter, a copy for each window, is replayed in Icarus from
    the run's clock and bit stream. Each copy's busy must rise on the edge before its
    window and fall on the window's last counted edge, so that it counted exactly the
    bench's bits. design holds the counter's sources and defines, by default the
    synthesised netlist with the kit's cell models."""
    if design is None:
        if not NETLIST.is_file():
            raise MeasurementError(f"{NETLIST} is missing: make logic synthesises it")
        for source in SYNTHESIS_SOURCES:
            if source.stat().st_mtime > NETLIST.stat().st_mtime:
                raise MeasurementError(f"{NETLIST} is older than {source}: make logic")
        design = ([NETLIST, *kit_models()], KIT_DEFINES)
    sources, defines = design

    events = Path(run).resolve() / "ones_replay.events"
    written = write_events(events, replay_signals(time, dout, vdd))
    output = simulate("ones_replay", [*REPLAY, *sources], run, defines, top="ones_replay",
                      plusargs=[f"+events={events}"])
    if read_count(output, "events") != written:
        raise MeasurementError(f"the replay read {read_count(output, 'events')} of "
                               f"{written} event lines")

    def level(name, at):
        picoseconds = round(at * 1e12)
        value = "x"
        for change, when in re.findall(rf"^{name} ([01xz]) (\d+)$", output, re.MULTILINE):
            if int(when) <= picoseconds:
                value = change
        return value

    errors = []
    for name, start in (("pos", POSITIVE_START), ("neg", NEGATIVE_START)):
        last = start + (SETTLE + COUNT - 1) * PERIOD
        around = [start - 1.5 * PERIOD, start - 0.5 * PERIOD, last - 0.5 * PERIOD,
                  last + 0.5 * PERIOD]
        busy = [level(f"busy_{name}", at) for at in around]
        if busy != ["0", "1", "1", "0"]:
            raise MeasurementError(f"counter {name}: busy reads {busy} around its window, "
                                   "not [0, 1, 1, 0]")
        count = read_count(output, f"count_{name}")
        print(f"counter_{name} = {count}")
        errors.append(abs(count - int(np.sum(streams[name]))))
    print(f"count_error = {max(errors)}")


if __name__ == "__main__":
    main()
