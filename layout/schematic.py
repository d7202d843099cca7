"""Device sizes of a drawn cell's instances, read from the schematic in cells/."""
import re
from pathlib import Path

# Taken from the working folder, as the GDS path is, so that a patched copy of the project
# reads its own cells even where its scripts are links to the original.
CELLS = Path("cells")


class SchematicError(ValueError):
    pass


def cards(text):
    """Fields of each card, with comments dropped, continuations joined and 'a = b' closed up."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s*=\s*", "=", re.split(r"\s[$;]", raw, maxsplit=1)[0].strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def numbers(fields, where):
    values = {}
    for field in fields:
        if "=" not in field:
            continue
        name, value = field.split("=", 1)
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise SchematicError(f"{where}: {field} is not a plain number") from None
    return values


def parameters(cell_text, instance, model_text, model, names):
    """The named parameters of an instance of model, its own values over the defaults of
    the model's .subckt line."""
    found = [card for card in cards(cell_text) if card[0].lower() == instance.lower()]
    if len(found) != 1:
        raise SchematicError(f"{len(found)} instances named {instance}, expected one")
    card = found[0]
    bare = [field for field in card if "=" not in field]
    if bare[-1].lower() != model.lower():
        raise SchematicError(f"{instance} is an instance of {bare[-1]}, not {model}")

    heads = [head for head in cards(model_text)
             if head[0].lower() == ".subckt" and len(head) > 1 and head[1].lower() == model.lower()]
    if len(heads) != 1:
        raise SchematicError(f"{len(heads)} .subckt {model} lines, expected one")
    defaults = numbers(heads[0][2:], f".subckt {model}")
    own = numbers(card[1:], instance)
    unknown = sorted(set(own) - set(defaults))
    if unknown:
        raise SchematicError(f"{instance} sets {unknown}, which {model} does not have")

    merged = {**defaults, **own}
    missing = [name for name in names if name not in merged]
    if missing:
        raise SchematicError(f"{instance} ({model}) has no {missing}")
    return {name: merged[name] for name in names}


def sizes(cell, instance, model, names, folder=CELLS):
    """parameters() for an instance in CELL.spice of a model in MODEL.spice."""
    return parameters((folder / f"{cell}.spice").read_text(), instance,
                      (folder / f"{model}.spice").read_text(), model, names)
