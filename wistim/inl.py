import argparse

import numpy as np

from wistim import MeasurementError
from wistim.raw import read_raw
from wistim.report import Report, run
from wistim.waveform import mean

TAIL = 0.2  # part of each step that is averaged, at its end


def staircase(time, current, start, step, codes, sign=1.0):
    """Current of each code, held from start + k step to start + (k + 1) step."""
    end = start + codes * step
    if end > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"the run ends at {time[-1] * 1e6:.6g} us, before code {codes - 1} "
                               f"ends at {end * 1e6:.6g} us")
    if start < time[0]:
        raise MeasurementError(f"the staircase starts at {start * 1e6:.6g} us, before the run")
    levels = [mean(time, current, start + (code + 1 - TAIL) * step, min(start + (code + 1) * step, time[-1]))
              for code in range(codes)]
    return sign * np.array(levels)


def sweep_levels(raw, current="vsn#branch", codes=64, sign=-1.0):
    """Current of each code from a DC sweep of the code from 0 to codes - 1."""
    raw.require([current])
    if raw.points != codes:
        raise MeasurementError(f"{raw.path}: the sweep holds {raw.points} points, not one for each of {codes} codes")
    if not np.allclose(raw.scale, np.arange(codes), rtol=0, atol=1e-6):
        raise MeasurementError(f"{raw.path}: the sweep runs over {raw.names[0]} from {raw.scale[0]:g} "
                               f"to {raw.scale[-1]:g}, not over the codes 0 to {codes - 1} in steps of 1")
    return sign * raw[current]


def linearity(levels):
    """INL and DNL against the line through the first and last code, in LSB of that line."""
    levels = np.asarray(levels, dtype=float)
    codes = levels.size
    if codes < 3:
        raise MeasurementError(f"{codes} codes are too few for a linearity figure")
    lsb = (levels[-1] - levels[0]) / (codes - 1)
    if lsb == 0:
        raise MeasurementError("the first and last codes give the same current")
    inl = (levels - levels[0]) / lsb - np.arange(codes)
    steps = np.diff(levels)
    dnl = steps / lsb - 1
    return {
        "inl": float(np.max(np.abs(inl))),
        "inl_code": int(np.argmax(np.abs(inl))),
        "dnl": float(np.max(np.abs(dnl))),
        "dnl_code": int(np.argmax(np.abs(dnl))) + 1,
        "monotonic": bool(np.all(steps > 0)),
        "lsb": lsb,
        "zero": float(levels[0]),
        "fullscale": float(levels[-1]),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wistim.inl", description="INL and DNL of a code staircase.")
    parser.add_argument("--raw", required=True)
    parser.add_argument("--current", default="i(vel)", help="current vector")
    parser.add_argument("--t0", type=float, required=True, help="start of code 0, in s")
    parser.add_argument("--step", type=float, required=True, help="time each code is held, in s")
    parser.add_argument("--codes", type=int, default=64)
    parser.add_argument("--sign", type=float, default=1.0, choices=(1.0, -1.0),
                        help="-1 where the current flows against the vector's sense")
    options = parser.parse_args(arguments)

    raw = read_raw(options.raw)
    levels = staircase(raw.time, raw[options.current], options.t0, options.step, options.codes, options.sign)
    result = linearity(levels)
    report = Report()
    report.figure("inl_lsb", result["inl"])
    report.figure("dnl_lsb", result["dnl"])
    report.figure("monotonic", int(result["monotonic"]))
    report.figure("lsb_ua", result["lsb"] * 1e6)
    report.figure("zero_ua", result["zero"] * 1e6)
    report.figure("fullscale_ua", result["fullscale"] * 1e6)
    report.note(f"largest INL at code {result['inl_code']}, largest DNL at the step into code {result['dnl_code']}")
    if not result["monotonic"]:
        falls = np.flatnonzero(np.diff(levels) <= 0) + 1
        report.note("current does not rise into code " + ", ".join(str(code) for code in falls[:8]))
    report.print()


if __name__ == "__main__":
    run(main, "wistim.inl")
