"""Figures of a voltage-mode pulse: amplitude, settling, lift, residual and stress."""
import argparse
from dataclasses import dataclass

import numpy as np

from wistim import MeasurementError
from wistim.netlist import flatten, read_netlist
from wistim.raw import read_raw
from wistim.report import Report, run
from wistim.stress import report_stress
from wistim.waveform import Window, edges, high_windows, integral, value_at

STEP_V = 0.125  # V_cv per code
FULL_SCALE_V = 63 * STEP_V
VECTORS = {
    "current": "i(vel)",
    "e1": "v(e1)",
    "e2": "v(e2)",
    "vhv": "v(vhv)",
    "vdd": "v(vdd)",
    "pass1": "v(pass1)",
    "pass2": "v(pass2)",
    "ret1": "v(ret1)",
    "ret2": "v(ret2)",
    "dis": "v(dis)",
}


@dataclass
class Phase:
    name: str
    driven: str  # electrode held at V_cv above the other
    returned: str
    pass_window: Window
    start: float  # return switch closed, pass device already on
    end: float  # pass device opened

    @property
    def middle(self):
        return (self.start + self.end) / 2


class VoltagePulse:
    """The first voltage-mode pulse of a run, found from its pass and return lines."""

    def __init__(self, raw, names=None):
        self.raw = raw
        self.names = {**VECTORS, **(names or {})}
        raw.require(list(self.names.values()))
        self.time = raw.time
        self.level = 0.5 * raw[self.names["vdd"]]
        self.cathodic = self._phase("cathodic", "pass2", "ret1", "e2", "e1", after=self.time[0])
        self.anodic = self._phase("anodic", "pass1", "ret2", "e1", "e2", after=self.cathodic.end)

    def windows(self, line):
        return [window for window in high_windows(self.time, self.raw[self.names[line]], self.level)
                if window.closed]

    def _phase(self, name, pass_line, return_line, driven, returned, after):
        passes = [window for window in self.windows(pass_line) if window.start >= after]
        if not passes:
            raise MeasurementError(f"{self.raw.path}: {pass_line} is never high for a whole window "
                                   f"after {after * 1e6:.6g} us, so there is no {name} phase")
        window = passes[0]
        returns = [ret for ret in self.windows(return_line) if ret.start < window.end and ret.end > window.start]
        if not returns:
            raise MeasurementError(f"{self.raw.path}: {return_line} never closes while {pass_line} is high, "
                                   f"so the {name} phase never drives the load")
        start, end = max(window.start, returns[0].start), min(window.end, returns[0].end)
        if end <= start:
            raise MeasurementError(f"{self.raw.path}: the {name} phase has no time with both switches closed")
        return Phase(name, driven, returned, window, start, end)

    def across(self, phase):
        return self.raw[self.names[phase.driven]] - self.raw[self.names[phase.returned]]

    def amplitude(self, phase, delay):
        when = phase.start + delay
        if when >= phase.end:
            raise MeasurementError(f"the {phase.name} phase lasts {(phase.end - phase.start) * 1e6:.6g} us, "
                                   f"no longer than the {delay * 1e6:.6g} us delay")
        return value_at(self.time, self.across(phase), when)

    def settling(self, phase, delay):
        final = value_at(self.time, self.across(phase), phase.middle)
        if final <= 0:
            raise MeasurementError(f"the {phase.name} phase's mid-phase voltage is {final:.6g} V, not positive")
        return abs(self.amplitude(phase, delay) - final) / final * 100

    def ripple(self, phase, span=1e-6):
        """Peak-to-peak voltage between the electrodes over span around mid-phase: a loop that rings shows here."""
        inside = (self.time >= phase.middle - span / 2) & (self.time <= phase.middle + span / 2)
        if inside.sum() < 2:
            raise MeasurementError(f"fewer than two samples around the {phase.name} phase's middle")
        across = self.across(phase)[inside]
        return float(np.max(across) - np.min(across))

    def charge(self, phase):
        sign = -1 if phase.name == "cathodic" else 1
        current = self.raw[self.names["current"]]
        return sign * integral(self.time, current, phase.pass_window.start, phase.end)

    def floating(self, phase):
        """Highest voltage of the returning electrode while the pass device drives before its return closes."""
        inside = (self.time >= phase.pass_window.start) & (self.time <= phase.start)
        if not inside.any():
            raise MeasurementError(f"no sample in the {phase.name} pre-close")
        return float(np.max(self.raw[self.names[phase.returned]][inside]))

    def lift(self):
        e1, e2 = self.raw[self.names["e1"]], self.raw[self.names["e2"]]
        above = np.maximum(e1, e2) - self.raw[self.names["vhv"]]
        below = np.minimum(e1, e2)
        return float(np.max(above)), float(np.min(below))

    def discharge(self):
        rises, _ = edges(self.time, self.raw[self.names["dis"]], self.level)
        rises = rises[rises >= self.anodic.end]
        if not rises.size:
            raise MeasurementError(f"{self.raw.path}: dis never rises after the anodic phase")
        return float(rises[0])


def measure_amplitudes(report, pulses, codes, delay):
    worst = 0.0
    for pulse, code in zip(pulses, codes):
        if not 1 <= code <= 63:
            raise MeasurementError(f"code {code} is outside 1 to 63")
        for phase in (pulse.cathodic, pulse.anodic):
            error = (pulse.amplitude(phase, delay) - code * STEP_V) / FULL_SCALE_V * 100
            report.figure(f"amplitude_code{code}_{phase.name}_pct", error)
            if phase.end - phase.start >= 20e-6:
                report.figure(f"ripple_code{code}_{phase.name}_mv", pulse.ripple(phase) * 1e3)
            else:
                report.note(f"code {code}, {phase.name}: phase shorter than 20 us, its middle is still in the edge; "
                            f"no ripple figure")
            worst = max(worst, abs(error))
    report.figure("amplitude_pct", worst)


def measure_pulse(report, raw, pulse, options):
    delay = options.delay_us * 1e-6
    for phase in (pulse.cathodic, pulse.anodic):
        report.note(f"{phase.name}: pass from {phase.pass_window.start * 1e6:.6g} us, both closed "
                    f"{phase.start * 1e6:.6g} to {phase.end * 1e6:.6g} us")
        report.figure(f"{phase.name}_width_us", (phase.end - phase.start) * 1e6)
        report.figure(f"settle_{phase.name}_pct", pulse.settling(phase, delay))
        report.figure(f"ripple_{phase.name}_mv", pulse.ripple(phase) * 1e3)
        report.figure(f"{phase.name}_nc", pulse.charge(phase) * 1e9)
        report.figure(f"{phase.name}_float_v", pulse.floating(phase))
    report.figure("settle_pct", max(pulse.settling(phase, delay) for phase in (pulse.cathodic, pulse.anodic)))
    current = np.abs(raw[pulse.names["current"]])
    report.figure("peak_ma", float(np.max(current)) * 1e3)

    lift, lowest = pulse.lift()
    report.figure("lift_v", lift)
    report.figure("lowest_v", lowest)

    cdl = raw[options.cdl_high] - raw[options.cdl_low]
    start = pulse.discharge()
    end = start + options.discharge_us * 1e-6
    report.figure("cdl_before_mv", value_at(pulse.time, cdl, start) * 1e3)
    report.figure("residual_mv", abs(value_at(pulse.time, cdl, end)) * 1e3)
    report.note(f"discharge from {start * 1e6:.6g} us, residual read at {end * 1e6:.6g} us")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wistim.cvpulse", description=__doc__)
    parser.add_argument("--raw", action="append", required=True, help="one raw file per code, in the order of --code")
    parser.add_argument("--code", action="append", type=int, required=True)
    parser.add_argument("--delay-us", type=float, default=5.0, help="amplitude and settling sample after the edge")
    parser.add_argument("--width-us", type=float,
                        help="the phase width that the lines must give, both switches closed; a run off by more "
                             "than 0.1 us fails")
    parser.add_argument("--pulse", action="store_true",
                        help="also settling, charge, lift, residual and (with --netlist) stress of the first raw")
    parser.add_argument("--discharge-us", type=float, default=20.0)
    parser.add_argument("--cdl-high", default="v(ecdl)")
    parser.add_argument("--cdl-low", default="v(e2)")
    parser.add_argument("--netlist", action="append", help="the bench's deck first, then any further netlist files")
    options = parser.parse_args(arguments)
    if len(options.raw) != len(options.code):
        raise MeasurementError(f"{len(options.raw)} raw files for {len(options.code)} codes")

    raws = [read_raw(path) for path in options.raw]
    pulses = [VoltagePulse(raw) for raw in raws]
    if options.width_us is not None:
        for pulse in pulses:
            for phase in (pulse.cathodic, pulse.anodic):
                width = (phase.end - phase.start) * 1e6
                if abs(width - options.width_us) > 0.1:
                    raise MeasurementError(f"{pulse.raw.path}: the {phase.name} phase lasts {width:.6g} us with both "
                                           f"switches closed, not {options.width_us:g} us")
    report = Report()
    measure_amplitudes(report, pulses, options.code, options.delay_us * 1e-6)
    if options.pulse:
        raws[0].require([options.cdl_high, options.cdl_low])
        measure_pulse(report, raws[0], pulses[0], options)
        if options.netlist:
            devices = flatten(read_netlist(options.netlist))
            if not devices:
                raise MeasurementError(f"{options.netlist[0]}: no device found under the top level")
            report_stress(report, raws[0], devices)
        else:
            report.note("stress not measured (no --netlist)")
    report.print()


if __name__ == "__main__":
    run(main, "wistim.cvpulse")
