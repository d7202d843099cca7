"""OTA loop of int1, cut in the wt_int1 that signoff supplies, and of int2."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.command_bench import main  # noqa: E402
from waitune_meas.netlist import OTA_INPUT, ngspice_device, supply_devices  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ota_loop.sp")
FIGURES = ["pm_deg", "ugf_mhz", "a0_db", "gbw_mhz", "idd_ua"]


def ota_current(cells):
    devices = supply_devices(cells, "wt_int1", OTA_INPUT.block, "vdd")
    terms = [f"abs(@{ngspice_device(path, model, 'xint1')}[id])" for path, model in devices]
    return {"OTA_SUPPLY_CURRENT": " + ".join(terms)}


if __name__ == "__main__":
    sys.exit(main("ota_loop", DECK, [("wt_int1", "wt_int1_otacut", OTA_INPUT, ("g1p", "g1n"))],
                  FIGURES, ota_current))
