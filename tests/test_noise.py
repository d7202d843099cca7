import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from waitune_meas.netlist import read_subckts
from waitune_meas.noise import (block_of, by_connection, card_below, connection_blocks,
                                device_totals, read_ascii_raw, split)
from waitune_meas.waveform import MeasurementError

BLOCKS = [("quad", ["xint1.xin."]), ("fold", ["xint1.xf.xra.", "xint1.xf.xmta."])]


def rawfile(tmp_path, vectors, points=1, count=None):
    names = list(vectors)
    lines = ["Title: * noise", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names) if count is None else count}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\tv({name})\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, name in enumerate(names):
        lines.append(f"{' 0' if k == 0 else ''}\t{vectors[name]!r}")
    path = tmp_path / "noise_split.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


def plot(**devices):
    """A noise plot whose devices carry one thermal and one flicker part each."""
    vectors = {"inoise_total": math.sqrt(sum(v ** 2 for v in devices.values()))}
    for name, value in devices.items():
        vectors[f"inoise_total.{name}"] = value
        vectors[f"inoise_total.{name}.id"] = value * 0.6
        vectors[f"inoise_total.{name}.1overf"] = value * 0.8
    return vectors


# RAW FILE

def test_raw_file_round_trip(tmp_path):
    vectors = {"inoise_total": 5e-6, "inoise_total.m.xint1.xin.xm1.m0": 3e-6,
               "onoise_total": 1e-3}
    assert read_ascii_raw(rawfile(tmp_path, vectors)) == pytest.approx(vectors)


def test_raw_file_rejects_garbage(tmp_path):
    with pytest.raises(MeasurementError):
        read_ascii_raw(tmp_path / "missing.raw")
    with pytest.raises(MeasurementError):
        read_ascii_raw(rawfile(tmp_path, {"inoise_total": 1e-6}, points=2))
    with pytest.raises(MeasurementError):
        read_ascii_raw(rawfile(tmp_path, {"inoise_total": 1e-6, "a": 1e-6}, count=3))
    with pytest.raises(MeasurementError):
        read_ascii_raw(rawfile(tmp_path, {"inoise_total": -1e-6}))
    path = rawfile(tmp_path, {"inoise_total": 1e-6})
    path.write_text(path.read_text().replace("1e-06", "1e-0x"))
    with pytest.raises(MeasurementError):
        read_ascii_raw(path)
    path.write_text(path.read_text().split("Values:")[0])
    with pytest.raises(MeasurementError):
        read_ascii_raw(path)


# DEVICES AND BLOCKS

def test_sources_are_not_counted_twice():
    vectors = plot(**{"m.xint1.xin.xm1.msky130_fd_pr__nfet_01v8_lvt": 3e-6})
    vectors["inoise_total_r.xint1.xf.xra.rbody"] = 2e-6
    vectors["inoise_total_r.xint1.xf.xra.rbody_thermal"] = 2e-6
    vectors["inoise_total_r.xint1.xf.xra.rbody_1overf"] = 0.0
    vectors["inoise_total_rip"] = 1e-6
    assert device_totals(vectors) == {
        "m.xint1.xin.xm1.msky130_fd_pr__nfet_01v8_lvt": 3e-6,
        "r.xint1.xf.xra.rbody": 2e-6, "rip": 1e-6}


def test_device_totals_need_a_total():
    with pytest.raises(MeasurementError):
        device_totals({"onoise_total": 1e-3})
    with pytest.raises(MeasurementError):
        device_totals({"inoise_total": 1e-6})


def test_block_prefix_stops_at_the_instance():
    assert block_of("m.xint1.xin.xm1.m0", BLOCKS) == "quad"
    assert block_of("m.xint1.xin2.xm1.m0", BLOCKS) == "rest"
    assert block_of("r.xint1.xf.xra.rbody", BLOCKS) == "fold"
    assert block_of("rip", BLOCKS) == "rest"


# SPLIT

def test_split_adds_in_power():
    vectors = plot(**{"m.xint1.xin.xm1.m0": 3e-6, "m.xint1.xin.xm2.m0": 4e-6,
                      "m.xint1.xf.xmta.m0": 12e-6, "m.xbias.xm1.m0": 1e-6})
    blocks, devices = split(vectors, BLOCKS)
    assert blocks["quad"] == pytest.approx(5e-6)
    assert blocks["fold"] == pytest.approx(12e-6)
    assert blocks["rest"] == pytest.approx(1e-6)
    assert len(devices) == 4


def test_split_in_either_order():
    first = plot(**{"m.xint1.xin.xm1.m0": 1e-6, "m.xint1.xf.xra.r0": 7e-6})
    second = plot(**{"m.xint1.xf.xra.r0": 7e-6, "m.xint1.xin.xm1.m0": 1e-6})
    assert split(first, BLOCKS)[0] == pytest.approx(split(second, BLOCKS)[0])
    assert split(first, BLOCKS)[0]["fold"] == pytest.approx(7e-6)


def test_split_fails_when_devices_miss_the_total():
    vectors = plot(**{"m.xint1.xin.xm1.m0": 3e-6, "m.xint1.xin.xm2.m0": 4e-6})
    vectors["inoise_total"] = 7e-6
    with pytest.raises(MeasurementError):
        split(vectors, BLOCKS)
    vectors["inoise_total"] = 0.0
    with pytest.raises(MeasurementError):
        split(vectors, BLOCKS)


# EXTRACTED INT1

CASE = Path(__file__).resolve().parent / "cases" / "noise_extracted"
POST = Path(__file__).resolve().parents[1] / "benches" / "post_noise.py"
INT1_ONLY = math.sqrt(3**2 + 4**2 + 12**2 + 6**2 + 8**2 + 2**2 + 7**2 + 1 + 1 + 2**2)


def post_noise(run):
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(run)})
    assert result.returncode == 0, result.stderr
    figures = {}
    notes = []
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
        elif line.startswith("noise split:"):
            notes.append(line)
    return figures, notes


def case(tmp_path, edit=None, cells=True):
    shutil.copy(CASE / "noise_split.raw", tmp_path)
    if cells:
        text = (CASE / "cells.spice").read_text()
        (tmp_path / "cells.spice").write_text(edit(text) if edit else text)
    return tmp_path


def test_flat_int1_is_split_by_connection():
    figures, notes = post_noise(CASE)
    assert figures == pytest.approx({
        "input_quad_uvrms": 5, "dac_quads_uvrms": 12, "top_sources_uvrms": 10,
        "cascodes_uvrms": 2, "cm_sinks_uvrms": 7, "vc_buffers_uvrms": 5,
        "ota_uvrms": math.sqrt(2), "rest_uvrms": math.sqrt(5)}, abs=1e-3)
    assert len(notes) == 1 and "extracted" in notes[0]


def test_flat_int1_without_its_nets_is_one_block(tmp_path):
    figures, notes = post_noise(case(tmp_path, cells=False))
    assert figures == pytest.approx({"vc_buffers_uvrms": 5, "int1_uvrms": INT1_ONLY,
                                     "rest_uvrms": 1}, abs=1e-3)
    assert len(notes) == 1 and "one block" in notes[0]


def test_a_device_missing_from_the_netlist_makes_int1_one_block(tmp_path):
    figures, notes = post_noise(case(tmp_path, lambda text: text.replace("X9 ", "X19 ")))
    assert set(figures) == {"vc_buffers_uvrms", "int1_uvrms", "rest_uvrms"}
    assert "x9" in notes[0]


def test_a_block_with_no_device_is_not_printed(tmp_path):
    run = case(tmp_path, lambda text: text.replace("X2 da dacn", "X2 da vc1"))
    figures, notes = post_noise(run)
    assert "dac_quads_uvrms" not in figures
    assert figures["rest_uvrms"] == pytest.approx(math.sqrt(5 + 144), abs=1e-3)
    assert any("dac_quads" in note for note in notes)


def test_connection_rules():
    cells = read_subckts((CASE / "cells.spice").read_text())
    rules = [("quad", "gate", ["inp"]), ("tail", "any", ["xota_*"])]
    blocks = connection_blocks(cells["wt_int1"], rules)
    assert blocks["x0"] == "quad" and blocks["x1"] == "rest" and blocks["x7"] == "tail"
    assert card_below("m.xint1.x12.msky130_fd_pr__nfet_01v8", "xint1") == "x12"
    assert card_below("r.xint1.x4.rbody", "xint1") == "x4"
    assert card_below("rip", "xint1") is None
    classify = by_connection("xint1", {"x0": "quad"}, BLOCKS)
    assert classify("m.xint1.x0.m0") == "quad"
    assert classify("m.xbias.xm1.m0") == "rest"
    with pytest.raises(MeasurementError):
        classify("m.xint1.x5.m0")


def test_a_missing_noise_plot_fails(tmp_path):
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "noise_split.raw" in result.stderr
    assert "_uvrms" not in result.stdout
