"""Self-checking bench of waitune_logic around the modulator model, RTL and gates."""
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.command_bench import environment, run  # noqa: E402
from waitune_meas.logic import (KIT_DEFINES, MODEL, RTL, kit_models, read_count,  # noqa: E402
                                simulate, synthesise)
from waitune_meas.waveform import MeasurementError  # noqa: E402

BENCH = Path(__file__).resolve().parent / "logic_bench.sv"


def main(model=MODEL):
    out = Path(environment("SIGNOFF_DIR"))
    netlist = synthesise(out / "synthesis")
    views = {"rtl": ([RTL], []), "gates": ([netlist, *kit_models()], KIT_DEFINES)}

    failures = {}
    for view, (design, defines) in views.items():
        output = simulate(f"bench_{view}", [BENCH, model, *design], out, defines)
        for line in output.splitlines():
            if line.startswith("FAIL"):
                print(f"{view}: {line}")
        if read_count(output, "checks") == 0:
            raise MeasurementError(f"{view}: no check ran")
        failures[view] = read_count(output, "failures")

    for view, value in failures.items():
        print(f"failures_{view} = {value}")
    print(f"failures = {sum(failures.values())}")


if __name__ == "__main__":
    sys.exit(run("logic_bench", main))
