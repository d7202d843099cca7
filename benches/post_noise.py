"""Per-block split of the noise bench's integrated input noise, in uV rms."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.noise import read_ascii_raw, split  # noqa: E402

BLOCKS = [
    ("input_quad", ["xint1.xin."]),
    ("dac_quads", ["xint1.xd1.", "xint1.xd2."]),
    ("top_sources", ["xint1.xf.xmta.", "xint1.xf.xmtb.", "xint1.xf.xra.", "xint1.xf.xrb."]),
    ("cascodes", ["xint1.xf.xmca.", "xint1.xf.xmcb."]),
    ("cm_sinks", ["xint1.xcm.xmka.", "xint1.xcm.xmkb.", "xint1.xcm.xrka.", "xint1.xcm.xrkb.",
                  "xint1.xcm.xmsa.", "xint1.xcm.xmsb.", "xint1.xcm.xrsa.", "xint1.xcm.xrsb."]),
    ("vc_buffers", ["xvc1.", "xvc2."]),
    ("ota", ["xint1.xota."]),
]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    blocks, devices = split(read_ascii_raw(os.path.join(run, "noise_split.raw")), BLOCKS)
    for block, value in blocks.items():
        print(f"{block}_uvrms = {1e6 * value:.3f}")

    # largest single devices, as text for the log
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:8]:
        print(f"device {device}: {1e6 * value:.2f} uVrms")


if __name__ == "__main__":
    main()
