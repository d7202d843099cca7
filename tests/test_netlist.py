from collections import Counter
from pathlib import Path

import pytest

from waitune_meas.command_bench import (FAILURE, bench_cells, instance_models, kit_root,
                                        read_figures)
from waitune_meas.netlist import (CM_SENSE, INT2_CM_SENSE, OTA_INPUT, NetlistError, cut_gates,
                                  ngspice_device, read_subckts, supply_devices, tokens)
from waitune_meas.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FLAT = ROOT / "tests" / "cases" / "wt_int1_flat.spice"
LEVEL_CELLS = ["wt_int1", "wt_int2", "wt_ota", "wt_cmloop", "wt_fold", "wt_quad"]


def schematic():
    cells = {}
    for name in LEVEL_CELLS:
        cells.update(read_subckts((ROOT / "cells" / f"{name}.spice").read_text()))
    return cells


def flat(edit=None):
    text = FLAT.read_text()
    return read_subckts(edit(text) if edit else text)


def changed(before, after):
    """Cards whose text differs, by name."""
    old = {card.name: card.text() for card in before.cards}
    return {card.name: card.text() for card in after.cards if old[card.name] != card.text()}


# READING

def test_tokens_keep_expressions_and_parameters_whole():
    assert tokens("xm1 d g s b nfet w = {4*s} l={ 2 * kb } m=8") == [
        "xm1", "d", "g", "s", "b", "nfet", "w={4*s}", "l={ 2 * kb }", "m=8"]


def test_continuations_and_comments():
    cells = read_subckts(".subckt a p q\n* note\nxm1 d p\n+ s q nfet_x w=1 $ trailing\n.ends\n")
    card = cells["a"].cards[0]
    assert card.nodes == ["d", "p", "s", "q"] and card.model == "nfet_x" and card.is_mosfet()


def test_unreadable_netlists_fail():
    for text in [".subckt a p\nxm1 p p p p nfet\n", "xm1 d g s b nfet\n",
                 ".subckt a p\n.subckt b q\n.ends\n.ends\n", "+ w=1\n"]:
        with pytest.raises(NetlistError):
            read_subckts(text)


def test_flat_case_holds_every_schematic_device():
    cells = schematic()
    count = Counter()

    def walk(cell, scale=1):
        defaults = dict(param.split("=") for param in cells[cell].params)
        for card in cells[cell].cards:
            given = next((t[2:].strip("{}") for t in card.tokens if t.startswith("m=")), "1")
            multiple = scale * int(defaults.get(given, given))
            if card.model.lower() in cells:
                walk(card.model.lower(), multiple)
            else:
                count[card.model.lower()] += multiple
    walk("wt_int1")

    devices = Counter(card.model.lower() for card in flat()["wt_int1"].cards
                      if card.name.startswith("x"))
    assert devices == count
    assert flat()["wt_int1"].ports == cells["wt_int1"].ports


# CUTS

@pytest.mark.parametrize("cut, block", [(OTA_INPUT, "xota"), (CM_SENSE, "xcm")])
def test_schematic_cut_moves_the_block_pins(cut, block):
    cells = schematic()
    copy, moves = cut_gates(cells, "wt_int1", "wt_int1_cut", cut, ("gp", "gn"))
    assert moves == [(block, "s1p", "gp"), (block, "s1n", "gn")]
    assert copy.name == "wt_int1_cut"
    assert copy.ports == cells["wt_int1"].ports + ["gp", "gn"]
    edits = changed(cells["wt_int1"], copy)
    assert list(edits) == [block]
    assert copy.instance(block).nodes[:2] == ["gp", "gn"]
    assert cells["wt_int1"].instance(block).nodes[:2] == ["s1p", "s1n"]
    assert read_subckts(copy.text())["wt_int1_cut"].ports == copy.ports


def test_int2_cut_moves_its_own_sense_pins():
    cells = schematic()
    copy, moves = cut_gates(cells, "wt_int2", "wt_int2_cut", INT2_CM_SENSE, ("kp", "kn"))
    assert moves == [("xcm", "s2p", "kp"), ("xcm", "s2n", "kn")]
    assert list(changed(cells["wt_int2"], copy)) == ["xcm"]
    assert copy.instance("xcm").nodes[2:4] == ["s2p", "s2n"]
    with pytest.raises(NetlistError, match="first pins"):
        cut_gates(cells, "wt_int2", "wt_int2_cut", CM_SENSE, ("kp", "kn"))


@pytest.mark.parametrize("cut, devices", [(OTA_INPUT, {"x75": "s1p", "x17": "s1n"}),
                                          (CM_SENSE, {"x34": "s1p", "x50": "s1n"})])
def test_flat_cut_moves_only_the_gates(cut, devices):
    cells = flat()
    copy, moves = cut_gates(cells, "wt_int1", "wt_int1_cut", cut, ("gp", "gn"))
    assert {card: old for card, old, _ in moves} == devices
    edits = changed(cells["wt_int1"], copy)
    assert set(edits) == set(devices)
    for name, net in devices.items():
        old = cells["wt_int1"].instance(name)
        new = copy.instance(name)
        assert new.nodes[1] == {"s1p": "gp", "s1n": "gn"}[net]
        assert new.nodes[0::2] == old.nodes[0::2] and new.nodes[3] == old.nodes[3]
    assert copy.ports[-2:] == ["gp", "gn"]


def test_flat_cut_leaves_the_other_pair_alone():
    copy, _ = cut_gates(flat(), "wt_int1", "wt_int1_cut", OTA_INPUT, ("gp", "gn"))
    assert copy.instance("x34").nodes[1] == "s1p" and copy.instance("x50").nodes[1] == "s1n"


def test_flat_cut_with_one_device_missing_fails():
    cells = flat(lambda text: text.replace("X17 xota_o1p s1n xota_tail", "X17 xota_o1p s1n x"))
    with pytest.raises(NetlistError, match="x75 on s1p"):
        cut_gates(cells, "wt_int1", "wt_int1_cut", OTA_INPUT, ("gp", "gn"))


def test_flat_cut_moves_every_finger_either_way_round():
    fingers = ("X998 xota_o1n s1p xota_tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5\n"
               "X999 xota_tail s1n xota_o1p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5\n.ends")
    cells = flat(lambda text: text.replace(".ends", fingers))
    copy, moves = cut_gates(cells, "wt_int1", "wt_int1_cut", OTA_INPUT, ("gp", "gn"))
    assert {card: old for card, old, _ in moves}["x998"] == "s1p"
    assert copy.instance("x999").nodes[1] == "gn" and len(moves) == 4


def test_flat_cut_with_both_on_one_side_fails():
    cells = flat(lambda text: text.replace("X17 xota_o1p s1n", "X17 xota_o1p s1p"))
    with pytest.raises(NetlistError):
        cut_gates(cells, "wt_int1", "wt_int1_cut", OTA_INPUT, ("gp", "gn"))


def test_schematic_cut_on_other_pins_fails():
    cells = schematic()
    card = cells["wt_int1"].instance("xota")
    card.tokens[1], card.tokens[2] = card.tokens[2], card.tokens[1]
    with pytest.raises(NetlistError, match="first pins"):
        cut_gates(cells, "wt_int1", "wt_int1_cut", OTA_INPUT, ("gp", "gn"))


def test_cut_needs_the_cell_and_fresh_ports():
    with pytest.raises(NetlistError):
        cut_gates(schematic(), "wt_int9", "wt_int1_cut", OTA_INPUT, ("gp", "gn"))
    with pytest.raises(NetlistError):
        cut_gates(schematic(), "wt_int1", "wt_int1_cut", OTA_INPUT, ("gp", "vdd"))


# OTA SUPPLY DEVICES

OTA_SUPPLY = Counter({"sky130_fd_pr__pfet_01v8_lvt": 7, "sky130_fd_pr__pfet_01v8": 2})


def test_ota_supply_devices_in_both_views():
    hierarchical = supply_devices(schematic(), "wt_int1", "xota", "vdd")
    assert {path for path, _ in hierarchical} == {
        "xota.xmpd", "xota.xm3", "xota.xm4", "xota.xm3f", "xota.xm4f", "xota.xm5",
        "xota.xm6", "xota.xmcd", "xota.xmce"}
    assert Counter(model.lower() for _, model in hierarchical) == OTA_SUPPLY
    extracted = supply_devices(flat(), "wt_int1", "xota", "vdd")
    assert Counter(model.lower() for _, model in extracted) == OTA_SUPPLY


def test_supply_devices_refuse_a_resistor_on_the_supply():
    resistor = "X999 vdd xota_o1n vss sky130_fd_pr__res_high_po w=1 l=9\n.ends"
    cells = flat(lambda text: text.replace(".ends", resistor))
    with pytest.raises(NetlistError, match="no MOSFET"):
        supply_devices(cells, "wt_int1", "xota", "vdd")


def test_ngspice_names():
    assert (ngspice_device("xota.xm5", "sky130_fd_pr__pfet_01v8", "xint1")
            == "m.xint1.xota.xm5.msky130_fd_pr__pfet_01v8")
    assert (ngspice_device("x12", "SKY130_FD_PR__PFET_01V8", "xint1")
            == "m.xint1.x12.msky130_fd_pr__pfet_01v8")
    assert ngspice_device("m3", "pmos", "xint1") == "m.xint1.m3"


# BENCH CELLS AND FIGURES

def test_deck_cells_come_from_the_project_and_the_kit(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "wt_top.spice").write_text(
        "* top\n.subckt wt_top a b\nxi a b vdd vss vss vdd sky130_fd_sc_hd__inv_1\n"
        "xq a b wt_quad\n.ends\n")
    library = tmp_path / "kit" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    library.mkdir(parents=True)
    (library / "sky130_fd_sc_hd.spice").write_text(
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
        "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n")
    deck = "title\nx1 n1 n2 wt_top\nx2 n1 n2 wt_int1_cut\n.control\nx3 not a card\n.endc\n"
    assert instance_models(deck) == ["wt_top", "wt_int1_cut"]
    found = bench_cells(instance_models(deck), {"wt_quad", "wt_int1_cut"}, cells, tmp_path / "kit")
    assert set(found) == {"wt_top", "sky130_fd_sc_hd__inv_1"}
    with pytest.raises(MeasurementError):
        bench_cells(["wt_missing"], set(), cells, tmp_path / "kit")


def test_kit_root_from_the_header():
    header = "* tt\n.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice\n"
    assert kit_root(header) == Path("/opt/pdk/sky130A")
    with pytest.raises(MeasurementError):
        kit_root("* tt\n.temp 27\n")


def test_figures_are_read_whole():
    output = "pm_deg = 1\nint1: pm 64 deg\npm_deg = 6.401e+01\nugf_mhz = 73.9\n"
    assert read_figures(output, ["pm_deg", "ugf_mhz"]) == {"pm_deg": 64.01, "ugf_mhz": 73.9}
    with pytest.raises(MeasurementError, match="a0_db"):
        read_figures(output, ["pm_deg", "a0_db"])
    with pytest.raises(MeasurementError):
        read_figures("pm_deg = nan\n", ["pm_deg"])
    with pytest.raises(MeasurementError):
        read_figures("pm_deg = $&pm\n", ["pm_deg"])


def test_ngspice_failures_are_recognised():
    for line in ["Error: measure fc (WHEN) : out of interval",
                 "ERROR: output common mode off its reference, no figures",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
                 "tran simulation(s) aborted"]:
        assert FAILURE.search(line)
    for line in ["Warning: Drain conductance reset to 1.0e3 mho.", "pm_deg = 59.3",
                 "Note: Dynamic gmin stepping completed"]:
        assert not FAILURE.search(line)
