"""Block runs at the corner, then the model: SNDR of a -6 dBFS tone over 65536 cycles."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.command_bench import environment, run  # noqa: E402
from waitune_meas.loop_model import BAND, CELL_SPAN, FS, gm_error_pct, run_blocks, run_model  # noqa: E402
from waitune_meas.spectrum import power_spectrum, sndr_db  # noqa: E402

CYCLES = 65536
TONE_BIN = 123              # 60.06 kHz, a prime bin
AMPLITUDE = 0.5             # -6 dBFS of the 1 V full scale
SETTLE = 512


def main():
    run = Path(environment("SIGNOFF_DIR"))
    parameters = run_blocks(run, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    stimulus = {"cycles": CYCLES, "settle": SETTLE, "amplitude": AMPLITUDE,
                "frequency": TONE_BIN * FS / CYCLES}
    figures, stream = run_model(run, parameters, stimulus, "tone")
    signal = 2.0 * stream - 1.0
    np.savetxt(run / "tone_spectrum.txt", power_spectrum(signal), fmt="%.6e")

    print(f"sndr_db = {sndr_db(signal, FS, BAND, TONE_BIN):.3f}")
    for name in ("x1_peak_v", "x2_peak_v", "x1_rms_v", "x2_rms_v"):
        print(f"{name} = {figures[name]:.4f}")
    int1 = parameters["int1"]
    print(f"dvc_tuned_v = {parameters['dvc_tuned_v']:.5f}")
    print(f"g1_us = {1e6 * 0.5 * (int1['high'][1] + int1['low'][1]):.3f}")
    print(f"f_u1_mhz = {0.5 * (int1['high'][1] + int1['low'][1]) / parameters['c1'] / 2 / np.pi / 1e6:.4f}")
    for name, _ in (("high", 0), ("low", 0)):
        print(f"gm_fit_error_pct_{name} = {gm_error_pct(int1[name], CELL_SPAN['int1']):.3f}")
    print(f"ota1_gain_db = {20 * np.log10(parameters['gain1']):.2f}")
    print(f"ota2_gain_db = {20 * np.log10(parameters['gain2']):.2f}")
    print(f"swing1_v = {parameters['swing1']:.4f}")
    print(f"swing2_v = {parameters['swing2']:.4f}")
    print(f"k0_v = {parameters['k0_v']:.4f}")
    print(f"offset_mv = {1e3 * parameters['offset_v']:.3f}")
    print(f"delay1_ns = {1e9 * (parameters['line_delay1'] + parameters['fold_delay1']):.4f}")
    print(f"delay2_ns = {1e9 * (parameters['line_delay2'] + parameters['fold_delay2']):.4f}")
    print(f"vn_uvrms = {1e6 * parameters['vn']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(run("model", main))
