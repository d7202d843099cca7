"""Recovery of the whole modulator from the state with int2's summing nodes at ground."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.startup import recovery  # noqa: E402
from waitune_meas.waveform import bits, read_wrdata  # noqa: E402

PERIOD = 31.25e-9
VCM = 1.2
TAIL = 64                 # cycles at the end whose bits must toggle
NAMES = ["dout", "x1p", "x1n", "s1p", "s1n", "x2p", "x2n", "s2p", "s2n", "vsum", "vcm2"]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = read_wrdata(os.path.join(run, "dead_state.txt"), NAMES)
    first = time[-1] - (TAIL - 0.5) * PERIOD
    stream = bits(time, wave["dout"], first, PERIOD, TAIL, vdd / 2)
    design = {"x1_cm": VCM, "sum1_cm": wave["vsum"][-1], "x2_cm": wave["vcm2"][-1],
              "sum2_cm": wave["vsum"][-1]}
    times, worst = recovery(time, wave, stream, PERIOD, design)
    for name, value in times.items():
        print(f"{name}_recover_us = {value * 1e6:.3f}")
    print(f"recover_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    main()
