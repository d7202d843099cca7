"""Settling time of the start-up bench, judged against its steady reference run."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.startup import settle  # noqa: E402
from waitune_meas.waveform import read_wrdata  # noqa: E402

PERIOD = 31.25e-9
VCM = 1.2                 # the bench's input common mode, x1's by design
NAMES = ["vc2", "x1p", "x1n", "s1p", "s1n", "x2p", "x2n", "s2p", "s2n", "vc1", "vsum", "vcm2"]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    ref_time, ref = read_wrdata(os.path.join(run, "startup_ref.txt"), NAMES)
    ramp_time, ramp = read_wrdata(os.path.join(run, "startup_ramp.txt"), NAMES)
    design = {"x1_cm": VCM, "sum1_cm": ref["vsum"][-1], "x2_cm": ref["vcm2"][-1],
              "sum2_cm": ref["vsum"][-1]}
    times, worst = settle(ref_time, ref, ramp_time, ramp, PERIOD, design)
    for name, value in times.items():
        print(f"{name}_settle_us = {value * 1e6:.3f}")
    print(f"settle_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    main()
