"""int1's summing-node common-mode loop, cut in the wt_int1 that signoff supplies."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.command_bench import main  # noqa: E402
from waitune_meas.netlist import CM_SENSE  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cm_loop.sp")
FIGURES = ["t0_db", "ugb_mhz", "pm_deg"]


if __name__ == "__main__":
    sys.exit(main("cm_loop", DECK, "wt_int1", "wt_int1_cmcut", CM_SENSE, ("kp", "kn"), FIGURES))
