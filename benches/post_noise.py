"""Per-block split of the noise bench's integrated input noise, in uV rms."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.netlist import read_subckts  # noqa: E402
from waitune_meas.noise import (block_of, by_connection, card_below,  # noqa: E402
                                connection_blocks, device_totals, read_ascii_raw, split)
from waitune_meas.waveform import MeasurementError  # noqa: E402

INT1 = "xint1"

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

# the same blocks in a flat (extracted) wt_int1, by the nets of each device
CONNECTIONS = [
    ("input_quad", "gate", ["inp", "inn"]),
    ("dac_quads", "gate", ["dacp", "dacn"]),
    ("top_sources", "any", ["xf_ta", "xf_tb"]),
    ("cascodes", "gate", ["vgc"]),
    ("cm_sinks", "any", ["xcm_rka", "xcm_rkb", "xcm_rsa", "xcm_rsb"]),
    ("ota", "any", ["xota_*", "ibo"]),
]

OUTSIDE = [(block, prefixes) for block, prefixes in BLOCKS
           if not any(prefix.startswith(INT1 + ".") for prefix in prefixes)]


def schematic_names(devices):
    """True if some device of int1 sits under one of the schematic's int1 instances."""
    inside = [block for block, prefixes in BLOCKS if block not in dict(OUTSIDE)]
    return any(block_of(device, BLOCKS) in inside for device in devices)


def flat_int1(run):
    with open(os.path.join(run, "cells.spice")) as handle:
        cells = read_subckts(handle.read())
    cell = cells.get("wt_int1")
    if cell is None:
        raise MeasurementError("no .subckt wt_int1 in cells.spice")
    nested = [card.name for card in cell.cards if (card.model or "").lower() in cells]
    if nested:
        raise MeasurementError(f"wt_int1 in cells.spice is not flat ({', '.join(nested)})")
    return cell


def plan(run, devices):
    """Blocks, classifier and a note for the log, after the device names that the run gives."""
    if schematic_names(devices):
        return BLOCKS, None, None
    try:
        classify = by_connection(INT1, connection_blocks(flat_int1(run), CONNECTIONS), OUTSIDE)
        for device in devices:
            classify(device)
    except (OSError, MeasurementError) as err:
        def classify(device):
            return "int1" if card_below(device, INT1) else block_of(device, OUTSIDE)
        return (OUTSIDE + [("int1", [])], classify,
                f"int1's devices are not named as in the schematic and their nets could not "
                f"be read ({err}), so int1 is one block")
    return (BLOCKS, classify, "int1's devices are not named as in the schematic (extracted), "
            "so its blocks are split by each device's nets in cells.spice")


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vectors = read_ascii_raw(os.path.join(run, "noise_split.raw"))
        blocks, classify, note = plan(run, device_totals(vectors))
        if note:
            print(f"noise split: {note}")
        values, devices = split(vectors, blocks, classify=classify)
    except MeasurementError as err:
        print(f"noise split: {err}", file=sys.stderr)
        return 1

    classify = classify or (lambda device: block_of(device, blocks))
    members = {block: 0 for block in values}
    for device in devices:
        members[classify(device)] += 1
    for block, value in values.items():
        if members[block]:
            print(f"{block}_uvrms = {1e6 * value:.3f}")
        else:
            print(f"noise split: no device in block {block}, so it is not printed")

    # largest single devices, as text for the log
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:8]:
        print(f"device {device}: {1e6 * value:.2f} uVrms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
