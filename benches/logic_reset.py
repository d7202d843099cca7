"""Outputs of waitune_logic left unknown after reset, on the RTL and on the gates."""
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.command_bench import environment, run  # noqa: E402
from waitune_meas.logic import (KIT_DEFINES, RTL, kit_models, read_count, simulate,  # noqa: E402
                                synthesise)
from waitune_meas.waveform import MeasurementError  # noqa: E402

BENCH = Path(__file__).resolve().parent / "logic_reset.sv"


def main():
    out = Path(environment("SIGNOFF_DIR"))
    netlist = synthesise(out / "synthesis")
    views = {"rtl": ([RTL], []), "gates": ([netlist, *kit_models()], KIT_DEFINES)}

    checks = {}
    unknown = {}
    for view, (design, defines) in views.items():
        output = simulate(f"reset_{view}", [BENCH, *design], out, defines)
        checks[view] = read_count(output, "checks")
        unknown[view] = read_count(output, "unknown")
    if len(set(checks.values())) != 1 or 0 in checks.values():
        raise MeasurementError(f"the views judged different numbers of outputs: {checks}")

    for view, value in unknown.items():
        print(f"unknown_{view} = {value}")
    print(f"unknown_outputs = {sum(unknown.values())}")


if __name__ == "__main__":
    sys.exit(run("logic_reset", main))
