import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("schematic", ROOT / "layout" / "schematic.py")
schematic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(schematic)

MODEL = """* amplifier
.subckt amp inp inn out vdd vss cc_w=19.5 cc_l=19.5
+ rz_l = 2.0 no=20
xrz a b vss res l={rz_l}
.ends
"""
CELL = """.subckt stage inp inn out vdd vss
* keeps its defaults but the sinks
xamp inp inn out vdd vss amp no=8 cc_l=21 $ a trailing note
.ends
"""
NAMES = ["cc_w", "cc_l", "rz_l", "no"]


def test_own_values_over_the_defaults():
    sizes = schematic.parameters(CELL, "xamp", MODEL, "amp", NAMES)
    assert sizes == {"cc_w": 19.5, "cc_l": 21.0, "rz_l": 2.0, "no": 8.0}


def test_the_drawn_ota_reads_the_schematic():
    sizes = schematic.sizes("wt_int1", "xota", "wt_ota", NAMES, ROOT / "cells")
    assert set(sizes) == set(NAMES) and all(value > 0 for value in sizes.values())


@pytest.mark.parametrize("cell, instance, model, names, match", [
    (CELL, "xamp", MODEL, NAMES + ["cc_m"], "has no"),
    (CELL, "xother", MODEL, NAMES, "0 instances"),
    (CELL + CELL, "xamp", MODEL, NAMES, "2 instances"),
    (CELL, "xamp", "+ cc_w=1\n" + MODEL, NAMES, "continuation"),
    (CELL.replace("no=8", "no={2*4}"), "xamp", MODEL, NAMES, "not a plain number"),
    (CELL.replace("no=8", "no=8u"), "xamp", MODEL, NAMES, "not a plain number"),
    (CELL.replace("no=8", "nf=8"), "xamp", MODEL, NAMES, "does not have"),
    (CELL.replace(" amp ", " opamp "), "xamp", MODEL, NAMES, "not amp"),
    (CELL, "xamp", MODEL.replace(".subckt amp", ".subckt ampx"), NAMES, "0 .subckt"),
])
def test_unreadable_schematics_fail(cell, instance, model, names, match):
    with pytest.raises(schematic.SchematicError, match=match):
        schematic.parameters(cell, instance, model, "amp", names)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        schematic.sizes("wt_int1", "xota", "wt_no_such_cell", NAMES, ROOT / "cells")
