"""Start-up settling, judged against a steady reference run of the same circuit."""
import numpy as np

from .waveform import MeasurementError, cycle_average, settling_time

TUNING_TOLERANCE = 0.01   # of the reference control voltage
CM_TOLERANCE = 0.010      # V, cycle average
DESIGN_WINDOW = 0.050     # V, a reference common mode this far from design is a stuck loop
CLAMP = (0.060, 0.320)    # V, the tuning clamp on vc2 - vc1
CLAMP_MARGIN = 0.010


def final_value(time, value, period, span):
    """Mean of the last whole periods covering span seconds."""
    ends, means = cycle_average(time, value, period, start=time[-1] - span)
    return float(np.mean(means))


def common_modes(wave):
    return {
        "x1_cm": 0.5 * (wave["x1p"] + wave["x1n"]),
        "sum1_cm": 0.5 * (wave["s1p"] + wave["s1n"]),
        "x2_cm": 0.5 * (wave["x2p"] + wave["x2n"]),
        "sum2_cm": 0.5 * (wave["s2p"] + wave["s2n"]),
    }


def settle(ref_time, ref, ramp_time, ramp, period, design, final_cycles=64):
    """Settling time of every judged quantity of the ramp run, in seconds.

    ref and ramp hold vc2, vc1 and the common-mode pairs. design maps each common
    mode to its design value. Final values are means over the last final_cycles periods
    of the reference, long against the pattern-dependent wander of the common modes.
    Returns a dict of settling times and the worst one;
    any quantity still outside its tolerance at the end of the ramp run, a reference
    on the tuning clamp, or a reference common mode far from design raises.
    """
    span = final_cycles * period
    vc2_ref = final_value(ref_time, ref["vc2"], period, span)
    control = vc2_ref - final_value(ref_time, ref["vc1"], period, span)
    if not CLAMP[0] + CLAMP_MARGIN < control < CLAMP[1] - CLAMP_MARGIN:
        raise MeasurementError(f"reference vc2 - vc1 = {control:.4f} V sits on the clamp")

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
