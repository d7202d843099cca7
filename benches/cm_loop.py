"""int1's summing-node common-mode loop, cut in the wt_int1 that signoff supplies."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.command_bench import cut_bench, report  # noqa: E402
from waitune_meas.netlist import CM_SENSE  # noqa: E402
from waitune_meas.waveform import MeasurementError  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cm_loop.sp")
FIGURES = ["t0_db", "ugb_mhz", "pm_deg"]


def main():
    try:
        figures = cut_bench(DECK, "wt_int1", "wt_int1_cmcut", CM_SENSE, ("kp", "kn"), FIGURES)
    except (MeasurementError, OSError) as err:
        print(f"cm_loop: {err}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
