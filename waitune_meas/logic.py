"""Synthesis and Icarus runs of the modulator's logic, and the counts they print."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from waitune_meas.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "waitune_logic.sv"
MODEL = ROOT / "model" / "waitune_model.sv"
SYNTHESIS = ROOT / "scripts" / "synth_logic.tcl"
NETLIST = "waitune_logic.v"

# The kit's cell models take their functional view, with a 1 ns delay on every gate and
# flop, so that a gate-level run orders its events as the hardware does.
KIT_DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]

RUNTIME_ERROR = re.compile(r"^\s*(ERROR|FATAL|VVP error)\b", re.MULTILINE)


def kit_models():
    folder = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
              / "sky130_fd_sc_hd" / "verilog")
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise MeasurementError(f"kit cell models missing: {', '.join(missing)}")
    return files


def run(command, log, env=None):
    """A tool run from the project root, its output in log; any exit status but 0 fails."""
    try:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, env=env, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except OSError as err:
        raise MeasurementError(f"{command[0]}: {err}") from err
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exit status {result.returncode}, see {log}")
    return result.stdout


def synthesise(out):
    """Gate-level netlist of waitune_logic on sky130_fd_sc_hd, written into out."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    run(["yosys", "-q", "-c", SYNTHESIS], out / "yosys.log", env={**os.environ, "LOGIC_OUT": str(out)})
    netlist = out / NETLIST
    text = netlist.read_text() if netlist.is_file() else ""
    for module in ("waitune_logic", "waitune_retime", "waitune_selftest"):
        if not re.search(rf"^module {module}\(", text, re.MULTILINE):
            raise MeasurementError(f"{netlist}: no module {module} after synthesis")
    return netlist


def simulate(name, sources, out, defines=(), top=None, plusargs=()):
    """Compile sources with Icarus and run them; returns what the run printed."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise MeasurementError(f"missing source: {', '.join(missing)}")
    program = out / f"{name}.vvp"
    roots = ["-s", top] if top else []
    run(["iverilog", "-g2012", *roots, "-o", program, *[f"-D{define}" for define in defines],
         *sources], out / f"{name}.compile.log")
    output = run(["vvp", "-n", program, *plusargs], out / f"{name}.log")
    error = RUNTIME_ERROR.search(output)
    if error:
        raise MeasurementError(f"{name}: run error {error.group(0).strip()!r}, see {out / name}.log")
    return output


def read_count(output, name):
    """The one whole number printed as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", output, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{len(values)} lines of {name} in the output, not one")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise MeasurementError(f"{name} reads {values[0]!r}, no count")
    return int(values[0])


def write_events(path, signals):
    """Event file of a replay bench: a line for each picosecond at which a signal changes,
    with the time in ps and every signal's level from then on, in the order of signals.
    Each signal is a list of (time in s, level) whose first entry is at time 0. Returns
    the number of lines."""
    changes = {}
    for name, events in signals.items():
        if len(events) == 0:
            raise MeasurementError(f"{name}: no events")
        times = np.array([at for at, _ in events], dtype=float)
        levels = [level for _, level in events]
        if not np.all(np.isfinite(times)):
            raise MeasurementError(f"{name}: non-finite event time")
        if any(level not in (0, 1) for level in levels):
            raise MeasurementError(f"{name}: levels other than 0 and 1")
        picoseconds = np.rint(times * 1e12).astype(np.int64)
        if picoseconds[0] != 0:
            raise MeasurementError(f"{name}: first event at {times[0]:.4g} s, not at 0")
        if np.any(np.diff(picoseconds) <= 0):
            worst = int(np.argmin(np.diff(picoseconds)))
            raise MeasurementError(
                f"{name}: event at {times[worst + 1]:.6g} s is not a picosecond after the one "
                "before it")
        for at, level in zip(picoseconds.tolist(), levels):
            changes.setdefault(at, {})[name] = int(level)

    state = {}
    lines = []
    for at in sorted(changes):
        state.update(changes[at])
        lines.append(" ".join([str(at), *(str(state[name]) for name in signals)]))
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)
