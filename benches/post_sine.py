"""In-band gain of the sine bench from a fit over one whole tone period."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.command_bench import corner_header  # noqa: E402
from waitune_meas.loop_model import report_swings, run_blocks, run_model, tuned_from_run  # noqa: E402
from waitune_meas.waveform import average, bits, gain_db, read_wrdata  # noqa: E402

PERIOD = 31.25e-9
TONE = 62.5e3
AMPLITUDE = 0.5          # -6 dBFS of 1 V peak differential
FIRST = 2e-6             # tuning and start-up before the record
COUNT = 512              # one tone period

NAMES = ["dout", "idd", "x1p", "x1n", "x2p", "x2n", "s1p", "s1n"]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = read_wrdata(os.path.join(run, "sine.txt"), NAMES)
    stream = bits(time, wave["dout"], FIRST, PERIOD, COUNT, vdd / 2)
    print(f"gain_db = {gain_db(stream, TONE, 1 / PERIOD, AMPLITUDE):.4f}")

    inside = (time >= FIRST) & (time <= FIRST + COUNT * PERIOD)
    x1 = wave["x1p"][inside] - wave["x1n"][inside]
    x2 = wave["x2p"][inside] - wave["x2n"][inside]
    swings = {"x1_peak_v": np.max(np.abs(x1)), "x2_peak_v": np.max(np.abs(x2))}
    window = (FIRST, FIRST + COUNT * PERIOD)
    for name in ("x1", "x2"):
        diff = wave[name + "p"] - wave[name + "n"]
        swings[f"{name}_rms_v"] = np.sqrt(average(time, diff ** 2, *window))
    for name, value in swings.items():
        print(f"{name} = {value:.4f}")

    # the model on the same tone and record, parameters from its own block runs at the
    # run's tuned value, no noise
    tuned = tuned_from_run(os.path.join(run, "tuning.txt"), *window)
    parameters = run_blocks(run, corner_header(run), os.path.join(run, "cells.spice"),
                            tuned=tuned, noise=False)
    stimulus = {"amplitude": AMPLITUDE, "frequency": TONE, "settle": round(FIRST / PERIOD),
                "cycles": COUNT}
    model, _ = run_model(run, parameters, stimulus, "model_tone")
    report_swings(model, swings)


if __name__ == "__main__":
    main()
