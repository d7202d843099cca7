"""Settling time of the start-up bench, judged against the steady end of the run."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.startup import settle, steady  # noqa: E402
from waitune_meas.waveform import read_wrdata  # noqa: E402

PERIOD = 31.25e-9
VCM = 1.2                 # the bench's input common mode, x1's by design
NAMES = ["vc2", "x1p", "x1n", "s1p", "s1n", "x2p", "x2n", "s2p", "s2n", "vc1", "vsum", "vcm2",
         "slo", "shi"]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    time, ramp = read_wrdata(os.path.join(run, "startup_ramp.txt"), NAMES)
    design = {"x1_cm": VCM, "sum1_cm": ramp["vsum"][-1], "x2_cm": ramp["vcm2"][-1],
              "sum2_cm": ramp["vsum"][-1]}
    ramp["clamp_lo"] = ramp["slo"] - ramp["vc1"]
    ramp["clamp_hi"] = ramp["shi"] - ramp["vc1"]
    steady(time, ramp, PERIOD)
    times, worst = settle(time, ramp, time, ramp, PERIOD, design)
    for name, value in times.items():
        print(f"{name}_settle_us = {value * 1e6:.3f}")
    print(f"settle_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    main()
