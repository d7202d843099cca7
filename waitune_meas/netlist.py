"""SPICE subcircuits as cards, and the loop cuts that the stability benches make in them."""
import re
from dataclasses import dataclass, field

from waitune_meas.waveform import MeasurementError

MOSFET_MODEL = re.compile(r"[np]fet|[np]mos", re.IGNORECASE)


class NetlistError(MeasurementError):
    pass


@dataclass
class Card:
    tokens: list

    @property
    def name(self):
        return self.tokens[0].lower()

    @property
    def model(self):
        """Last token that is not a parameter: a subcircuit or model name."""
        bare = [k for k, token in enumerate(self.tokens) if "=" not in token]
        return self.tokens[bare[-1]] if len(bare) > 1 else None

    @property
    def nodes(self):
        """Terminal nets, lower case: an x card's up to its subcircuit, an m card's four,
        any other card's first two."""
        bare = [k for k, token in enumerate(self.tokens) if "=" not in token]
        if self.name.startswith("x"):
            return [token.lower() for token in self.tokens[1:bare[-1]]]
        if self.name.startswith("m"):
            return [token.lower() for token in self.tokens[1:5]]
        return [token.lower() for token in self.tokens[1:3]]

    def is_mosfet(self):
        if self.name.startswith("m"):
            return True
        return (self.name.startswith("x") and len(self.nodes) == 4
                and bool(MOSFET_MODEL.search(self.model or "")))

    def text(self):
        return " ".join(self.tokens)


@dataclass
class Subckt:
    name: str
    ports: list
    params: list = field(default_factory=list)
    cards: list = field(default_factory=list)

    def instance(self, name):
        for card in self.cards:
            if card.name == name.lower():
                return card
        return None

    def text(self):
        head = " ".join([".subckt", self.name] + self.ports + self.params)
        return "\n".join([head] + [card.text() for card in self.cards] + [f".ends {self.name}"])


# READING

def tokens(line):
    """Whitespace-separated fields, with {...} and '...' expressions and 'a = b' kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:[^\s{']|\{[^}]*\}|'[^']*')+", line)


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckts(text):
    """Every .subckt of a netlist by lower-case name; cards outside them are refused."""
    cells = {}
    current = None
    for line in logical_lines(text):
        fields = tokens(line)
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {fields[1]} inside {current.name}")
            if len(fields) < 2:
                raise NetlistError(f"unnamed .subckt: {line!r}")
            ports = [f.lower() for f in fields[2:] if "=" not in f]
            params = [f for f in fields[2:] if "=" in f]
            current = Subckt(fields[1].lower(), ports, params)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            cells[current.name] = current
            current = None
        elif current is not None:
            if keyword.startswith("."):
                raise NetlistError(f"control card {fields[0]} inside {current.name}")
            current.cards.append(Card(fields))
        elif keyword in (".include", ".lib", ".param", ".option", ".options", ".end"):
            continue
        else:
            raise NetlistError(f"card outside any .subckt: {line!r}")
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return cells


# LOOP CUTS

@dataclass
class Cut:
    block: str           # instance name in the schematic, prefix of its nets once extracted
    gates: tuple = ("s1p", "s1n")

    @property
    def tail(self):
        return f"{self.block}_tail"


OTA_INPUT = Cut("xota")
CM_SENSE = Cut("xcm")
INT2_CM_SENSE = Cut("xcm", ("s2p", "s2n"))


def cut_gates(cells, cell, name, cut, ports):
    """Copy of cell under name, with the cut's gates moved from cut.gates onto new ports.

    Returns the copy and the (card, old net, new net) of each move.
    """
    # Rule: in the schematic, the first two pins of the block's instance, which must be
    # the two gate nets in order; in a flat (extracted) cell, every MOSFET with a source or
    # drain on the block's tail net (block_tail) and its gate on one of the gate nets,
    # since the layout draws each device as fingers and Magic names either end the drain.
    # The schematic cut moves exactly the two pins, the flat one at least one device on
    # each gate net, or the cut fails.
    source = cells.get(cell.lower())
    if source is None:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    if len(ports) != len(cut.gates):
        raise NetlistError(f"{len(ports)} new ports for {len(cut.gates)} gate nets")
    clash = set(ports) & set(source.ports)
    if clash:
        raise NetlistError(f"new ports {sorted(clash)} are already ports of {cell}")

    copy = Subckt(name.lower(), source.ports + list(ports), list(source.params),
                  [Card(list(card.tokens)) for card in source.cards])
    port_of = dict(zip(cut.gates, ports))
    moves = []
    block = copy.instance(cut.block)
    if block is not None:
        pins = block.nodes[:len(cut.gates)]
        if tuple(pins) != cut.gates:
            raise NetlistError(
                f"{cut.block} in {cell} has first pins {pins}, expected {list(cut.gates)}")
        for k, net in enumerate(pins):
            block.tokens[1 + k] = port_of[net]
            moves.append((block.name, net, port_of[net]))
    else:
        for card in copy.cards:
            if not card.is_mosfet():
                continue
            drain, gate, source_net, bulk = card.nodes
            if cut.tail in (drain, source_net) and gate in cut.gates:
                card.tokens[2] = port_of[gate]
                moves.append((card.name, gate, port_of[gate]))

    found = sorted(set(net for _, net, _ in moves))
    if found != sorted(cut.gates) or (block is not None and len(moves) != 2):
        listed = ", ".join(f"{card} on {net}" for card, net, _ in moves) or "none"
        raise NetlistError(
            f"{cell}: expected a cut on each of {list(cut.gates)} "
            f"({cut.block} or MOSFETs on {cut.tail}), found {listed}")
    return copy, moves


# SUPPLY CURRENT

def is_capacitor(card):
    return card.name.startswith("c") or "cap" in (card.model or "").lower()


def supply_devices(cells, cell, block, supply):
    """MOSFETs of a block that draw current from a supply, as ngspice paths below the
    cell's instance (xota.xm5), each with its model.

    In the schematic the block is an instance, and these are its subcircuit's MOSFETs with
    drain or source on the pin wired to the supply; in a flat cell, the MOSFETs with drain
    or source on the supply and another terminal on one of the block's nets (block_*).
    Any other device of the block between the supply and a net, capacitors aside, fails.
    """
    source = cells.get(cell.lower())
    if source is None:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    supply = supply.lower()
    instance = source.instance(block)
    if instance is not None:
        inner = cells.get((instance.model or "").lower())
        if inner is None:
            raise NetlistError(f"{block} in {cell} is no subcircuit of the netlist")
        rails = {port for port, net in zip(inner.ports, instance.nodes) if net == supply}
        candidates = [(f"{block}.{card.name}", card) for card in inner.cards]
        belongs = [True] * len(candidates)
    else:
        rails = {supply}
        prefix = block.lower() + "_"
        candidates = [(card.name, card) for card in source.cards]
        belongs = [any(net.startswith(prefix) for net in card.nodes) for _, card in candidates]
    if not rails:
        raise NetlistError(f"{block} in {cell} has no pin on {supply}")

    found = []
    for (path, card), inside in zip(candidates, belongs):
        if not inside or not rails & set(card.nodes) or is_capacitor(card):
            continue
        if not card.is_mosfet():
            raise NetlistError(f"{path} ({card.model}) joins {supply} and is no MOSFET")
        drain, gate, source_net, bulk = card.nodes
        if rails & {drain, source_net}:
            found.append((path, card.model))
    if not found:
        raise NetlistError(f"{cell}: no MOSFET of {block} on {supply}")
    return found


def ngspice_device(path, model, top):
    """ngspice's name for a MOSFET at path below instance top: the kit's inner device of
    an x-instance, or the m card itself."""
    if path.rsplit(".", 1)[-1].startswith("m"):
        return f"m.{top}.{path}"
    return f"m.{top}.{path}.m{model.lower()}"
