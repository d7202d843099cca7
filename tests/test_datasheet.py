import hashlib
import json
import subprocess

import numpy as np
import pytest

from scripts.datasheet import (DatasheetError, Row, Value, cm_loop_table, dbfs, fill, folder_name,
                               gm_curve,
                               integrated_uvrms, main, margin, noise_density, parse_pending,
                               pending_for_row, port_table, provenance, read_ports, read_report,
                               read_spectrum, read_values, short_reason, spectrum_sndr, status,
                               typical, worst)
from waitune_meas.spectrum import power_spectrum, sndr_db
from waitune_meas.waveform import MeasurementError

ROWS = [
    Row("noise", "noise.vn_uvrms", None, 70, "uVrms", False, False),
    Row("pm_ota", "ota_loop.pm_deg", 55, None, "deg", False, False),
    Row("ugf", "ugf.error_pct", -4, 4, "%", False, False),
    Row("ones_fraction", "ones.fraction_pos", 0.61, 0.64, "", False, False),
    Row("sndr_stretch", "model.sndr_db", 66, None, "dB", True, False),
]
BY_NAME = {row.name: row for row in ROWS}

VALUES = """row,where,value,unit,netlist
noise,tt temp=85,123.019,uVrms,schematic
noise,ff_cold temp=85,152.891,uVrms,schematic
pm_ota,tt,61.3559,deg,configured
ones_fraction,tt,0.62891,,schematic
"""

PENDING = """waitune:spec:noise                 not met after three attempts: 101 to 153 uVrms; the best broke power
waitune*:spec:gm_*                 not met: 1.8 to 6.2 % (ff_cold sample 8; schematic)
crossing_pm_cm_ss_hot_rc_low       not met at a crossing

"""


def values_of(row, numbers, corner="tt"):
    return [Value(row, f"{corner} sample {k}", number, "", "schematic")
            for k, number in enumerate(numbers, start=1)]


# VALUES FILE

def test_values_are_read_with_their_fields(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    got = read_values(path, ROWS)
    assert [value.row for value in got] == ["noise", "noise", "pm_ota", "ones_fraction"]
    assert got[1].value == pytest.approx(152.891)
    assert got[1].where == "ff_cold temp=85" and got[1].corner == "ff_cold"
    assert got[2].netlist == "configured"
    assert got[3].unit == ""


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\nnoise,tt,1,uVrms\n",
    VALUES + "noise,tt,twelve,uVrms,schematic\n",
    VALUES + "noise,tt,nan,uVrms,schematic\n",
    VALUES + "noise,tt,12,uVrms\n",
    VALUES + "gain,tt,12,dB,schematic\n",
    VALUES + "noise,tt,12,mVrms,schematic\n",
    VALUES + "noise,,12,uVrms,schematic\n",
])
def test_a_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        read_values(path, ROWS)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot be read"):
        read_values(tmp_path / "values.csv", ROWS)


def test_run_folders_follow_the_where_column():
    assert folder_name("tt") == "tt"
    assert folder_name("tt temp=85") == "tt_temp_85"
    assert folder_name("ff_cold sample 8") == "ff_cold_sample_8"


# WORST, MIN AND MAX

def test_margin_is_negative_outside_the_limits():
    assert margin(75, None, 70) == pytest.approx(-5)
    assert margin(50, 55, None) == pytest.approx(-5)
    assert margin(3.0, -4, 4) == pytest.approx(1.0)
    assert margin(-3.5, -4, 4) == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_against_a_max(order):
    picked = worst(values_of("noise", [101.5, 152.9, 123.0][::order]), BY_NAME["noise"])
    assert picked.value == pytest.approx(152.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_smallest_against_a_min(order):
    picked = worst(values_of("pm_ota", [65.8, 57.1, 61.4][::order]), BY_NAME["pm_ota"])
    assert picked.value == pytest.approx(57.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_nearest_to_either_limit(order):
    row = BY_NAME["ugf"]
    assert worst(values_of("ugf", [-0.94, 0.98][::order]), row).value == pytest.approx(0.98)
    assert worst(values_of("ugf", [-2.13, 2.10][::order]), row).value == pytest.approx(-2.13)
    assert worst(values_of("ugf", [4.5, -4.2][::order]), row).value == pytest.approx(4.5)


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        worst([], BY_NAME["noise"])


def test_typical_is_the_tt_value_or_the_mean_of_its_samples():
    nominal = [Value("noise", "tt temp=85", 123.0, "uVrms", "schematic"),
               Value("noise", "ff_cold temp=85", 152.9, "uVrms", "schematic")]
    assert typical(nominal) == "123"
    assert typical(values_of("ugf", [1.0, 2.0, 6.0])) == "3 (mean of 3 samples)"
    assert typical(values_of("ugf", [1.0], corner="ff_cold")) == "no tt run"


# STATUS

def test_status_follows_the_values_and_the_report():
    row = BY_NAME["noise"]
    inside = [Value("noise", "tt temp=85", 60.0, "uVrms", "schematic")]
    outside = [Value("noise", "tt temp=85", 123.0, "uVrms", "schematic")]
    assert status(row, inside, {"status": "pass"}) == ("met", None)
    assert status(row, outside, {"status": "fail"}) == ("not met", None)
    assert status(row, [], {"status": "fail"}) == ("not measured", None)
    assert status(row, inside, {"status": "fail", "text": "1 of 4 runs gave no value"}) == \
        ("not met", "1 of 4 runs gave no value")
    assert status(BY_NAME["sndr_stretch"], [], None) == ("not measured", None)


def test_a_report_that_passes_a_missed_row_fails():
    outside = [Value("noise", "tt temp=85", 123.0, "uVrms", "schematic")]
    with pytest.raises(DatasheetError, match="passes"):
        status(BY_NAME["noise"], outside, {"status": "pass"})


def test_a_row_missing_from_the_report_fails():
    with pytest.raises(DatasheetError, match="no spec item"):
        status(BY_NAME["noise"], [], None)
    with pytest.raises(DatasheetError, match="unknown item status"):
        status(BY_NAME["noise"], [], {"status": "maybe"})


def test_a_report_without_its_sections_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(DatasheetError, match="inputs"):
        read_report(path)
    path.write_text(json.dumps({"verdict": "OPEN", "inputs": {}, "checks": {"spec": {}}}))
    with pytest.raises(DatasheetError, match="spec"):
        read_report(path)
    path.write_text("{ not json")
    with pytest.raises(DatasheetError, match="not JSON"):
        read_report(path)


# PENDING

def test_pending_lines_give_keys_and_reasons():
    entries = parse_pending(PENDING)
    assert [key for key, _ in entries] == ["waitune:spec:noise", "waitune*:spec:gm_*",
                                           "crossing_pm_cm_ss_hot_rc_low"]
    assert entries[2][1] == "not met at a crossing"


def test_pending_keys_cover_their_rows_only():
    entries = parse_pending(PENDING)
    assert len(pending_for_row(entries, "noise")) == 1
    assert pending_for_row(entries, "noise_stretch") == []
    assert len(pending_for_row(entries, "gm_linearity_mismatch")) == 1
    assert pending_for_row(entries, "crossing_pm_cm_ss_hot_rc_low") == []


@pytest.mark.parametrize("text", ["waitune:spec:noise\n", "   waitune:spec:noise  not met\n"])
def test_a_garbled_pending_line_fails(text):
    with pytest.raises(DatasheetError, match="line 1"):
        parse_pending(text)


def test_reasons_are_cut_at_their_first_clause():
    assert short_reason("not met: 1.8 to 6.2 % (ff_cold; schematic); the nominal misses") == \
        "not met: 1.8 to 6.2 % (ff_cold; schematic)"
    cut = short_reason("word " * 60, limit=40)
    assert cut.endswith(" ...") and len(cut) <= 44


# SPECTRUM, GM AND NOISE FILES

def test_spectrum_gives_the_model_benchs_sndr_and_full_scale():
    count, tone_bin = 65536, 123
    rng = np.random.default_rng(3)
    signal = 0.5 * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
    signal += 1e-3 * rng.standard_normal(count)
    power = power_spectrum(signal)
    assert spectrum_sndr(power) == pytest.approx(sndr_db(signal, 32e6, 250e3, tone_bin), abs=1e-9)
    assert dbfs(power)[tone_bin] == pytest.approx(-6.02, abs=0.05)


def test_a_spectrum_with_the_tone_elsewhere_fails():
    count = 65536
    signal = 0.5 * np.sin(2 * np.pi * 200 * np.arange(count) / count)
    with pytest.raises(DatasheetError, match="bin 200"):
        spectrum_sndr(power_spectrum(signal))


def test_a_short_or_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "tone_spectrum.txt"
    path.write_text("1e-3\n2e-3\n")
    with pytest.raises(DatasheetError, match="bins"):
        read_spectrum(path)
    path.write_text("1e-3\nbin\n")
    with pytest.raises(DatasheetError, match="unreadable"):
        read_spectrum(path)
    with pytest.raises(DatasheetError):
        read_spectrum(tmp_path / "none.txt")


def write_columns(path, scale, vector):
    path.write_text("".join(f" {x:.10e}  {y:.10e} \n" for x, y in zip(scale, vector)))


def test_gm_deviation_is_read_from_the_sweep(tmp_path):
    sweep = np.round(np.arange(-0.52, 0.5201, 0.02), 10)
    gm = 93e-6 * (1 - 0.16 * sweep ** 2)
    path = tmp_path / "gm_sweep.txt"
    write_columns(path, sweep, gm)
    _, got_gm, deviation = gm_curve(path)
    assert deviation == pytest.approx(100 * 0.16 * 0.25, rel=1e-6)
    assert got_gm[26] == pytest.approx(93e-6)


def test_a_gm_sweep_short_of_the_span_or_without_zero_fails(tmp_path):
    path = tmp_path / "gm_sweep.txt"
    write_columns(path, np.linspace(-0.4, 0.4, 41), np.full(41, 93e-6))
    with pytest.raises(DatasheetError, match="cover"):
        gm_curve(path)
    write_columns(path, np.linspace(-0.51, 0.51, 52), np.full(52, 93e-6))
    with pytest.raises(DatasheetError, match="zero input"):
        gm_curve(path)
    path.write_text("0.0 1.0 2.0\n")
    with pytest.raises(DatasheetError):
        gm_curve(path)


def test_noise_integrates_to_its_rms(tmp_path):
    frequency = np.linspace(1e3, 251e3, 201)
    path = tmp_path / "noise_density.txt"
    write_columns(path, frequency, np.full(frequency.size, 1e-7))
    got_frequency, density = noise_density(path)
    assert integrated_uvrms(got_frequency, density) == pytest.approx(50.0, rel=1e-9)
    write_columns(path, frequency, np.full(frequency.size, -1e-7))
    with pytest.raises(DatasheetError, match="not positive"):
        noise_density(path)


# PORTS AND TEMPLATE

# COMMON-MODE LOOPS

def cm_run(tmp_path, corner, text):
    folder = tmp_path / "spec" / "cm_loop" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def cm_output(pm1, pm2):
    return (f"cut: wt_int2 xcm gate moved from s2p to port k2p\npm_deg = {min(pm1, pm2)}\n"
            f"pm_int1_deg = {pm1}\npm_int2_deg = {pm2}\nugb_int1_mhz = 7.47\nugb_int2_mhz = 30.9\n")


@pytest.mark.parametrize("pm1, pm2", [(67.7, 76.2), (76.2, 67.7)])
def test_cm_loops_are_listed_with_the_lower_as_the_row(tmp_path, pm1, pm2):
    cm_run(tmp_path, "tt", cm_output(pm1, pm2))
    cm_run(tmp_path, "ss_hot", cm_output(64.6, 75.0))
    values = [Value("pm_cm", "tt", 67.7, "deg", "configured"),
              Value("pm_cm", "ss_hot", 64.6, "deg", "configured")]
    table = cm_loop_table(str(tmp_path), values).splitlines()
    assert table[0].startswith("| corner | int1 margin, deg | int1 crossover, MHz | int2 margin")
    assert table[2] == f"| tt | {pm1} | 7.47 | {pm2} | 30.9 |"
    assert table[3] == "| ss_hot | 64.6 | 7.47 | 75 | 30.9 |"


def test_cm_loops_that_disagree_with_the_row_fail(tmp_path):
    cm_run(tmp_path, "tt", cm_output(67.7, 76.2))
    with pytest.raises(DatasheetError, match="its loops"):
        cm_loop_table(str(tmp_path), [Value("pm_cm", "tt", 76.2, "deg", "configured")])


@pytest.mark.parametrize("text", ["", cm_output(67.7, 76.2).replace("pm_int2_deg", "pm_two"),
                                  cm_output(67.7, 76.2).replace("= 76.2", "= nan")])
def test_cm_loops_with_a_figure_missing_fail(tmp_path, text):
    cm_run(tmp_path, "tt", text)
    with pytest.raises((DatasheetError, MeasurementError)):
        cm_loop_table(str(tmp_path), [Value("pm_cm", "tt", 67.7, "deg", "configured")])


def test_cm_loops_without_a_run_folder_or_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        cm_loop_table(str(tmp_path), [Value("pm_cm", "tt", 67.7, "deg", "configured")])
    with pytest.raises(DatasheetError):
        cm_loop_table(str(tmp_path), [])


def test_ports_are_read_with_continuation_lines(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("* top\n.subckt waitune inp inn vcm vrefp vrefn\n+ clk phi1 phi2 dout vdd vss w=2\n"
                    "x1 a b c cell\n.ends\n")
    ports = read_ports(path)
    assert ports == ["inp", "inn", "vcm", "vrefp", "vrefn", "clk", "phi1", "phi2", "dout", "vdd", "vss"]
    assert "| dout | out |" in port_table(ports)
    with pytest.raises(DatasheetError, match="ports"):
        port_table(ports[:-1])
    with pytest.raises(DatasheetError, match="no .subckt"):
        read_ports(path, "other")


def test_template_and_fields_must_agree():
    assert fill("a {{x}} b", {"x": "1"}) == "a 1 b"
    with pytest.raises(DatasheetError, match="template only"):
        fill("a {{x}} {{y}}", {"x": "1"})
    with pytest.raises(DatasheetError, match="script only"):
        fill("a {{x}}", {"x": "1", "z": "2"})


# PROVENANCE AND THE WHOLE RUN

def git(root, *args):
    subprocess.run(["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@localhost",
                    *args], check=True, capture_output=True)


def test_the_commit_is_found_from_the_inputs(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("first\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "first")
    first = {"deck.sp": hashlib.sha256(b"first\n").hexdigest(), "build/a.gds": "0" * 64}
    (tmp_path / "deck.sp").write_text("second\n")
    git(tmp_path, "commit", "-q", "-am", "second")
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD~1"],
                          capture_output=True, check=True, text=True).stdout.strip()
    named, how = provenance(str(tmp_path), first)
    assert named == head
    assert "HEAD at generation" in how and "build/a.gds" in how
    with pytest.raises(DatasheetError, match="deck.sp"):
        provenance(str(tmp_path), {"deck.sp": "f" * 64})


def test_the_run_folder_checkout_names_the_commit(tmp_path):
    repo = tmp_path / "repo"
    repo.mkdir()
    git(repo, "init", "-q")
    (repo / "deck.sp").write_text("same\n")
    git(repo, "add", "deck.sp")
    git(repo, "commit", "-q", "-m", "first")
    (repo / "notes.md").write_text("later\n")
    git(repo, "add", "notes.md")
    git(repo, "commit", "-q", "-m", "second")
    older = subprocess.run(["git", "-C", str(repo), "rev-parse", "--short", "HEAD~1"],
                           capture_output=True, check=True, text=True).stdout.strip()
    newer = subprocess.run(["git", "-C", str(repo), "rev-parse", "--short", "HEAD"],
                           capture_output=True, check=True, text=True).stdout.strip()
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(repo), str(clone)], check=True)
    subprocess.run(["git", "-C", str(clone), "checkout", "-q", older], check=True)
    run = clone / "build" / "signoff"
    run.mkdir(parents=True)
    inputs = {"deck.sp": hashlib.sha256(b"same\n").hexdigest()}
    assert provenance(str(repo), inputs)[0] == newer
    named, how = provenance(str(repo), inputs, str(run))
    assert named == older and "checkout that holds the run folder" in how


def test_an_empty_run_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "cannot be read" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists() or not any((tmp_path / "doc").iterdir())
