"""Phase margin of a closed loop estimated from its step response."""
import math

import numpy as np

from waitune_meas.waveform import MeasurementError


def normalise(values, initial, final):
    """Step response scaled to run from 0 at initial to 1 at final."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("step response is empty or holds non-finite values")
    if not (math.isfinite(initial) and math.isfinite(final)):
        raise MeasurementError("initial or final value is not finite")
    step = final - initial
    if step == 0 or abs(step) < 1e-9 * max(abs(initial), abs(final), 1.0):
        raise MeasurementError("the step has no size")
    return (values - initial) / step


def overshoot(response):
    """Largest excursion of a normalised response beyond its final value of 1."""
    response = np.asarray(response, dtype=float)
    if response.size == 0:
        raise MeasurementError("no response")
    return max(0.0, float(response.max()) - 1.0)


def second_order_step(time, zeta, omega):
    """Unit step response of omega^2 / (s^2 + 2 zeta omega s + omega^2)."""
    x = omega * np.asarray(time, dtype=float)
    x = np.where(x > 0, x, 0.0)
    if zeta < 1 - 1e-6:
        root = math.sqrt(1 - zeta * zeta)
        return 1 - np.exp(-zeta * x) * (np.cos(root * x) + zeta / root * np.sin(root * x))
    if zeta > 1 + 1e-6:
        root = math.sqrt(zeta * zeta - 1)
        fast, slow = zeta + root, zeta - root
        return 1 - (fast * np.exp(-slow * x) - slow * np.exp(-fast * x)) / (fast - slow)
    return 1 - (1 + x) * np.exp(-x)


def fit_second_order(time, response):
    """Damping and natural frequency of the second-order step that fits best.

    time runs from the step; response is normalised. Returns zeta, omega (rad/s)
    and the rms misfit.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.size != response.size or time.size < 8:
        raise MeasurementError("need at least 8 points of time and response")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise MeasurementError("non-finite points in the step response")
    if np.any(np.diff(time) <= 0) or time[0] < 0:
        raise MeasurementError("time must rise from the step")
    crossing = np.nonzero(response >= 0.5)[0]
    if crossing.size == 0 or abs(response[-1] - 1) > 0.1:
        raise MeasurementError("the response never reaches its final value")
    half = max(time[crossing[0]], time[1] - time[0])

    best = None
    for zeta in np.geomspace(0.1, 5.0, 100):
        for omega in np.geomspace(0.2 / half, 20.0 / half, 100):
            misfit = float(np.sqrt(np.mean((second_order_step(time, zeta, omega) - response) ** 2)))
            if best is None or misfit < best[2]:
                best = (zeta, omega, misfit)
    zeta, omega, _ = best

    # refine around the coarse grid point
    for _ in range(3):
        zetas = np.linspace(zeta * 0.97, zeta * 1.03, 25)
        omegas = np.linspace(omega * 0.97, omega * 1.03, 25)
        for z in zetas:
            for w in omegas:
                misfit = float(np.sqrt(np.mean((second_order_step(time, z, w) - response) ** 2)))
                if misfit < best[2]:
                    best = (float(z), float(w), misfit)
        zeta, omega, _ = best
    return best


def phase_margin_deg(zeta):
    """Phase margin of the loop omega^2 / (s (s + 2 zeta omega)) with damping zeta."""
    if not math.isfinite(zeta) or zeta <= 0:
        raise MeasurementError(f"damping {zeta} is not positive")
    cross = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan2(2 * zeta, cross))


def damping_from_overshoot(peak):
    """Damping of the second-order step with this fractional overshoot."""
    if not math.isfinite(peak) or not 0 < peak < 1:
        raise MeasurementError(f"overshoot {peak} is outside 0 to 1")
    log = math.log(peak)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)
