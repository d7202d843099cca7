"""k0 step and offset of the comparator, referred to x2, from its two threshold ramps."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.loop_model import comparator_parameters  # noqa: E402


def main():
    figures = comparator_parameters(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"]))
    print(f"k0_v = {figures['k0_v']:.4f}")
    print(f"offset_mv = {1e3 * figures['offset_v']:.3f}")
    print(f"sense = {figures['sense']}")


if __name__ == "__main__":
    main()
