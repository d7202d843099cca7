import math

import pytest

from waitune_meas.noise import block_of, device_totals, read_ascii_raw, split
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
