"""Plot of the sine bench at tt: states and the filtered bit stream (writes doc/sine_tt.png)."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from waitune_meas.waveform import bits, read_wrdata  # noqa: E402

PERIOD = 31.25e-9
NAMES = ["dout", "idd", "x1p", "x1n", "x2p", "x2n", "s1p", "s1n"]


def main(run_dir, out):
    time, wave = read_wrdata(os.path.join(run_dir, "sine.txt"), NAMES)
    start = 2e-6
    stream = bits(time, wave["dout"], start, PERIOD, 512, 0.9)
    # 64-tap moving average, a crude decimation filter for the picture only
    level = np.convolve(2.0 * stream - 1.0, np.ones(64) / 64, mode="same")
    sample_time = start + PERIOD * np.arange(512)
    inside = time >= start

    fig, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot(1e6 * time[inside], (wave["x1p"] - wave["x1n"])[inside], lw=0.6, label="x1")
    axes[0].plot(1e6 * time[inside], (wave["x2p"] - wave["x2n"])[inside], lw=0.6, label="x2")
    axes[0].set_ylabel("state, V diff")
    axes[0].legend(loc="upper right")
    axes[1].step(1e6 * sample_time, 2.0 * stream - 1.0, lw=0.3, color="0.7", label="bit stream")
    axes[1].plot(1e6 * sample_time, level, lw=1.2, label="64-sample average")
    axes[1].plot(1e6 * sample_time, 0.5 * np.sin(2 * np.pi * 62.5e3 * sample_time), "--", lw=0.8,
                 label="input, -6 dBFS")
    axes[1].set_xlabel("time, us")
    axes[1].set_ylabel("full scale")
    axes[1].legend(loc="upper right", fontsize=7)
    fig.suptitle("Sine bench, tt, schematic")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/signoff/waitune/spec/sine/tt"),
         os.path.join(ROOT, "doc", "sine_tt.png"))
