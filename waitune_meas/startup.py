"""Start-up settling, judged against the steady end of the run."""
import numpy as np

from .waveform import MeasurementError, cycle_average, settling_time

TUNING_TOLERANCE = 0.01   # of the reference control voltage
CM_TOLERANCE = 0.010      # V, cycle average
DESIGN_WINDOW = 0.050     # V, a reference common mode this far from design is a stuck loop
CLAMP_MARGIN = 0.010      # V, a reference this close to a clamp threshold sits on it


def final_value(time, value, period, span):
    """Mean of the last whole periods covering span seconds."""
    ends, means = cycle_average(time, value, period, start=time[-1] - span)
    return float(np.mean(means))


def steady(time, wave, period, final_cycles=64):
    """Raise unless the run is steady at its end.

    The mean over the last final_cycles periods and the mean over the final_cycles
    before them must agree within half of each quantity's tolerance, so a loop still
    moving at the end of the run, which its own last sample would hide, fails.
    """
    span = final_cycles * period
    if time[-1] - 2 * span < time[0]:
        raise MeasurementError("record shorter than two final windows")
    pairs = {"vc2": wave["vc2"], **common_modes(wave)}
    for name, value in pairs.items():
        last = final_value(time, value, period, span)
        ends, means = cycle_average(time, value, period, start=time[-1] - 2 * span)
        before = float(np.mean(means[:final_cycles]))
        tolerance = TUNING_TOLERANCE * last if name == "vc2" else CM_TOLERANCE
        if abs(last - before) > 0.5 * tolerance:
            raise MeasurementError(
                f"{name} still moving at the end: {before:.4f} V, then {last:.4f} V")


def common_modes(wave):
    return {
        "x1_cm": 0.5 * (wave["x1p"] + wave["x1n"]),
        "sum1_cm": 0.5 * (wave["s1p"] + wave["s1n"]),
        "x2_cm": 0.5 * (wave["x2p"] + wave["x2n"]),
        "sum2_cm": 0.5 * (wave["s2p"] + wave["s2n"]),
    }


def settle(ref_time, ref, ramp_time, ramp, period, design, final_cycles=64):
    """Settling time of every judged quantity of the ramp run, in seconds.

    ref and ramp hold vc2, vc1 and the common-mode pairs; ref also holds clamp_lo and
    clamp_hi, the tuning clamp's thresholds over vc1 as the run measured them (they
    move with the resistor corner and temperature). design maps each common mode to
    its design value. Final values are means over the last final_cycles periods
    of the reference, long against the pattern-dependent wander of the common modes.
    Returns a dict of settling times and the worst one;
    any quantity still outside its tolerance at the end of the ramp run, a reference
    on the tuning clamp, or a reference common mode far from design raises.
    """
    span = final_cycles * period
    vc2_ref = final_value(ref_time, ref["vc2"], period, span)
    control = vc2_ref - final_value(ref_time, ref["vc1"], period, span)
    low = final_value(ref_time, ref["clamp_lo"], period, span)
    high = final_value(ref_time, ref["clamp_hi"], period, span)
    if not 0 < low < high:
        raise MeasurementError(f"clamp thresholds {low:.4f} and {high:.4f} V make no range")
    if not low + CLAMP_MARGIN < control < high - CLAMP_MARGIN:
        raise MeasurementError(
            f"reference vc2 - vc1 = {control:.4f} V sits on the clamp ({low:.4f} to {high:.4f} V)")

    targets = {"vc2": (ramp["vc2"], vc2_ref, TUNING_TOLERANCE * vc2_ref)}
    ref_cm = common_modes(ref)
    for name, value in common_modes(ramp).items():
        final = final_value(ref_time, ref_cm[name], period, span)
        if abs(final - design[name]) > DESIGN_WINDOW:
            raise MeasurementError(
                f"reference {name} = {final:.4f} V, {design[name]:.4f} V by design")
        targets[name] = (value, final, CM_TOLERANCE)

    times = {}
    for name, (value, final, tolerance) in targets.items():
        ends, means = cycle_average(ramp_time, value, period)
        times[name] = settling_time(ends, means, final, tolerance)
    return times, max(times.values())


RECOVERY_SWING = 0.5      # V, cycle-averaged x1 at zero input, well inside full scale
TOGGLE = (0.3, 0.7)       # fraction of ones at zero input once the loop runs


def recovery(time, wave, bit_stream, period, design):
    """Time from which the loop has left a stuck state, in seconds.

    Every common mode must stay within DESIGN_WINDOW of its design value and the
    cycle-averaged x1 within RECOVERY_SWING of zero, and bit_stream, taken at the end of
    the record, must toggle. A record that ends outside any of these raises.
    """
    fraction = float(np.mean(bit_stream))
    if not TOGGLE[0] <= fraction <= TOGGLE[1]:
        raise MeasurementError(f"bit stream stuck: {fraction:.3f} ones at zero input")
    targets = {name: (value, design[name], DESIGN_WINDOW)
               for name, value in common_modes(wave).items()}
    targets["x1"] = (wave["x1p"] - wave["x1n"], 0.0, RECOVERY_SWING)
    times = {}
    for name, (value, final, tolerance) in targets.items():
        ends, means = cycle_average(time, value, period)
        times[name] = settling_time(ends, means, final, tolerance)
    return times, max(times.values())
