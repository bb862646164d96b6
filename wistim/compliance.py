import argparse

import numpy as np

from wistim import MeasurementError
from wistim.raw import read_raw
from wistim.report import Report, run
from wistim.waveform import mean

START = 14e-6        # ramp start of bench/include/compliance_lines.spice
HELD = 2e-6          # span before the ramp that gives the current at 1 V, from its breakpoint at 12 us
DROPS = (0.01, 0.5)  # compliance at 1 %, and the knee's middle at 50 %
PHASES = {
    "cathodic": ("i(velc)", "v(e2c)", "v(e1c)"),
    "anodic": ("i(vela)", "v(e1a)", "v(e2a)"),
}


def sweep(raw, current, positive, negative, start=START, held=HELD):
    """Electrode voltage and current along the ramp, and the current held at 1 V before it."""
    raw.require([current, positive, negative])
    time = raw.time
    if time[0] > start - held or time[-1] <= start:
        raise MeasurementError(f"{raw.path}: the run from {time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us does not "
                               f"hold {held * 1e6:.6g} us before the ramp at {start * 1e6:.6g} us and the ramp")
    reference = float(mean(time, raw[current], start - held, start))
    if not reference > 0:
        raise MeasurementError(f"{raw.path}: {current} is {reference * 1e6:.6g} uA at 1 V, not positive")
    inside = time > start
    voltage = raw[positive][inside] - raw[negative][inside]
    return voltage, raw[current][inside], reference


def crossing(voltage, current, reference, drop):
    """First electrode voltage above the sweep's start at which the current is drop below the reference."""
    level = (1 - drop) * reference
    below = np.flatnonzero(current < level)
    if below.size == 0:
        raise MeasurementError(f"the current never falls {drop * 100:g} % below {reference * 1e6:.6g} uA "
                               f"up to {voltage.max():.4g} V")
    index = int(below[0])
    if index == 0:
        raise MeasurementError(f"the current is already {drop * 100:g} % below {reference * 1e6:.6g} uA "
                               f"where the ramp starts")
    # Linear interpolation between the last sample above the level and the first below it.
    v0, v1, i0, i1 = voltage[index - 1], voltage[index], current[index - 1], current[index]
    return float(v0 + (i0 - level) / (i0 - i1) * (v1 - v0))


def curve(raw, phases=PHASES):
    """The crossings of each phase, keyed by phase and drop."""
    points = {}
    for phase, vectors in phases.items():
        voltage, current, reference = sweep(raw, *vectors)
        points[phase] = {"reference": reference, "voltage": voltage, "current": current,
                         **{drop: crossing(voltage, current, reference, drop) for drop in DROPS}}
    return points


def measure(raw, supply="v(vhv)", step=0.5):
    raw.require([supply])
    vhv = float(np.median(raw[supply]))
    points = curve(raw)
    report = Report()
    for phase, point in points.items():
        report.figure(f"{phase}_ma", point["reference"] * 1e3)
        report.figure(f"{phase}_compliance_v", point[DROPS[0]])
        report.figure(f"{phase}_half_v", point[DROPS[1]])
    worst = min(point[DROPS[0]] for point in points.values())
    report.figure("compliance_v", worst)
    report.figure("headroom_v", vhv - worst)
    # CURVE
    levels = np.arange(1.0, vhv + 1e-9, step)
    for phase, point in points.items():
        order = np.argsort(point["voltage"])
        values = np.interp(levels, point["voltage"][order], point["current"][order])
        report.note(f"{phase} curve, V mA: " + " ".join(f"{v:.2f} {i * 1e3:.4f}" for v, i in zip(levels, values)))
    return report


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wistim.compliance",
                                     description="Output compliance and headroom from the electrode-voltage ramp.")
    parser.add_argument("--raw", required=True)
    options = parser.parse_args(arguments)
    measure(read_raw(options.raw)).print()


if __name__ == "__main__":
    run(main, "wistim.compliance")
