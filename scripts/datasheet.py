import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from waitune_meas.command_bench import read_figures  # noqa: E402
from waitune_meas.spectrum import BLACKMAN_HARRIS, LOBE  # noqa: E402
from waitune_meas.waveform import MeasurementError, bits, read_wrdata  # noqa: E402

CONFIG = "signoff/waitune.toml"
PENDING = "signoff/pending"
TOP = "cells/waitune.spice"
TEMPLATE = "doc/datasheet_template.md"
LAYOUT_PICTURE = "doc/wt_int1.png"
DESIGN = "waitune"

FS = 32e6
BAND = 250e3
TONE_BIN = 123
SPECTRUM_BITS = 65536
PERIOD = 1 / FS
TONE = 62.5e3
TONE_AMPLITUDE = 0.5          # -6 dBFS of 1 V peak differential
SINE_NAMES = ["dout", "idd", "x1p", "x1n", "x2p", "x2n", "s1p", "s1n"]
SINE_FIRST = 2e-6
SINE_COUNT = 256
SINE_MEAN = 32
GM_SPAN = 0.5
PNG_BYTES = 100 * 1024
NOISE_TOLERANCE = 0.02        # the integral and ngspice's figure agree within 0.05 %

FIXED_VIEWS = {"model": "model", "logic_bench": "logic", "logic_reset": "logic", "flow": "flow"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

PORTS = {
    "inp": ("in", "analog input around vcm, 1 V peak differential at full scale"),
    "inn": ("in", "complement of inp"),
    "vcm": ("in", "1.20 V, input common mode"),
    "vrefp": ("in", "1.45 V, dac reference"),
    "vrefn": ("in", "0.95 V, dac reference"),
    "clk": ("in", "32 MHz, 50 % duty, 0 to vdd; the comparator decides on the rising edge"),
    "phi1": ("in", "32 MHz phase for the tuning loop's switched capacitor, 0 to vdd"),
    "phi2": ("in", "non-overlapping complement of phi1"),
    "dout": ("out", "bit stream, 0 to vdd, changes after the falling clk edge, "
                    "more ones for a positive input"),
    "vdd": ("supply", "1.7 to 1.9 V"),
    "vss": ("supply", "ground"),
}


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    project: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def sample(self):
        return " sample " in f" {self.where} "


# READING

def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as err:
        raise DatasheetError(f"{what} {path} cannot be read ({err.strerror})") from err


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path}: not TOML ({err})") from err


def spec_rows(table, path, project):
    rows = []
    for entry in table.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise DatasheetError(f"{path}: a [[spec]] without name or figure")
        if "min" not in entry and "max" not in entry:
            raise DatasheetError(f"{path}: row {entry['name']} has neither min nor max")
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), bool(entry.get("stretch", False)), project))
    return rows


def read_config(root, config=CONFIG):
    """Rows of the limits file, then the project's own rows, and the corners."""
    project = read_toml(os.path.join(root, config))
    if "include" not in project:
        raise DatasheetError(f"{config}: no include of the limits file")
    limits_path = project["include"]
    limits = read_toml(os.path.join(root, limits_path))
    corners = limits.get("corner", [])
    if not corners:
        raise DatasheetError(f"{limits_path}: no [[corner]]")
    rows = spec_rows(limits, limits_path, False) + spec_rows(project, config, True)
    if not rows:
        raise DatasheetError(f"{config}: no [[spec]] rows")
    benches = {bench["name"]: bench for bench in project.get("bench", [])}
    for row in rows:
        if row.bench not in benches:
            raise DatasheetError(f"row {row.name}: no [[bench]] named {row.bench} in {config}")
    return rows, corners


def read_values(path, rows):
    """spec/values.csv: one line a row and corner or sample, every field checked."""
    known = {row.name: row for row in rows}
    text = read_text(path, "values file")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not 5")
        name, where, number_text, unit, netlist = fields
        if name not in known:
            raise DatasheetError(f"{path}:{number}: row {name} is not in the configuration")
        try:
            value = float(number_text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value '{number_text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {number_text} is not finite")
        if not where.strip() or not netlist.strip():
            raise DatasheetError(f"{path}:{number}: empty where or netlist")
        if unit != known[name].unit:
            raise DatasheetError(f"{path}:{number}: unit '{unit}' where row {name} has "
                                 f"'{known[name].unit}'")
        values.append(Value(name, where, value, unit, netlist))
    return values


def parse_pending(text):
    """Key and reason of each line; an empty line is skipped, any other line must hold both."""
    entries = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or line[0].isspace():
            raise DatasheetError(f"pending line {number} is not a key and a reason: {line!r}")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_for_row(entries, row, design=DESIGN):
    """Reasons of the keys NAME:spec:ROW that cover the row, wildcards as signoff reads them."""
    found = []
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(design, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            found.append(reason)
    return found


def short_reason(reason, limit=140):
    """The reason up to its first semicolon outside parentheses, cut at a word past limit."""
    depth = 0
    for index, char in enumerate(reason):
        depth += {"(": 1, ")": -1}.get(char, 0)
        if char == ";" and depth == 0:
            reason = reason[:index]
            break
    if len(reason) > limit:
        reason = reason[:limit].rsplit(" ", 1)[0] + " ..."
    return reason


def read_report(path):
    try:
        report = json.loads(read_text(path, "report"))
    except json.JSONDecodeError as err:
        raise DatasheetError(f"{path}: not JSON ({err})") from err
    for key in ("verdict", "inputs", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}' section")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or "items" not in spec:
        raise DatasheetError(f"{path}: no spec check with items")
    items = {}
    for item in spec["items"]:
        if "name" not in item or "status" not in item:
            raise DatasheetError(f"{path}: a spec item without name or status")
        items[item["name"]] = item
    return report, items


def read_ports(path, subckt=DESIGN):
    text = read_text(path, "top level")
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == subckt:
            tokens = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                tokens += more[1:].split()
            return [token for token in tokens if "=" not in token]
    raise DatasheetError(f"{path}: no .subckt {subckt}")


# REDUCTION

def margin(value, low, high):
    """Distance inside the limits, negative outside."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    if not sides:
        raise DatasheetError("a row without limits has no margin")
    return min(sides)


def worst(values, row):
    if not values:
        raise DatasheetError(f"row {row.name}: no values to pick from")
    return min(values, key=lambda item: margin(item.value, row.low, row.high))


def typical(values):
    """Text for the typical column: the tt value, or the mean of the tt samples."""
    nominal = [item.value for item in values if item.corner == "tt" and not item.sample]
    samples = [item.value for item in values if item.corner == "tt" and item.sample]
    if len(nominal) == 1:
        return fmt(nominal[0])
    if nominal:
        return f"{fmt(min(nominal))} to {fmt(max(nominal))}"
    if samples:
        return f"{fmt(sum(samples) / len(samples))} (mean of {len(samples)} samples)"
    return "no tt run"


def status(row, values, item):
    """met, not met or not measured, from the values against the limits and signoff's own
    item for the row; a report that passes what the values miss is refused."""
    if not values:
        computed = "not measured"
    elif all(margin(entry.value, row.low, row.high) >= 0 for entry in values):
        computed = "met"
    else:
        computed = "not met"
    if item is None:
        if not row.stretch:
            raise DatasheetError(f"row {row.name}: report.json has no spec item")
        return computed, None
    if item["status"] == "pass":
        if computed != "met":
            raise DatasheetError(f"row {row.name}: report.json passes it, the values say {computed}")
        return computed, None
    if item["status"] != "fail":
        raise DatasheetError(f"row {row.name}: unknown item status '{item['status']}'")
    if computed == "met":
        return "not met", item.get("text", "")
    return computed, None


def folder_name(where):
    return re.sub(r"[ =]", "_", where)


def run_folder(run, bench, where):
    folder = os.path.join(run, "spec", bench, folder_name(where))
    if not os.path.isdir(folder):
        raise DatasheetError(f"no run folder {folder}")
    return folder


def view(run, bench, value):
    """The view a figure comes from: the bench's kind, or the cells its run simulated."""
    if bench in FIXED_VIEWS:
        return FIXED_VIEWS[bench]
    if value.netlist == "extracted":
        return "extracted"
    if value.netlist not in ("schematic", "configured"):
        raise DatasheetError(f"row {value.row} at {value.where}: unknown netlist '{value.netlist}'")
    cells = os.path.join(run_folder(run, bench, value.where), "cells.spice")
    drawn = re.findall(r"^\* (\S+), extracted by", read_text(cells, "cells of the run"), re.M)
    if drawn:
        return "extracted " + ", ".join(sorted(set(drawn)))
    return "schematic"


def fmt(value):
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return text


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{fmt(row.low)} to {fmt(row.high)}"
    if row.low is not None:
        return f"at least {fmt(row.low)}"
    return f"at most {fmt(row.high)}"


# PROVENANCE

def git(root, *args, binary=False):
    try:
        done = subprocess.run(["git", "-C", root, *args], capture_output=True, check=True)
    except (OSError, subprocess.CalledProcessError) as err:
        detail = getattr(err, "stderr", b"") or b""
        raise DatasheetError(f"git {' '.join(args)} failed: {detail.decode().strip() or err}") from err
    return done.stdout if binary else done.stdout.decode()


def blob_hashes(root, commit, paths, cache):
    """sha256 of each path at the commit; a path the commit does not hold is left out."""
    listing = git(root, "ls-tree", "-r", commit, "--", *paths)
    found = {}
    for line in listing.splitlines():
        meta, path = line.split("\t", 1)
        blob = meta.split()[2]
        if blob not in cache:
            cache[blob] = hashlib.sha256(git(root, "cat-file", "blob", blob, binary=True)).hexdigest()
        found[path] = cache[blob]
    return found


def run_checkout(run):
    """HEAD of the git checkout that holds the run folder, or None outside one."""
    try:
        done = subprocess.run(["git", "-C", run, "rev-parse", "--short", "HEAD"],
                              capture_output=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return done.stdout.decode().strip() or None


def provenance(root, inputs, run=None):
    """The commit whose files match every committed input that report.json hashes: the
    run folder's own checkout where it lies in one and matches, else the newest match."""
    if not inputs:
        raise DatasheetError("report.json lists no inputs, so the run's commit is unknown")
    head = git(root, "rev-parse", "--short", "HEAD").strip()
    tracked = set(git(root, "ls-tree", "-r", "--name-only", "HEAD").split())
    committed = sorted(path for path in inputs if path in tracked)
    uncommitted = sorted(path for path in inputs if path not in tracked)
    if not committed:
        raise DatasheetError("no input that report.json hashes is a committed file")
    cache = {}
    matches = []
    for commit in git(root, "rev-list", "HEAD").split():
        hashes = blob_hashes(root, commit, committed, cache)
        if all(hashes.get(path) == inputs[path] for path in committed):
            matches.append(git(root, "rev-parse", "--short", commit).strip())
    if not matches:
        at_head = blob_hashes(root, "HEAD", committed, cache)
        differ = [path for path in committed if at_head.get(path) != inputs[path]]
        raise DatasheetError(f"no commit up to HEAD ({head}) holds the run's inputs; at HEAD "
                             f"these differ: {', '.join(differ)}")
    checkout = run_checkout(run) if run else None
    if checkout in matches:
        named = checkout
        how = [f"The commit is that of the checkout that holds the run folder. Its "
               f"{len(committed)} committed inputs, as report.json hashes them, match the "
               f"files of {named} by sha256."]
    else:
        named = matches[0]
        how = [f"The commit is taken from the run. Its {len(committed)} committed inputs, as "
               f"report.json hashes them, match the files of {named} by sha256."]
    if named != head:
        how.append(f"HEAD at generation was {head}.")
    if len(matches) > 1:
        how.append(f"{len(matches)} commits, from {matches[-1]} to {matches[0]}, hold the same "
                   f"inputs.")
    if uncommitted:
        if len(uncommitted) == 1:
            how.append(f"{uncommitted[0]} is not a committed file, so it was not compared.")
        else:
            how.append(f"{', '.join(uncommitted)} are not committed files, so they were not compared.")
    return named, " ".join(how)


# PLOTS

def new_figure():
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.grid(True, which="both", lw=0.3, color="0.85")
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > PNG_BYTES:
        raise DatasheetError(f"{os.path.basename(path)} is {size // 1024} kB, "
                             f"over {PNG_BYTES // 1024} kB")


def read_spectrum(path):
    try:
        power = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as err:
        raise DatasheetError(f"{path}: unreadable spectrum ({err})") from err
    if power.ndim != 1 or power.size != SPECTRUM_BITS // 2 + 1:
        raise DatasheetError(f"{path}: {power.size} bins, not {SPECTRUM_BITS // 2 + 1}")
    if not np.all(np.isfinite(power)) or np.any(power < 0):
        raise DatasheetError(f"{path}: a bin that is negative or not finite")
    return power


def spectrum_sndr(power):
    """SNDR as the model bench takes it, so the file can be checked against its figure."""
    band_bin = int(np.floor(BAND * SPECTRUM_BITS / FS))
    peak = LOBE + 1 + int(np.argmax(power[LOBE + 1:band_bin + 1]))
    if peak != TONE_BIN:
        raise DatasheetError(f"the spectrum's tone is on bin {peak}, not {TONE_BIN}")
    signal = power[TONE_BIN - LOBE:TONE_BIN + LOBE + 1].sum()
    noise = power[LOBE + 1:band_bin + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise DatasheetError("the spectrum holds no tone or no noise in the band")
    return 10 * np.log10(signal / noise)


def dbfs(power):
    """Full scale is a +-1 sine on a bin, whose peak bin is (N a0 / 2) squared."""
    return 10 * np.log10(np.maximum(power, 1e-30) / (SPECTRUM_BITS * BLACKMAN_HARRIS[0] / 2) ** 2)


def plot_spectrum(run, value, out):
    path = os.path.join(run_folder(run, "model", value.where), "tone_spectrum.txt")
    power = read_spectrum(path)
    sndr = spectrum_sndr(power)
    if abs(sndr - value.value) > 0.01:
        raise DatasheetError(f"{path} gives SNDR {sndr:.3f} dB, the run's figure is {value.value} dB")
    frequency = np.arange(power.size) * FS / SPECTRUM_BITS
    figure, axes = new_figure()
    axes.semilogx(frequency[1:], dbfs(power)[1:], lw=0.4, color="C0")
    axes.axvline(BAND, color="C3", lw=0.8, ls="--")
    axes.text(BAND * 1.1, -20, "band edge", color="C3", fontsize=8)
    axes.set_xlim(frequency[1], FS / 2)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model output, {value.where}, SNDR {value.value:.1f} dB", fontsize=10)
    save(figure, out)


def gm_curve(path):
    """Sweep and incremental gm of gm_sweep.txt, and the largest deviation over +-0.5 V."""
    try:
        sweep, wave = read_wrdata(path, ["g"])
    except MeasurementError as err:
        raise DatasheetError(str(err)) from err
    gm = wave["g"]
    if sweep[0] > -GM_SPAN or sweep[-1] < GM_SPAN:
        raise DatasheetError(f"{path}: the sweep {sweep[0]:.3g} to {sweep[-1]:.3g} V does not "
                             f"cover +-{GM_SPAN} V")
    centre = np.nonzero(np.abs(sweep) < 1e-9)[0]
    if centre.size != 1 or gm[centre[0]] <= 0:
        raise DatasheetError(f"{path}: no single point at zero input with a positive gm")
    inside = np.abs(sweep) <= GM_SPAN + 1e-9
    deviation = 100 * np.max(np.abs(gm[inside] / gm[centre[0]] - 1))
    return sweep, gm, float(deviation)


def plot_gm(run, values, out):
    figure, axes = new_figure()
    for value in values:
        path = os.path.join(run_folder(run, "gm_lin", value.where), "gm_sweep.txt")
        sweep, gm, deviation = gm_curve(path)
        axes.plot(sweep, 1e6 * gm, lw=1.0, label=f"{value.where}, {deviation:.2f} %")
    for edge in (-GM_SPAN, GM_SPAN):
        axes.axvline(edge, color="0.5", lw=0.6, ls="--")
    axes.set_xlabel("differential input, V")
    axes.set_ylabel("incremental gm, uS")
    axes.set_title("Input cell at the tuned dVC, dac lines idle", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, out)


def noise_density(path):
    try:
        frequency, wave = read_wrdata(path, ["inoise"])
    except MeasurementError as err:
        raise DatasheetError(str(err)) from err
    density = wave["inoise"]
    if frequency[0] <= 0 or np.any(density <= 0):
        raise DatasheetError(f"{path}: a frequency or a density that is not positive")
    return frequency, density


def integrated_uvrms(frequency, density):
    return 1e6 * math.sqrt(np.trapezoid(density ** 2, frequency))


def plot_noise(run, values, out):
    curves = []
    for value in values:
        path = os.path.join(run_folder(run, "noise", value.where), "noise_density.txt")
        frequency, density = noise_density(path)
        total = integrated_uvrms(frequency, density)
        if abs(total / value.value - 1) > NOISE_TOLERANCE:
            raise DatasheetError(f"{path} integrates to {total:.1f} uVrms, the run's figure is "
                                 f"{value.value} uVrms")

        # Corners that differ only in temperature give one curve at 85 C, so they share a line.
        for curve in curves:
            if curve[1].shape == frequency.shape and np.allclose(curve[1], frequency) \
                    and np.allclose(curve[2], density, rtol=1e-6):
                curve[0].append(value.corner)
                break
        else:
            curves.append(([value.corner], frequency, density, value.value))

    figure, axes = new_figure()
    for wheres, frequency, density, total in curves:
        axes.loglog(frequency, 1e9 * density, lw=1.0, label=f"{' and '.join(wheres)}, {total:.0f} uVrms")
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.ScalarFormatter())
    axes.tick_params(axis="y", which="both", labelsize=8)
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("input-referred noise, nV/rtHz")
    axes.set_title("First integrator at 85 C, .noise estimate", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, out)


def plot_sine(run, value, vdd, out):
    path = os.path.join(run_folder(run, "sine", value.where), "sine.txt")
    lead = SINE_MEAN // 2
    try:
        time, wave = read_wrdata(path, SINE_NAMES)
        stream = bits(time, wave["dout"], SINE_FIRST - lead * PERIOD, PERIOD,
                      SINE_COUNT + SINE_MEAN - 1, vdd / 2)
    except MeasurementError as err:
        raise DatasheetError(str(err)) from err
    stop = SINE_FIRST + SINE_COUNT * PERIOD
    inside = (time >= SINE_FIRST) & (time <= stop)
    instants = SINE_FIRST + PERIOD * np.arange(SINE_COUNT)

    # running mean centred on each bit, for the picture only
    level = np.convolve(2.0 * stream - 1.0, np.ones(SINE_MEAN) / SINE_MEAN, mode="valid")
    figure, axes = new_figure()
    axes.plot(1e6 * time[inside], 2 * wave["dout"][inside] / vdd - 1, lw=0.3, color="0.6",
              label="dout")
    axes.plot(1e6 * instants, level, lw=1.2, color="C0", label=f"{SINE_MEAN}-sample mean of dout")
    axes.plot(1e6 * instants, TONE_AMPLITUDE * np.sin(2 * np.pi * TONE * instants), "--",
              lw=1.0, color="C3", label="input, -6 dBFS")
    axes.set_xlabel("time, us")
    axes.set_ylabel("full scale")
    axes.set_ylim(-1.3, 1.6)
    axes.set_title(f"Sine run, {value.where}", fontsize=10)
    axes.legend(fontsize=7, loc="upper right", ncol=3)
    save(figure, out)


# DOCUMENT

def md_table(header, lines):
    def cell(text):
        return str(text).replace("|", "\\|")
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell(text) for text in line) + " |" for line in lines]
    return "\n".join(out)


def port_table(ports):
    if ports != list(PORTS):
        raise DatasheetError(f"waitune's ports {' '.join(ports)} are not the datasheet's "
                             f"{' '.join(PORTS)}")
    return md_table(["port", "direction", "level"], [(port, *PORTS[port]) for port in ports])


def corner_text(corner, key):
    if key not in corner:
        raise DatasheetError(f"corner {corner.get('name', '?')} has no {key}")
    return corner[key]


def conditions(corners):
    vdds = [corner_text(corner, "vdd") for corner in corners]
    temps = [corner_text(corner, "temp") for corner in corners]
    ranges = md_table(["quantity", "min", "max", "unit"], [
        ("supply, vdd", fmt(min(vdds)), fmt(max(vdds)), "V"),
        ("junction temperature", fmt(min(temps)), fmt(max(temps)), "C")])
    lines = [(corner["name"], corner_text(corner, "process"), fmt(corner["vdd"]),
              fmt(corner["temp"]), corner.get("res", "typical"))
             for corner in corners]
    return ranges, md_table(["corner", "process", "vdd, V", "temperature, C", "res and cap"], lines)


def row_lines(rows, values, items, entries, run):
    """One line a row: limit, min, typical, max, worst corner, status, view and run."""
    lines, summary = [], {}
    for row in rows:
        mine = [value for value in values if value.row == row.name]
        state, note = status(row, mine, items.get(row.name))
        summary[row.name] = (state, mine)
        label = row.name + (" (stretch)" if row.stretch else "")
        label += " (project row)" if row.project else ""
        reasons = pending_for_row(entries, row.name)
        text = state
        if note:
            text += f", {note}"
        if reasons:
            text += "".join(f', "{short_reason(reason)}"' for reason in reasons)
        elif state != "met" and not row.stretch:
            text += ", not on the pending list"
        if mine:
            numbers = [value.value for value in mine]
            bad = worst(mine, row)
            views = []
            for value in mine:
                name = view(run, row.bench, value)
                if name not in views:
                    views.append(name)
            lines.append((label, limit_text(row), row.unit or "-", fmt(min(numbers)), typical(mine),
                          fmt(max(numbers)), bad.where, text, " and ".join(views), row.bench))
        else:
            lines.append((label, limit_text(row), row.unit or "-", "-", "-", "-", "-", text,
                          "no run", row.bench))
    header = ["row", "limit", "unit", "min", "typical (tt)", "max", "worst at", "status", "view", "run"]
    return md_table(header, lines), summary


CM_LOOPS = [("int1", "pm_int1_deg", "ugb_int1_mhz"), ("int2", "pm_int2_deg", "ugb_int2_mhz")]


def cm_loop_table(run, values):
    """Each summing-node common-mode loop's margin and crossover at every corner of the pm_cm
    row, read from the cm_loop run's own output; the row's value must be the lower margin."""
    if not values:
        raise DatasheetError("row pm_cm has no values, so its loops cannot be listed")
    names = [name for _, pm, ugb in CM_LOOPS for name in (pm, ugb)]
    lines = []
    for value in values:
        output = read_text(os.path.join(run_folder(run, "cm_loop", value.where), "command.log"),
                           "cm_loop output")
        figures = read_figures(output, names)
        lowest = min(figures[pm] for _, pm, _ in CM_LOOPS)
        if abs(lowest - value.value) > 1e-3 * max(1.0, abs(value.value)):
            raise DatasheetError(f"cm_loop at {value.where}: pm_cm reads {value.value}, its loops "
                                 f"{', '.join(fmt(figures[pm]) for _, pm, _ in CM_LOOPS)}")
        lines.append([value.where] + [fmt(figures[name]) for name in names])
    header = ["corner"] + [f"{loop} {what}" for loop, _, _ in CM_LOOPS
                           for what in ("margin, deg", "crossover, MHz")]
    return md_table(header, lines)


def crossing_items(entries):
    found = [(key, short_reason(reason, 220)) for key, reason in entries
             if key.startswith("crossing_")]
    if not found:
        return "The pending list holds no finding at the crossings."
    return "\n".join(f"- {key}: {reason}" for key, reason in found)


def fill(template, fields):
    wanted = set(re.findall(r"{{(\w+)}}", template))
    if wanted != set(fields):
        missing = sorted(wanted - set(fields))
        extra = sorted(set(fields) - wanted)
        raise DatasheetError(f"template and script disagree: template only {missing}, "
                             f"script only {extra}")
    for key, text in fields.items():
        template = template.replace("{{" + key + "}}", text)
    return template


def location(path, root):
    path = os.path.abspath(path)
    inside = os.path.relpath(path, root)
    return path if inside.startswith("..") else inside


def build(run, out, root=ROOT, config=CONFIG):
    rows, corners = read_config(root, config)
    values = read_values(os.path.join(run, "spec", "values.csv"), rows)
    report, items = read_report(os.path.join(run, "report.json"))
    entries = parse_pending(read_text(os.path.join(root, PENDING), "pending list"))
    ports = read_ports(os.path.join(root, TOP))
    template = read_text(os.path.join(root, TEMPLATE), "template")
    picture = os.path.join(root, LAYOUT_PICTURE)
    if not os.path.isfile(picture):
        raise DatasheetError(f"no layout picture {picture}")
    commit, how = provenance(root, report["inputs"], run)

    table, summary = row_lines(rows, values, items, entries, run)
    by_name = {row.name: row for row in rows}
    vdd = {corner["name"]: corner_text(corner, "vdd") for corner in corners}

    def measured(name):
        _, mine = summary[name]
        if not mine:
            raise DatasheetError(f"row {name} has no values, so its plot cannot be drawn")
        return [value for value in mine if not value.sample]

    os.makedirs(out, exist_ok=True)
    work = tempfile.mkdtemp(dir=out, prefix=".datasheet_")
    try:
        sndr = worst(measured("sndr"), by_name["sndr"])
        plot_spectrum(run, sndr, os.path.join(work, "datasheet_spectrum.png"))
        plot_gm(run, measured("gm_linearity"), os.path.join(work, "datasheet_gm.png"))
        plot_noise(run, measured("noise"), os.path.join(work, "datasheet_noise.png"))
        sine = measured("sine_gain")
        if len(sine) != 1 or sine[0].corner not in vdd:
            raise DatasheetError("the sine_gain row should hold one value at a named corner")
        plot_sine(run, sine[0], vdd[sine[0].corner], os.path.join(work, "datasheet_sine.png"))
        loops = cm_loop_table(run, measured("pm_cm"))

        ranges, corner_table = conditions(corners)
        fields = {
            "generated": (f"Generated by scripts/datasheet.py from the sign-off of commit {commit} "
                          f"in {location(run, root)} (SIGNOFF {report['verdict']}). Do not edit it. "
                          f"{how}"),
            "ports": port_table(ports),
            "ranges": ranges,
            "corners": corner_table,
            "rows": table,
            "cm_loops": loops,
            "spectrum_corner": sndr.where,
            "spectrum_sndr": f"{sndr.value:.1f}",
            "layout_picture": os.path.relpath(picture, os.path.abspath(out)),
            "crossings": crossing_items(entries),
        }
        text = fill(template, fields)
        with open(os.path.join(work, "datasheet.md"), "w") as handle:
            handle.write(text)
        for name in sorted(os.listdir(work)):
            os.replace(os.path.join(work, name), os.path.join(out, name))
    finally:
        shutil.rmtree(work, ignore_errors=True)
    return commit


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/datasheet.md and its plots from a sign-off")
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build/signoff/waitune"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    try:
        commit = build(args.run, args.out)
    except (DatasheetError, MeasurementError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print(f"datasheet: {os.path.join(args.out, 'datasheet.md')} from the sign-off of {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
