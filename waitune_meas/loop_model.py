"""The model's parameters from block runs at the corner, and runs of the model in Icarus."""
import math
import time
import shutil
import subprocess
from pathlib import Path

import numpy as np

from waitune_meas.command_bench import block_deck, run_ngspice, read_figures
from waitune_meas.waveform import MeasurementError, bits, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 31.25e-9
FS = 1 / PERIOD
BAND = 250e3

# DESIGN
# What the levels are built from, as the model states it: C1 is eight 29 um units a side,
# C2 one 22 um unit; int1's cell spans the input range, int2's the x1 range.
C1_UNITS = 8
C2_UNITS = 1
CELL_SPAN = {"int1": 0.5, "int2": 0.6}
STATES = (("high", 0.5), ("low", -0.5))


# FITS

def fit_cell(volts, current, span):
    """Cubic i(v) = c0 + c1 v + c2 v^2 + c3 v^3 whose derivative is the least-squares fit
    of the measured dI/dV over |v| <= span; c0 then fits the current itself."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.size != current.size or volts.size < 8:
        raise MeasurementError("a cell fit needs at least 8 points of voltage and current")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(current))):
        raise MeasurementError("non-finite points in a cell sweep")
    if np.any(np.diff(volts) <= 0):
        raise MeasurementError("cell sweep voltage is not rising")
    inside = np.abs(volts) <= span + 1e-9
    if inside.sum() < 8 or volts.min() > -span + 1e-6 or volts.max() < span - 1e-6:
        raise MeasurementError(f"the sweep does not cover +-{span} V")
    slope = np.gradient(current, volts)
    b2, b1, b0 = np.polyfit(volts[inside], slope[inside], 2)
    c1, c2, c3 = b0, b1 / 2, b2 / 3
    c0 = np.mean(current[inside] - (c1 * volts[inside] + c2 * volts[inside] ** 2
                                    + c3 * volts[inside] ** 3))
    return np.array([c0, c1, c2, c3])


def gm_error_pct(coefficients, span):
    """Largest deviation of the fitted dI/dV from its value at zero over |v| <= span."""
    _, c1, c2, c3 = coefficients
    volts = np.linspace(-span, span, 201)
    return 100 * float(np.max(np.abs((2 * c2 * volts + 3 * c3 * volts ** 2) / c1)))


def slope_at_zero(volts, values, half_width):
    """Least-squares slope of values over |v| <= half_width."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = np.abs(volts) <= half_width + 1e-12
    if inside.sum() < 3:
        raise MeasurementError(f"fewer than 3 points within +-{half_width} V")
    return float(np.polyfit(volts[inside], values[inside], 1)[0])


def saturated_swing(values):
    """The smaller of the two ends of an overdriven sweep, as a magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or values[0] * values[-1] >= 0:
        raise MeasurementError("the overdriven sweep does not reach both polarities")
    return float(min(abs(values[0]), abs(values[-1])))


def trip(inputs, decisions, window=0.01):
    """Input where a rising ramp turns the comparator over, and the sense of that change
    (+1 when a higher input gives a one). Near the threshold the decision may flicker; the
    threshold is the middle of the span between the last decision of the start's kind and
    the first of the end's kind, which must be narrower than window."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.size != decisions.size or inputs.size < 3 or np.any(np.diff(inputs) <= 0):
        raise MeasurementError("a threshold search needs a rising ramp of at least 3 decisions")
    if decisions[0] == decisions[-1]:
        raise MeasurementError("the comparator did not turn over within the ramp")
    last_start = np.flatnonzero(decisions == decisions[0]).max()
    first_end = np.flatnonzero(decisions == decisions[-1]).min()
    low, high = inputs[min(last_start, first_end)], inputs[max(last_start, first_end)]
    if high - low > window:
        raise MeasurementError(f"the comparator flickers over {1e3 * (high - low):.1f} mV of input")
    sense = 1 if decisions[-1] == 1 else -1
    return 0.5 * (low + high), sense


# BLOCK RUNS

def blocks_control():
    """Control section of model_blocks.sp. Both dac states are one nested sweep, and the dac
    path is timed last in a short transient; a reset would cost more than the analyses."""
    lines = [".control", "set num_threads=1",
             "dc vd -0.6 0.6 0.04 vdac -0.5 0.5 1",
             "let i1 = i(vsp) - i(vsn)", "let i2 = i(vs2p) - i(vs2n)",
             "wrdata cells.txt i1 i2",
             "dc vsd -0.02 0.02 0.005",
             "let i1 = i(vsp) - i(vsn)", "let i2 = i(vs2p) - i(vs2n)",
             "wrdata summing.txt i1 i2",
             "dc vod -0.0004 0.0004 0.0001",
             "let o1 = v(o1p) - v(o1n)", "let o2 = v(o2p) - v(o2n)",
             "wrdata otas.txt o1 o2",
             "dc vod -0.02 0.02 0.02",
             "let o1 = v(o1p) - v(o1n)", "let o2 = v(o2p) - v(o2n)",
             "wrdata otas_overdriven.txt o1 o2",
             "ac lin 1 10meg 10meg",
             "let i1 = i(vsp) - i(vsn)", "let i2 = i(vs2p) - i(vs2n)",
             "let p1 = ph(i1)", "let p2 = ph(i2)",
             "let cu1 = mag(i(vcu1))/(2*pi*10e6)", "let cu2 = mag(i(vcu2))/(2*pi*10e6)",
             "let g1r = real(i1)", "let g2r = real(i2)",
             'echo "phase1 = $&p1"', 'echo "phase2 = $&p2"',
             'echo "real1 = $&g1r"', 'echo "real2 = $&g2r"',
             'echo "unit_c1_f = $&cu1"', 'echo "unit_c2_f = $&cu2"',
             "save v(l1p) v(l1n) v(l2p) v(l2n)",
             "tran 0.1n 0.26u 0 0.5n"]
    for k, edge in enumerate((6, 7)):
        start = 15.675e-9 + edge * PERIOD
        for line in ("1", "2"):
            lines += [f"meas tran cross{line}_{k} when v(l{line}p)=v(l{line}n) cross=1 "
                      f"from={start:.6e} to={start + 10e-9:.6e}",
                      f"let delay{line}_{k} = (cross{line}_{k} - {start:.6e})*1e9",
                      f'echo "line{line}_delay_{k}_ns = $&delay{line}_{k}"']
    lines += [".endc"]
    return "\n".join(lines) + "\n"


RAMP = 200     # cycles of each threshold ramp in model_comparator.sp


def comparator_parameters(run, vdd):
    """Threshold step k0 and offset of the comparator, both referred to x2, and its sense,
    from the two ramps of model_comparator.sp."""
    time, wave = read_wrdata(Path(run) / "comparator.txt", ["q", "x", "kp"])
    thresholds = {}
    senses = set()
    for state, first in ((1, 1), (-1, RAMP + 1)):
        edges = np.arange(first, first + RAMP - 1) * PERIOD
        inputs = np.interp(edges, time, wave["x"])
        lines = np.interp(edges, time, wave["kp"])
        if np.any(np.abs(lines - (1.2 + 0.25 * state)) > 0.02):
            raise MeasurementError(f"k0 lines not in the {state:+d} state over its ramp")
        decisions = bits(time, wave["q"], first * PERIOD + 14e-9, PERIOD, RAMP - 1, vdd / 2)
        thresholds[state], sense = trip(inputs, decisions)
        senses.add(sense)
    if len(senses) != 1:
        raise MeasurementError("the comparator's sense differs between the two dac states")
    return {"k0_v": 0.5 * (thresholds[1] - thresholds[-1]),
            "offset_v": -0.5 * (thresholds[1] + thresholds[-1]),
            "sense": senses.pop()}


KICK_START = 20.2e-9   # model_kick.sp's lines leave vcm at 20 ns


def kick(time, x1, line, first=2, before=(12e-9, 1e-9), after=(14e-9, 29e-9)):
    """Wrong-way kick of x1 at each dac step: its peak above the new slope's line, signed
    for a step of the line upward, and the time constant that keeps its area."""
    _, instants, levels = crossings(time, line, 0.0)
    if instants.size < first + 2:
        raise MeasurementError(f"{instants.size} dac steps, fewer than {first + 2}")
    peaks, areas = [], []
    for at, level in zip(instants[first:-1], levels[first:-1]):
        sign = 1 if level == 1 else -1
        old = (time >= at - before[0]) & (time <= at - before[1])
        new = (time >= at + after[0]) & (time <= at + after[1])
        if old.sum() < 5 or new.sum() < 5:
            raise MeasurementError(f"too few points around the dac step at {at:.4g} s")
        slope_old, offset_old = np.polyfit(time[old], x1[old], 1)
        slope_new, offset_new = np.polyfit(time[new], x1[new], 1)
        if np.sign(slope_old) == np.sign(slope_new):
            raise MeasurementError(f"x1 does not turn at the dac step at {at:.4g} s")
        turn = (offset_new - offset_old) / (slope_old - slope_new)
        span = (time >= turn) & (time <= at + after[0])
        excess = sign * (x1[span] - (slope_new * time[span] + offset_new))
        if excess.size < 5:
            raise MeasurementError(f"too few points in the kick at {at:.4g} s")
        peaks.append(excess.max())
        clipped = np.clip(excess, 0, None)
        areas.append(float(np.sum(0.5 * (clipped[1:] + clipped[:-1]) * np.diff(time[span]))))
    peak = float(np.mean(peaks))
    if peak <= 0:
        return 0.0, 1e-9
    return peak, float(np.mean(areas)) / peak


def block_parameters(run, output):
    """Model parameters from the files and figures that model_blocks.sp left in run."""
    names = ["phase1", "phase2", "real1", "real2", "unit_c1_f", "unit_c2_f"]
    names += [f"line{line}_delay_{k}_ns" for line in "12" for k in "01"]
    figures = read_figures(output, names)
    cells = {}
    volts, wave = read_wrdata(Path(run) / "cells.txt", ["i1", "i2"], sweeps=2)
    for (name, _), half in zip(sorted(STATES, key=lambda state: state[1]), (0, 1)):
        points = slice(half * volts.size // 2, (half + 1) * volts.size // 2)
        cells[name] = {block: fit_cell(volts[points], wave[column][points], CELL_SPAN[block])
                       for block, column in (("int1", "i1"), ("int2", "i2"))}

    # x rises with the input of each cell
    parameters = {}
    for block in ("int1", "int2"):
        gains = [cells[name][block][1] for name, _ in STATES]
        if gains[0] * gains[1] <= 0:
            raise MeasurementError(f"{block}: the cell's gain changes sign with the dac state")
        orientation = math.copysign(1, gains[0])
        parameters[block] = {name: orientation * cells[name][block] for name, _ in STATES}
        parameters[block + "_orientation"] = orientation

    volts, wave = read_wrdata(Path(run) / "summing.txt", ["i1", "i2"])
    conductance = {"int1": abs(slope_at_zero(volts, wave["i1"], 0.02)),
                   "int2": abs(slope_at_zero(volts, wave["i2"], 0.02))}
    volts, wave = read_wrdata(Path(run) / "otas.txt", ["o1", "o2"])
    gain = {"int1": slope_at_zero(volts, wave["o1"], 4e-4),
            "int2": slope_at_zero(volts, wave["o2"], 4e-4)}
    for block in gain:
        if gain[block] <= 1:
            raise MeasurementError(f"{block} OTA gain {gain[block]:.3g} at zero input")
    volts, wave = read_wrdata(Path(run) / "otas_overdriven.txt", ["o1", "o2"])
    swing = {"int1": saturated_swing(wave["o1"]), "int2": saturated_swing(wave["o2"])}

    # delays: the line's crossing after the falling edge, and the return path's phase at
    # 10 MHz against the cell's dc sign
    fold = {}
    for block, line in (("int1", "1"), ("int2", "2")):
        sign = 1 if figures[f"real{line}"] * parameters[block + "_orientation"] > 0 else -1
        phase = figures[f"phase{line}"] if sign > 0 else figures[f"phase{line}"] - math.pi
        phase = (phase + math.pi) % (2 * math.pi) - math.pi
        fold[block] = -phase / (2 * math.pi * 10e6)
        if not 0 <= fold[block] < 10e-9:
            raise MeasurementError(f"{block}: return path delay {fold[block]:.3g} s out of range")
    line_delay = {block: 1e-9 * 0.5 * (figures[f"line{line}_delay_0_ns"] + figures[f"line{line}_delay_1_ns"])
                  for block, line in (("int1", "1"), ("int2", "2"))}

    parameters.update({
        "c1": C1_UNITS * figures["unit_c1_f"], "c2": C2_UNITS * figures["unit_c2_f"],
        "leak1": conductance["int1"] / gain["int1"], "leak2": conductance["int2"] / gain["int2"],
        "gain1": gain["int1"], "gain2": gain["int2"],
        "swing1": swing["int1"], "swing2": swing["int2"],
        "line_delay1": line_delay["int1"], "line_delay2": line_delay["int2"],
        "fold_delay1": fold["int1"], "fold_delay2": fold["int2"],
    })
    return parameters


def run_blocks(run, header, netlist, tuned=None, noise=True):
    """Every block run the model needs, at the corner of header; the parameters. tuned
    holds the control voltage and the fold biases (dvc_tuned_v, vtop_v, vgc_v); with none
    given, a tuning run finds them first."""
    run = Path(run)
    if tuned is None:
        deck = block_deck(ROOT / "benches" / "model_tuning.sp", run, header, netlist)
        output = timed(run_ngspice, deck, run / "model_tuning.log")
        tuned = read_figures(output, ["dvc_tuned_v", "vtop_v", "vgc_v"])
    held = {".param dvc=0.2 vtop=1.0 vgc=1.0\n":
            f".param dvc={tuned['dvc_tuned_v']:.6f} vtop={tuned['vtop_v']:.6f} vgc={tuned['vgc_v']:.6f}\n"}
    tuned_dvc = tuned["dvc_tuned_v"]
    deck = block_deck(ROOT / "benches" / "model_blocks.sp", run, header, netlist,
                      blocks_control(), replace=held)
    parameters = block_parameters(run, timed(run_ngspice, deck, run / "model_blocks.log"))
    parameters["dvc_tuned_v"] = tuned_dvc
    deck = block_deck(ROOT / "benches" / "model_comparator.sp", run, header, netlist)
    timed(run_ngspice, deck, run / "model_comparator.log")
    parameters.update(comparator_parameters(run, vdd_of(header)))
    deck = block_deck(ROOT / "benches" / "model_kick.sp", run, header, netlist, replace=held)
    timed(run_ngspice, deck, run / "model_kick.log")
    time_points, wave = read_wrdata(run / "kick.txt", ["x1p", "x1n", "d1p", "d1n"])
    toggling = time_points >= KICK_START
    parameters["kick1"], parameters["kick_tau1"] = kick(
        time_points[toggling], (wave["x1p"] - wave["x1n"])[toggling],
        (wave["d1p"] - wave["d1n"])[toggling])
    if noise:
        deck = block_deck(ROOT / "benches" / "noise.sp", run, header, netlist, stem="model_noise",
                          replace=noise_at(parameters["dvc_tuned_v"]), drop=NOISE_DIAGNOSTICS)
        output = timed(run_ngspice, deck, run / "model_noise.log")
        parameters["vn"] = 1e-6 * read_figures(output, ["vn_uvrms"])["vn_uvrms"]
    else:
        parameters["vn"] = 0.0
    return parameters


# The noise bench's deck, held at the tuned value found here in place of its own tuning
# transient. Its headroom lines probe the schematic's inner nets, which an extracted
# first integrator does not have, so they are left out.
NOISE_DIAGNOSTICS = r"^\s*(let|echo)\s.*(xint1\.|headroom)"


def noise_at(dvc):
    return {"tran 1n 4.5u 0 1n\n": "",
            "meas tran vc2t avg v(vc2) from=4u to=4.5u\n": "",
            "meas tran vc1t avg v(vc1) from=4u to=4.5u\n": "",
            "let dvct = vc2t - vc1t\n": f"let dvct = {dvc:.6f}\n"}


def timed(function, deck, log):
    begin = time.time()
    output = function(deck, log)
    print(f"block run {deck.stem}: {time.time() - begin:.1f} s", flush=True)
    return output


def vdd_of(header):
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise MeasurementError(f"{header}: no .param vdd line")


# MODEL RUNS

def plusargs(parameters):
    """Plusargs of waitune_model for the parameters."""
    args = {}
    for block, prefix in (("int1", "cell1"), ("int2", "cell2")):
        low, high = parameters[block]["low"], parameters[block]["high"]
        for k in range(4):
            args[f"{prefix}_{k}"] = low[k]
            args[f"{prefix}_{k + 4}"] = high[k]
    args.update({
        "c1": parameters["c1"], "c2": parameters["c2"],
        "leak1": parameters["leak1"], "leak2": parameters["leak2"],
        "swing1": parameters["swing1"], "swing2": parameters["swing2"],
        "k0": parameters["k0_v"], "offset": parameters["offset_v"],
        "sense": parameters["sense"],
        "delay1": parameters["line_delay1"] + parameters["fold_delay1"],
        "delay2": parameters["line_delay2"] + parameters["fold_delay2"],
        "vn": parameters["vn"], "band": BAND, "fs": FS,
        "kick1": parameters["kick1"], "kick_tau1": parameters["kick_tau1"],
    })
    return [f"+{name}={value:.9g}" for name, value in args.items()]


def compile_model(run):
    """The model, its testbench and the logic, compiled by Icarus into run."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasurementError("Icarus Verilog (iverilog, vvp) is not on PATH")
    target = Path(run) / "model.vvp"
    sources = [ROOT / "model" / "waitune_model.sv", ROOT / "model" / "model_tb.sv",
               ROOT / "rtl" / "waitune_logic.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(s) for s in sources],
                            text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog failed: {result.stdout.strip()}")
    return target


def run_model(run, parameters, stimulus, stem):
    """One run of the model; its printed swings and its bit stream (0 and 1)."""
    run = Path(run)
    vvp = compile_model(run)
    bits_path = run / f"{stem}_bits.txt"
    args = plusargs(parameters) + [f"+{name}={value}" for name, value in stimulus.items()]
    args.append(f"+bits={bits_path}")
    result = subprocess.run(["vvp", "-n", str(vvp)] + args, cwd=run, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (run / f"{stem}.log").write_text(result.stdout)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise MeasurementError(f"the model run failed, see {run / (stem + '.log')}")
    figures = read_figures(result.stdout, ["x1_peak_v", "x2_peak_v", "x1_rms_v", "x2_rms_v", "cycles"])
    stream = np.array([int(word) for word in bits_path.read_text().split()])
    if stream.size != int(figures["cycles"]):
        raise MeasurementError(f"{bits_path}: {stream.size} bits for {int(figures['cycles'])} cycles")
    return figures, stream


# AGAINST A TRANSISTOR RUN

SWINGS = ("x1_peak_v", "x2_peak_v", "x1_rms_v", "x2_rms_v")


def swing_errors(model, transistors):
    """Percent error of each model swing against the transistor run's."""
    errors = {}
    for name in SWINGS:
        if transistors[name] <= 0:
            raise MeasurementError(f"transistor {name} is {transistors[name]}, not positive")
        errors[name] = 100 * abs(model[name] / transistors[name] - 1)
    return errors


def report_swings(model, transistors):
    """Print the model's swings, each one's error against the transistors and the worst."""
    errors = swing_errors(model, transistors)
    for name in errors:
        print(f"model_{name} = {model[name]:.4f}")
        print(f"swing_error_{name[:-2]}_pct = {errors[name]:.2f}")
    print(f"swing_error_pct = {max(errors.values()):.2f}")


def combined_swings(runs):
    """Peak and rms swings over several equal-length model runs taken as one record."""
    combined = {}
    for state in ("x1", "x2"):
        combined[f"{state}_peak_v"] = max(run[f"{state}_peak_v"] for run in runs)
        combined[f"{state}_rms_v"] = math.sqrt(np.mean([run[f"{state}_rms_v"] ** 2 for run in runs]))
    return combined


def tuned_from_run(path, first, last):
    """Mean vc2 - vc1, vtop and vgc of a transistor run over its judged record."""
    time, wave = read_wrdata(path, ["vc1", "vc2", "vtop", "vgc"])
    inside = (time >= first) & (time <= last)
    if inside.sum() < 10:
        raise MeasurementError(f"{path}: fewer than 10 points between {first} and {last} s")
    return {"dvc_tuned_v": float(np.mean(wave["vc2"][inside] - wave["vc1"][inside])),
            "vtop_v": float(np.mean(wave["vtop"][inside])),
            "vgc_v": float(np.mean(wave["vgc"][inside]))}
