"""Settling time of the start-up bench, judged against the steady reference run."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.waveform import (MeasurementError, cycle_average, read_wrdata,  # noqa: E402
                                   settling_time)

PERIOD = 31.25e-9
VCM = 1.2                 # x1 common mode, the bench's vcm
TUNING_TOLERANCE = 0.01   # of the reference VC2
CM_TOLERANCE = 0.010      # V, cycle average

NAMES = ["vc2", "x1p", "x1n", "s1p", "s1n", "x2p", "x2n", "s2p", "s2n"]


def reference(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, flags=re.M)
    if not found:
        raise MeasurementError(f"{name} missing from run.log")
    return float(found[-1])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(run, "run.log"), encoding="utf-8", errors="replace") as handle:
        log = handle.read()
    vc2_ref = reference(log, "vc2_ref_v")
    vsum = reference(log, "vsum_ref_v")
    vcm2 = reference(log, "vcm2_ref_v")
    time, wave = read_wrdata(os.path.join(run, "startup_ramp.txt"), NAMES)

    targets = {
        "vc2": (wave["vc2"], vc2_ref, TUNING_TOLERANCE * vc2_ref),
        "x1_cm": (0.5 * (wave["x1p"] + wave["x1n"]), VCM, CM_TOLERANCE),
        "sum1_cm": (0.5 * (wave["s1p"] + wave["s1n"]), vsum, CM_TOLERANCE),
        "x2_cm": (0.5 * (wave["x2p"] + wave["x2n"]), vcm2, CM_TOLERANCE),
        "sum2_cm": (0.5 * (wave["s2p"] + wave["s2n"]), vsum, CM_TOLERANCE),
    }
    worst = 0.0
    for name, (value, final, tolerance) in targets.items():
        ends, means = cycle_average(time, value, PERIOD)
        try:
            settle = settling_time(ends, means, final, tolerance)
        except MeasurementError as err:
            print(f"{name}: {err}")
            settle = float("inf")
        print(f"{name}_settle_us = {settle * 1e6:.3f}")
        worst = max(worst, settle)
    if not np.isfinite(worst):
        raise SystemExit("startup: a quantity is not within tolerance at the end of the run")
    print(f"settle_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    main()
