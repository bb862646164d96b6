from dataclasses import dataclass

import numpy as np

from wistim import MeasurementError


@dataclass
class Window:
    start: float
    end: float
    open_start: bool = False  # high when the run begins
    open_end: bool = False  # still high when the run ends

    @property
    def closed(self):
        return not (self.open_start or self.open_end)

    @property
    def length(self):
        return self.end - self.start


def edges(time, signal, level):
    """Times at which signal crosses level upwards and downwards, by linear interpolation."""
    difference = np.asarray(signal, dtype=float) - level
    high = difference > 0
    turns = np.flatnonzero(high[1:] != high[:-1])
    before, after = difference[turns], difference[turns + 1]
    at = time[turns] + (time[turns + 1] - time[turns]) * (-before) / (after - before)
    rising = high[turns + 1]
    return at[rising], at[~rising]


def high_windows(time, signal, level):
    difference = np.asarray(signal, dtype=float) - level
    rises, falls = edges(time, signal, level)
    starts = list(rises)
    ends = list(falls)
    open_start = bool(difference[0] > 0)
    open_end = bool(difference[-1] > 0)
    if open_start:
        starts.insert(0, time[0])
    if open_end:
        ends.append(time[-1])
    windows = [Window(start, end) for start, end in zip(starts, ends)]
    if windows:
        windows[0].open_start = open_start
        windows[-1].open_end = open_end
    return windows


def value_at(time, signal, when):
    check_span(time, when, when)
    return float(np.interp(when, time, signal))


def integral(time, signal, start, end):
    """Trapezoidal integral from start to end, with the ends interpolated."""
    check_span(time, start, end)
    inside = (time > start) & (time < end)
    at = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(at)) / 2)


def mean(time, signal, start, end):
    if end <= start:
        raise MeasurementError(f"empty window from {start * 1e6:.6g} to {end * 1e6:.6g} us")
    return integral(time, signal, start, end) / (end - start)


def check_span(time, start, end):
    # Half a picosecond of slack keeps a window that ends on the last sample inside the run.
    slack = 0.5e-12
    if start < time[0] - slack or end > time[-1] + slack:
        raise MeasurementError(f"window {start * 1e6:.6g} to {end * 1e6:.6g} us lies outside the run, "
                               f"{time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us")
