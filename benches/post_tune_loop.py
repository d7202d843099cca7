"""Phase margin of the tuning loop from its response to the clock step."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.loop_step import (fit_second_order, normalise, overshoot,  # noqa: E402
                                    phase_margin_deg)
from waitune_meas.waveform import average, cycle_average, read_wrdata  # noqa: E402

STEP = 4.0e-6
PERIOD_BEFORE, PERIOD_AFTER = 31.25e-9, 32.5e-9
FINAL = (9.0e-6, 10.0e-6)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    time, wave = read_wrdata(os.path.join(run, "tune_loop.txt"), ["dvc"])
    dvc = wave["dvc"]

    # the chopper repeats every two clock periods, so windows hold two
    initial = average(time, dvc, STEP - 16 * PERIOD_BEFORE, STEP)
    final = average(time, dvc, *FINAL)
    ends, means = cycle_average(time, dvc, 2 * PERIOD_AFTER, start=STEP)
    centres = ends - PERIOD_AFTER - STEP
    response = normalise(means, initial, final)

    zeta, omega, misfit = fit_second_order(centres, response)
    print(f"overshoot_pct = {100 * overshoot(response):.3f}")
    print(f"zeta = {zeta:.4f}")
    print(f"fn_khz = {omega / (2 * np.pi) / 1e3:.2f}")
    print(f"fit_rms = {misfit:.5f}")
    print(f"pm_deg = {phase_margin_deg(zeta):.2f}")


if __name__ == "__main__":
    main()
