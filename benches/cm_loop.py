"""Summing-node common-mode loops of int1, cut in the wt_int1 that signoff supplies, and of
int2, cut in the project's wt_int2."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.command_bench import main  # noqa: E402
from waitune_meas.netlist import CM_SENSE, INT2_CM_SENSE  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cm_loop.sp")
CUTS = [("wt_int1", "wt_int1_cmcut", CM_SENSE, ("k1p", "k1n")),
        ("wt_int2", "wt_int2_cmcut", INT2_CM_SENSE, ("k2p", "k2n"))]
FIGURES = ["t0_db", "ugb_mhz", "pm_deg", "pm_int1_deg", "pm_int2_deg", "ugb_int1_mhz",
           "ugb_int2_mhz"]


if __name__ == "__main__":
    sys.exit(main("cm_loop", DECK, CUTS, FIGURES))
