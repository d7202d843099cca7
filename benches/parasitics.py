"""Wiring capacitance of the drawn first integrator, read from the netlist signoff supplies."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.command_bench import environment  # noqa: E402
from waitune_meas.parasitics import cell, figures  # noqa: E402
from waitune_meas.waveform import MeasurementError  # noqa: E402


def main():
    try:
        with open(environment("SIGNOFF_NETLIST")) as netlist:
            values = figures(cell(netlist.read(), "wt_int1"))
    except (MeasurementError, OSError) as err:
        print(f"parasitics: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
