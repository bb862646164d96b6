import numpy as np
from scipy.optimize import least_squares

from wistim import MeasurementError
from wistim.waveform import edges, mean, value_at

CODES = 64
UNIT = 25e-6
KNEE_TOLERANCE = 1e-12  # relative, on the error, the step and the gradient


class FitError(MeasurementError):
    """A model parameter that the transistor runs do not identify."""


def finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{name} holds no values or values that are not numbers")
    return values


# CURRENT AGAINST CODE

def code_table(levels, unit=UNIT):
    """Gain and INL table such that unit * code * (1 + gain) + inl[code] gives every level."""
    levels = finite("the code levels", levels)
    if levels.size != CODES:
        raise FitError(f"{levels.size} code levels, expected {CODES}")
    span = levels[-1] - levels[0]
    if span <= 0.5 * (CODES - 1) * unit:
        raise FitError(f"full scale {levels[-1] * 1e6:.6g} uA over code 0's {levels[0] * 1e6:.6g} uA is less than "
                       f"half the nominal span, so no gain can be taken from it")
    gain = span / ((CODES - 1) * unit) - 1
    inl = levels - unit * np.arange(CODES) * (1 + gain)
    return {"gain": float(gain), "inl": inl}


# OUTPUT CONDUCTANCE

def conductance(voltage, current, low, high, points=10):
    """Slope of a straight line through the current between two sink-node voltages."""
    voltage, current = finite("the sink-node voltage", voltage), finite("the sink current", current)
    inside = (voltage >= low) & (voltage <= high)
    if inside.sum() < points:
        raise FitError(f"{int(inside.sum())} points between {low:g} and {high:g} V, at least {points} needed")
    voltage, current = voltage[inside], current[inside]
    if np.ptp(voltage) < 0.5 * (high - low):
        raise FitError(f"the points span {np.ptp(voltage):.3g} V of the {high - low:.3g} V asked for")
    matrix = np.column_stack([np.ones_like(voltage), voltage - voltage.mean()])
    (offset, slope), *_ = np.linalg.lstsq(matrix, current, rcond=None)
    scatter = float(np.sqrt(np.mean((current - matrix @ [offset, slope]) ** 2)))
    if scatter > 1e-4 * abs(offset):
        raise FitError(f"the current scatters by {scatter * 1e9:.3g} nA about a straight line, "
                       f"more than 0.01 % of {abs(offset) * 1e6:.6g} uA")
    return {"gout": float(slope), "scatter": scatter}


# SINK KNEE

def knee_shape(voltage, vknee, nknee, vfloor=1e-3):
    """s(V) = tanh((V / vknee) ** nknee) ** (1 / nknee), rounded below 0 V as in the model."""
    positive = 0.5 * (voltage + np.sqrt(voltage * voltage + vfloor * vfloor))
    # Overflow gives tanh of infinity, which is the right limit.
    with np.errstate(over="ignore"):
        return np.tanh((positive / vknee) ** nknee) ** (1 / nknee)


def knee(voltage, current, full, evaluations=200):
    """vknee and nknee of s(V) fitted to current / full by Levenberg-Marquardt (MINPACK)."""
    voltage, current = finite("the sink-node voltage", voltage), finite("the sink current", current)
    if not np.isfinite(full) or full <= 0:
        raise FitError(f"full-scale current {full} is not positive")
    share = current / full
    if share.min() > 0.3 or share.max() < 0.98 or voltage.min() > 0.05:
        raise FitError(f"the sweep from {voltage.min():.3g} to {voltage.max():.3g} V gives {share.min():.3g} to "
                       f"{share.max():.3g} of full scale, so it does not hold the knee from 0 V to saturation")

    def residual(logs):
        return knee_shape(voltage, *np.exp(logs)) - share

    # Fitted in logarithms, so both stay positive. MINPACK ends on relative tolerances of the error's reduction
    # and of the step, which hold whether or not the last trial lowered the error, so a minimum that the sweep's
    # last digits leave flat converges instead of stalling.
    result = least_squares(residual, np.log([0.1, 1.0]), method="lm", ftol=KNEE_TOLERANCE, xtol=KNEE_TOLERANCE,
                           gtol=KNEE_TOLERANCE, max_nfev=evaluations)
    if result.status <= 0:
        raise FitError(f"the knee fit did not converge in {evaluations} evaluations: {result.message}")
    parameters, error, jacobian = result.x, result.fun, result.jac

    # IDENTIFIABILITY
    singular = np.linalg.svd(jacobian, compute_uv=False)
    if singular[-1] < 1e-6 * singular[0]:
        raise FitError("vknee and nknee move the knee alike over this sweep, so neither is identified")
    rms = float(np.sqrt(np.mean(error ** 2)))
    worst = float(np.max(np.abs(error)))
    if rms > 0.02 or worst > 0.05:
        raise FitError(f"the knee misses the sweep by {rms * 100:.3g} % rms and {worst * 100:.3g} % at worst")
    vknee, nknee = np.exp(parameters)
    saturated = vknee * np.arctanh(0.99 ** nknee) ** (1 / nknee)
    if saturated > 0.5 * voltage.max():
        raise FitError(f"the fitted current reaches 99 % of full scale only at {saturated:.3g} V, so the sweep up to "
                       f"{voltage.max():.3g} V does not show it level above a knee")
    return {"vknee": float(vknee), "nknee": float(nknee), "rms": rms, "worst": worst}


# PULSE TERMS

def phase_gain(charge, full, width):
    """Gain that gives a phase the transistors' charge from the code table's full-scale current."""
    if not np.isfinite(charge) or charge <= 0:
        raise FitError(f"phase charge {charge} is not positive")
    if full <= 0 or width <= 0:
        raise FitError("full-scale current and phase width must be positive")
    return float(charge / (full * width))


def held_current(time, current, start, end, share=0.5):
    """Mean of a bench current over the middle share of a window, which must hold it steady."""
    time, current = finite("the time", time), finite("the bench current", current)
    if end <= start:
        raise FitError(f"the window from {start * 1e6:.6g} to {end * 1e6:.6g} us is empty")
    middle, half = 0.5 * (start + end), 0.5 * share * (end - start)
    inside = (time >= middle - half) & (time <= middle + half)
    if inside.sum() < 3:
        raise FitError(f"{int(inside.sum())} samples of the bench current between {(middle - half) * 1e6:.6g} and "
                       f"{(middle + half) * 1e6:.6g} us")
    level = float(mean(time, current, middle - half, middle + half))
    if not level > 0:
        raise FitError(f"the bench current is {level * 1e6:.6g} uA, not positive")
    spread = float(np.ptp(current[inside]))
    if spread > 1e-3 * level:
        raise FitError(f"the bench current moves by {spread * 1e9:.4g} nA inside the phase, more than 0.1 % "
                       f"of {level * 1e6:.6g} uA")
    return level


def switch_resistance(drop, current, name):
    if not np.isfinite(drop) or not np.isfinite(current) or abs(current) < 10e-6:
        raise FitError(f"{name}: {current * 1e6:.3g} uA at mid-phase is too little to give a resistance")
    resistance = drop / abs(current)
    if resistance <= 0:
        raise FitError(f"{name}: the switch drops {drop:.4g} V against its current")
    return float(resistance)


# LOW-SIDE SWITCHES

def cascode(full, sink_full, one, sink_one):
    """V0 and a of V_sn = V0 - a * sqrt(I) through the sink node at two currents."""
    values = finite("the cascode points", [full, sink_full, one, sink_one])
    full, sink_full, one, sink_one = values
    if not 0 < one < full:
        raise FitError(f"the cascode points need two positive currents, the second larger: {one:.4g} and {full:.4g} A")
    slope = (sink_one - sink_full) / (np.sqrt(full) - np.sqrt(one))
    if slope <= 0:
        raise FitError(f"the sink node is {sink_full:.4g} V at {full * 1e6:.4g} uA and {sink_one:.4g} V at "
                       f"{one * 1e6:.4g} uA, so it does not fall as the current rises")
    return {"vcasc": float(sink_full + slope * np.sqrt(full)), "acasc": float(slope)}


def diode(drop, current, spread=2e-3):
    """Is, n kT/q and series resistance of V = n kT/q ln(I / Is) + I R, a least-squares line through the points."""
    drop, current = finite("the diode drops", drop), finite("the diode currents", current)
    if drop.size < 4 or drop.size != current.size:
        raise FitError(f"{drop.size} diode drops and {current.size} currents, at least four pairs needed")
    if np.any(current <= 0) or np.ptp(np.log(current)) < np.log(100):
        raise FitError("the diode currents must be positive and span at least two decades")
    matrix = np.column_stack([np.log(current), np.ones_like(current), current])
    (slope, offset, resistance), *_ = np.linalg.lstsq(matrix, drop, rcond=None)
    if slope <= 0 or resistance <= 0:
        raise FitError(f"the diode points give n kT/q = {slope * 1e3:.4g} mV and {resistance:.4g} Ohm in series, "
                       f"so they are not one junction with its series resistance")
    scatter = float(np.max(np.abs(drop - matrix @ [slope, offset, resistance])))
    if scatter > spread:
        raise FitError(f"the diode points lie up to {scatter * 1e3:.3g} mV off the junction's curve")
    return {"isd": float(np.exp(-offset / slope)), "vtd": float(slope), "rsd": float(resistance), "scatter": scatter}


def rise_time_constant(time, current, line, level, start, end, share=1 - np.exp(-1)):
    """Time from the phase line's edge to 63 % of the settled current."""
    rises = edges(time, line, level)[0]
    rises = rises[(rises >= start) & (rises < end)]
    if rises.size == 0:
        raise FitError(f"no rising phase edge between {start * 1e6:.6g} and {end * 1e6:.6g} us")
    edge = float(rises[0])
    settled = abs(mean(time, current, end - 0.4 * (end - edge), end))
    after = (time > edge) & (time < end) & (np.abs(current) >= share * settled)
    if not after.any():
        raise FitError(f"the current never reaches {share * 100:.3g} % of {settled * 1e6:.6g} uA after the edge")
    reached = float(time[np.argmax(after)])
    previous = time[time < reached][-1]
    # Linear interpolation between the last sample below and the first at or above the level.
    low, high = abs(value_at(time, current, previous)), abs(value_at(time, current, reached))
    if high > low:
        reached = previous + (share * settled - low) / (high - low) * (reached - previous)
    constant = reached - edge
    if not 0 < constant < 0.1 * (end - edge):
        raise FitError(f"a rise time constant of {constant * 1e9:.4g} ns is not a settling of this phase")
    return float(constant)
