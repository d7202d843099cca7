import pytest

from waitune_meas.command_bench import block_deck, corner_header
from waitune_meas.waveform import MeasurementError

HEADER = ".include /kit/sky130A/libs.tech/combined/models.spice\n.param vdd=1.8\n"
NETLIST = ".subckt wt_quad da db gx gy vc1 vc2 vss w=16 l=8\nr1 da db 1k\n.ends\n"
TEMPLATE = """bench: a quad
.include $ROOT/cells/wt_quad.spice
xq a b c d e f 0 wt_quad
.param dvc=0.2
echo "probe = 1"
.end
"""


def files(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "bench.sp").write_text(TEMPLATE)
    return tmp_path / "bench.sp", tmp_path / "header.spice", tmp_path / "cells.spice"


def test_block_deck_includes_replaces_and_drops(tmp_path):
    template, header, netlist = files(tmp_path)
    deck = block_deck(template, tmp_path, header, netlist, control=".control\nop\n.endc\n",
                      replace={".param dvc=0.2\n": ".param dvc=0.25\n"}, drop=r"^echo")
    text = deck.read_text()
    assert text.splitlines()[0] == "bench: a quad"
    assert f".include {header}" in text and f".include {netlist}" in text
    assert "$ROOT/cells" not in text and "probe" not in text
    assert ".param dvc=0.25" in text
    assert text.index(".control") < text.rindex(".end\n") and text.rstrip().endswith(".end")


def test_block_deck_replace_must_match_once(tmp_path):
    template, header, netlist = files(tmp_path)
    with pytest.raises(MeasurementError):
        block_deck(template, tmp_path, header, netlist, replace={".param nothing\n": ""})


def test_block_deck_unknown_cell_fails(tmp_path):
    template, header, netlist = files(tmp_path)
    template.write_text(TEMPLATE.replace("wt_quad\n.param", "wt_nothing\n.param"))
    with pytest.raises(MeasurementError):
        block_deck(template, tmp_path, header, netlist)


def test_corner_header_from_run_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\n.param vdd=1.8\n.include cells.spice\nx1 a b c\n")
    header = corner_header(tmp_path)
    assert header.read_text() == ".temp 27\n.param vdd=1.8\n"


def test_corner_header_without_cells_line_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    (tmp_path / "run.sp").write_text("* run at tt\n.temp 27\n")
    with pytest.raises(MeasurementError):
        corner_header(tmp_path)
