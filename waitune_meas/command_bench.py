"""Command benches: a deck around a cut copy of the cell that signoff supplies, run by ngspice."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from waitune_meas.netlist import Card, NetlistError, cut_gates, logical_lines, read_subckts, tokens
from waitune_meas.waveform import MeasurementError

KIT_DEVICE = re.compile(r"sky130_fd_pr__", re.IGNORECASE)
STANDARD_CELL = re.compile(r"(sky130_fd_sc_[a-z]+)__", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"^\s*error|aborted|timestep too small", re.IGNORECASE)


# DECK CELLS

def instance_models(deck):
    """Subcircuit names of the deck's own x cards, before its .control section."""
    models = []
    for line in logical_lines(deck):
        if line.lower().startswith(".control"):
            break
        if line.lower().startswith("x"):
            card = Card(tokens(line))
            if card.model is None:
                raise NetlistError(f"instance with no subcircuit: {line!r}")
            models.append(card.model.lower())
    return models


def kit_root(header):
    """The kit's folder (.../sky130A), from the first model file that the header includes."""
    for line in header.splitlines():
        match = re.match(r"\s*\.(?:include|lib)\s+\"?(\S+?)/libs\.tech/", line, re.IGNORECASE)
        if match:
            return Path(match.group(1))
    raise MeasurementError("the signoff header includes no model file under libs.tech")


def bench_cells(models, supplied, cells_dir, kit):
    """Subcircuits that the models need beyond the supplied ones, found in the project's
    cells (cells/NAME.spice) or the kit's standard cells, with everything they use."""
    found = {}
    libraries = {}
    pending = list(models)
    while pending:
        model = pending.pop()
        if model in supplied or model in found or KIT_DEVICE.match(model):
            continue
        standard = STANDARD_CELL.match(model)
        if standard:
            library = standard.group(1).lower()
            if library not in libraries:
                path = kit / "libs.ref" / library / "spice" / f"{library}.spice"
                libraries[library] = read_subckts(_read(path))
            cells = libraries[library]
        else:
            cells = read_subckts(_read(Path(cells_dir) / f"{model}.spice"))
        if model not in cells:
            raise NetlistError(f"no .subckt {model} where the bench looked for it")
        found[model] = cells[model]
        pending += [card.model.lower() for card in cells[model].cards
                    if card.name.startswith("x") and card.model]
    return found


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise MeasurementError(f"{path}: unreadable ({err})") from err


# RUN

def run_ngspice(deck, log):
    """ngspice in batch mode on deck, its whole output in log; fails on any error line."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exit status {result.returncode}, see {log}")
    failures = [line.strip() for line in result.stdout.splitlines() if FAILURE.search(line)]
    if failures:
        raise MeasurementError(f"ngspice: {failures[0]} (see {log})")
    return result.stdout


def read_figures(output, names):
    """Last value printed as 'name = number' for each name; all must be there and finite."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = match.group(2)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"no figure {', '.join(missing)} in the ngspice output")
    figures = {}
    for name in names:
        try:
            figures[name] = float(values[name])
        except ValueError as err:
            raise MeasurementError(f"{name} reads {values[name]!r}, no number") from err
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"{name} is {values[name]}")
    return figures


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; signoff runs this bench")
    return value


def cut_bench(template, cuts, names, replace=None):
    """Run the deck template around cut copies of cells and return its figures.

    cuts holds (cell, copy, cut, ports) for each copy: a cell that signoff supplies is cut
    in that view, any other in the project's cells. The template names each copy as its
    subcircuit. replace, given the supplied cells, returns words of the template and the
    text that stands for each (device names); every word must occur once.
    """
    run = Path(environment("SIGNOFF_DIR"))
    header_path = environment("SIGNOFF_HEADER")
    netlist_path = Path(environment("SIGNOFF_NETLIST"))
    header = _read(header_path)
    supplied = read_subckts(_read(netlist_path))
    root = Path(__file__).resolve().parents[1]

    copies = {}
    for cell, copy, cut, ports in cuts:
        if cell.lower() in supplied:
            source = supplied
        else:
            source = read_subckts(_read(root / "cells" / f"{cell}.spice"))
        cut_cell, moves = cut_gates(source, cell, copy, cut, ports)
        for card, old, new in moves:
            print(f"cut: {cell} {card} gate moved from {old} to port {new}", flush=True)
        copies[copy.lower()] = cut_cell

    deck = _read(template)
    for word, text in (replace(supplied) if replace else {}).items():
        if deck.count(word) != 1:
            raise MeasurementError(f"{template}: {word} occurs {deck.count(word)} times, not once")
        deck = deck.replace(word, text)
    models = instance_models(deck)
    for copy, cut_cell in copies.items():
        if copy not in models:
            raise MeasurementError(f"{template} has no instance of {copy}")
        models += [card.model.lower() for card in cut_cell.cards
                   if card.name.startswith("x") and card.model]
    needed = bench_cells(models, set(supplied) | set(copies), root / "cells", kit_root(header))

    includes = [header_path, str(netlist_path)]
    for copy, cut_cell in copies.items():
        (run / f"{copy}.spice").write_text(cut_cell.text() + "\n")
        includes.append(str(run / f"{copy}.spice"))
    (run / "bench_cells.spice").write_text(
        "\n\n".join(subckt.text() for subckt in needed.values()) + "\n")
    includes.append(str(run / "bench_cells.spice"))
    title, _, body = deck.partition("\n")
    deck_path = run / Path(template).name
    deck_path.write_text("\n".join([title] + [f".include {path}" for path in includes] + [body]))

    output = run_ngspice(deck_path, run / "ngspice.log")
    return read_figures(output, names)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(name, function, *args, **kwargs):
    """Exit status of a command bench: function's own (0 for none), or 1 with its failure
    on stderr."""
    try:
        return function(*args, **kwargs) or 0
    except (MeasurementError, OSError) as err:
        print(f"{name}: {err}", file=sys.stderr)
        return 1


def main(name, *args, **kwargs):
    """cut_bench's figures printed for signoff, or the failure on stderr; the exit status."""
    return run(name, lambda: report(cut_bench(*args, **kwargs)))


# PLAIN BLOCK DECKS

def corner_header(run):
    """The corner's model lines: signoff's header for a command, or for a post script the
    lines of the run's own deck ahead of its cells."""
    path = Path(environment("SIGNOFF_HEADER"))
    if path.is_file():
        return path
    deck = _read(Path(run) / "run.sp").splitlines()
    marker = [k for k, line in enumerate(deck) if line.strip().lower() == ".include cells.spice"]
    if not marker:
        raise MeasurementError(f"{run}/run.sp has no '.include cells.spice' line")
    header = Path(run) / "block_header.spice"
    header.write_text("\n".join(deck[1:marker[0]]) + "\n")
    return header


def block_deck(template, run, header_path, netlist_path, control="", stem=None,
               replace=None, drop=None):
    """Write template into run with the header, the supplied cells and every other cell it
    needs, and return its path. The template's own cell includes are dropped, and so are
    the lines that match drop; each key of replace must occur once and is replaced; control
    goes in before .end."""
    header = _read(header_path)
    supplied = read_subckts(_read(netlist_path))
    root = Path(__file__).resolve().parents[1]
    stem = stem or Path(template).stem

    text = _read(template)
    for word, new in (replace or {}).items():
        if text.count(word) != 1:
            raise MeasurementError(f"{template}: {word!r} occurs {text.count(word)} times, not once")
        text = text.replace(word, new)
    lines = [line for line in text.splitlines()
             if not re.match(r"\s*\.include\s+\$ROOT/cells/", line, re.IGNORECASE)
             and not (drop and re.search(drop, line, re.IGNORECASE))]
    while lines and not lines[-1].strip():
        lines.pop()
    if control:
        if not lines or lines[-1].strip().lower() != ".end":
            raise MeasurementError(f"{template}: no .end line to put the control section before")
        lines = lines[:-1] + control.strip("\n").splitlines() + [".end"]
    deck = "\n".join(lines)

    needed = bench_cells(instance_models(deck), set(supplied), root / "cells", kit_root(header))
    cells_path = Path(run) / f"{stem}_cells.spice"
    cells_path.write_text("\n\n".join(subckt.text() for subckt in needed.values()) + "\n")
    title, _, body = deck.partition("\n")
    includes = [str(header_path), str(netlist_path), str(cells_path)]
    deck_path = Path(run) / f"{stem}.sp"
    deck_path.write_text("\n".join([title] + [f".include {path}" for path in includes] + [body]) + "\n")
    return deck_path
