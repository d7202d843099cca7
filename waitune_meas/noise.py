"""Per-block split of the integrated noise that ngspice leaves in its noise2 plot."""
import math

from waitune_meas.waveform import MeasurementError

TOTAL = "inoise_total"


def read_ascii_raw(path):
    """Name and value of every vector in a one-point ascii rawfile."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as err:
        raise MeasurementError(f"{path}: unreadable ({err})") from err

    header = {}
    names = []
    values = []
    section = "header"
    for line in lines:
        if section == "header":
            if line.startswith("Variables:"):
                section = "variables"
            elif ":" in line:
                key, _, value = line.partition(":")
                header[key.strip()] = value.strip()
        elif section == "variables":
            if line.startswith("Values:"):
                section = "values"
                continue
            fields = line.split()
            if len(fields) < 2:
                raise MeasurementError(f"{path}: garbled variable line {line!r}")
            name = fields[1]
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
        elif line.strip():
            fields = line.split()
            values.append(fields[-1])

    if header.get("No. Points") != "1":
        raise MeasurementError(f"{path}: expected one point, header says {header.get('No. Points')}")
    if not names or len(values) != len(names) or str(len(names)) != header.get("No. Variables"):
        raise MeasurementError(f"{path}: {len(names)} variables against {len(values)} values")
    try:
        numbers = [float(value) for value in values]
    except ValueError as err:
        raise MeasurementError(f"{path}: garbled value ({err})") from err
    if not all(math.isfinite(number) and number >= 0 for number in numbers):
        raise MeasurementError(f"{path}: negative or non-finite noise")
    return dict(zip(names, numbers))


def device_totals(vectors):
    """Integrated input noise of each device, in V rms.

    ngspice lists a device's total under its own name and each of its sources under
    the name with one more suffix (m.x1.m0.id, r.x1.r0_thermal). Sources whose device
    total is listed are dropped, so that nothing is counted twice.
    """
    if TOTAL not in vectors:
        raise MeasurementError(f"no {TOTAL} in the noise plot")
    entries = {name[len(TOTAL) + 1:]: value for name, value in vectors.items()
               if name[:len(TOTAL) + 1] in (TOTAL + ".", TOTAL + "_")}
    if not entries:
        raise MeasurementError("the noise plot lists no device")

    totals = {}
    for name, value in entries.items():
        if any(_is_source_of(name, separator, entries) for separator in "._"):
            continue
        totals[name] = value
    return totals


def _is_source_of(name, separator, entries):
    owner, found, source = name.rpartition(separator)
    return bool(found) and source.isalnum() and owner in entries


def device_path(device):
    """Instance path of a device, without ngspice's type letter (m.xint1.xin.xm1.m0)."""
    head, dot, tail = device.partition(".")
    return tail if dot and len(head) == 1 else device


def block_of(device, blocks):
    """First block whose instance prefix the device's path starts with, else 'rest'."""
    path = device_path(device)
    for block, prefixes in blocks:
        if any(path.startswith(prefix) for prefix in prefixes):
            return block
    return "rest"


def card_below(device, top):
    """Card directly below instance top in a device's path (x12 of m.xint1.x12.m0), or None."""
    parts = device_path(device).split(".")
    return parts[1] if len(parts) > 2 and parts[0] == top else None


def connection_blocks(cell, rules):
    """Block of each card of a flat cell, by the first rule that its nets meet, else 'rest'.

    A rule is (block, terminal, nets): terminal 'gate' (a MOSFET's) or 'any', and a net
    ending in '*' stands for every net that starts so.
    """
    def meets(card, terminal, nets):
        if terminal == "gate":
            pins = [card.nodes[1]] if card.is_mosfet() else []
        else:
            pins = card.nodes
        return any(pin == net or (net.endswith("*") and pin.startswith(net[:-1]))
                   for pin in pins for net in nets)

    return {card.name: next((block for block, terminal, nets in rules
                             if meets(card, terminal, nets)), "rest")
            for card in cell.cards}


def by_connection(top, cards, outside):
    """Classifier for split: devices below top by their card's block, others by prefix."""
    def classify(device):
        name = card_below(device, top)
        if name is None:
            return block_of(device, outside)
        if name not in cards:
            raise MeasurementError(f"{device}: no card {name} in {top}'s netlist")
        return cards[name]
    return classify


def split(vectors, blocks, tolerance=0.01, classify=None):
    """Noise of each block in V rms, summed in power over its devices, and each device's.

    classify names a device's block (default: by the blocks' prefixes, else 'rest').
    Fails if the blocks do not add up, in power, to the plot's total within the
    relative tolerance.
    """
    classify = classify or (lambda device: block_of(device, blocks))
    totals = device_totals(vectors)
    power = {block: 0.0 for block, _ in blocks}
    power["rest"] = 0.0
    for device, value in totals.items():
        block = classify(device)
        if block not in power:
            raise MeasurementError(f"{device}: block {block} is not one of the split's")
        power[block] += value ** 2

    total = vectors[TOTAL] ** 2
    if total <= 0:
        raise MeasurementError(f"{TOTAL} is zero")
    gap = sum(power.values()) / total - 1
    if abs(gap) > tolerance:
        raise MeasurementError(
            f"the devices add up to {100 * gap:+.2f} % of the total noise power, "
            f"more than {100 * tolerance:.1f} % off")
    return {block: math.sqrt(value) for block, value in power.items()}, totals
