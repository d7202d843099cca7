"""Fractions of ones, supply power and state swings of the ones bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.waveform import average, bits, fraction_of_ones, read_wrdata  # noqa: E402

PERIOD = 31.25e-9
SETTLE, COUNT = 32, 256
POSITIVE_START = 2e-6 - SETTLE * PERIOD      # 32 cycles of tuning and start-up first
NEGATIVE_START = 10e-6                       # input steps here

NAMES = ["dout", "idd", "x1p", "x1n", "x2p", "x2n", "s1p", "s1n"]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = read_wrdata(os.path.join(run, "ones.txt"), NAMES)

    windows = {}
    for name, start in (("pos", POSITIVE_START), ("neg", NEGATIVE_START)):
        first = start + SETTLE * PERIOD
        stream = bits(time, wave["dout"], first, PERIOD, COUNT, vdd / 2)
        print(f"fraction_{name} = {fraction_of_ones(stream):.5f}")
        windows[name] = (first, first + COUNT * PERIOD)

    power = np.mean([-average(time, wave["idd"], *w) * vdd for w in windows.values()])
    print(f"power_mw = {power * 1e3:.4f}")

    inside = np.zeros_like(time, dtype=bool)
    for start, stop in windows.values():
        inside |= (time >= start) & (time <= stop)
    x1 = wave["x1p"][inside] - wave["x1n"][inside]
    x2 = wave["x2p"][inside] - wave["x2n"][inside]
    sum_cm = 0.5 * (wave["s1p"][inside] + wave["s1n"][inside])
    print(f"x1_peak_v = {np.max(np.abs(x1)):.4f}")
    print(f"x2_peak_v = {np.max(np.abs(x2)):.4f}")
    for name in ("x1", "x2"):
        diff = wave[name + "p"] - wave[name + "n"]
        square = np.mean([average(time, diff ** 2, *w) for w in windows.values()])
        print(f"{name}_rms_v = {np.sqrt(square):.4f}")
    print(f"sum1_cm_ripple_mv = {1e3 * (sum_cm.max() - sum_cm.min()):.3f}")


if __name__ == "__main__":
    main()
