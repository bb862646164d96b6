import argparse
import re
from dataclasses import dataclass

import numpy as np

from wistim import MeasurementError
from wistim.netlist import flatten, read_netlist
from wistim.raw import read_raw, vector_key
from wistim.report import Report, run
from wistim.stress import report_stress
from wistim.waveform import Window, edges, high_windows, integral, mean, value_at

VECTORS = {
    "current": "i(vel)",
    "e1": "v(e1)",
    "e2": "v(e2)",
    "vhv": "v(vhv)",
    "vdd": "v(vdd)",
    "sink_en": "v(sink_en)",
    "dump": "v(dump)",
    "ls1": "v(ls1)",
    "hs2": "v(hs2)",
    "ls2": "v(ls2)",
    "hs1": "v(hs1)",
    "dis": "v(dis)",
}
SUPPLIES = ("i(vhv)", "i(vls)", "i(vdd)")


@dataclass
class Phase:
    name: str
    sign: int  # sign of i(vel) while the phase drives the load
    high_side: Window
    start: float  # first of its two switches on
    end: float  # last of its two switches off
    window: tuple = (0.0, 0.0)  # charge integration


class Pulse:
    """The first biphasic pulse of a run, found from its control lines."""

    def __init__(self, raw, names=None, supplies=SUPPLIES):
        self.raw = raw
        self.names = {**VECTORS, **(names or {})}
        self.supplies = list(supplies)
        raw.require([*self.names.values(), *self.supplies])
        self.time = raw.time
        self.current = raw[self.names["current"]]
        self.level = 0.5 * raw[self.names["vdd"]]

        # PHASES
        cathodic = [window for window in self.windows("hs2") if window.closed]
        if not cathodic:
            raise MeasurementError(f"{raw.path}: hs2 is never high for a whole window, so there is no cathodic phase")
        self.cathodic = self._phase("cathodic", -1, cathodic[0], "ls1")
        after_cathodic = self.cathodic.high_side.end
        anodic = [window for window in self.windows("hs1") if window.closed and window.start >= after_cathodic]
        if not anodic:
            raise MeasurementError(f"{raw.path}: hs1 is never high for a whole window after the cathodic phase")
        self.anodic = self._phase("anodic", 1, anodic[0], "ls2")

        # INTEGRATION WINDOWS
        # Each phase takes half the interphase for its tails, and no time while dis is high, because
        # the discharge current of Cdl would count as charge of a phase.
        split = (self.cathodic.end + self.anodic.start) / 2
        margin = max(0.0, split - self.cathodic.end)
        dis_rises, dis_falls = edges(self.time, raw[self.names["dis"]], self.level)
        before = dis_falls[dis_falls <= self.cathodic.start]
        after = dis_rises[dis_rises >= self.anodic.high_side.end]
        self.discharge = float(after[0]) if after.size else None
        self.residual_time = None
        if self.discharge is not None:
            # The residual is read where dis leaves 10 % of VDD, before any switch it drives can act.
            leaving = edges(self.time, raw[self.names["dis"]], 0.1 * raw[self.names["vdd"]])[0]
            leaving = leaving[(leaving <= self.discharge) & (leaving >= self.anodic.high_side.end)]
            self.residual_time = float(leaving[-1]) if leaving.size else self.discharge
        start = max(self.cathodic.start - margin, before[-1] if before.size else self.time[0], self.time[0])
        end = min(self.anodic.end + margin, self.discharge or self.time[-1], self.time[-1])
        self.cathodic.window = (start, split)
        self.anodic.window = (split, end)

    def windows(self, line):
        return high_windows(self.time, self.raw[self.names[line]], self.level)

    def _phase(self, name, sign, high_side, low_line):
        start, end = high_side.start, high_side.end
        for window in self.windows(low_line):
            if window.start <= high_side.end and window.end >= high_side.start:
                start, end = min(start, window.start), max(end, window.end)
        return Phase(name, sign, high_side, start, end)

    # CHARGE PER PHASE

    def charge(self, code, lsb, width):
        nominal = code * lsb * width
        if nominal <= 0:
            raise MeasurementError(f"nominal charge of code {code}, {lsb * 1e6:g} uA and {width * 1e6:g} us "
                                   f"is not positive")
        result = {"nominal": nominal}
        for phase in (self.cathodic, self.anodic):
            charge = phase.sign * integral(self.time, self.current, *phase.window)
            result[phase.name] = charge
            result[phase.name + "_error"] = (charge / nominal - 1) * 100
        result["worst"] = max(("cathodic", "anodic"), key=lambda name: abs(result[name + "_error"]))
        result["error"] = abs(result[result["worst"] + "_error"])
        return result

    # PRE-CLOSE
    # Charge through the electrode, in the phase's direction, while its low-side switch is closed and
    # its high-side switch still open.

    def preclose(self):
        return {phase.name: phase.sign * integral(self.time, self.current, phase.start, phase.high_side.start)
                for phase in (self.cathodic, self.anodic)}

    # RESIDUAL BEFORE DISCHARGE

    def residual(self):
        if self.discharge is None:
            raise MeasurementError(f"{self.raw.path}: dis never rises after the anodic phase, so there is no residual")
        across = self.raw[self.names["e1"]] - self.raw[self.names["e2"]]
        return abs(value_at(self.time, across, self.residual_time))

    # SETTLING AFTER EACH PHASE EDGE

    def settling(self, code, lsb, delay=2e-6, span=1e-6):
        nominal = code * lsb
        if nominal <= 0:
            raise MeasurementError("nominal current is not positive")
        result = {}
        vdd = self.raw[self.names["vdd"]]
        for phase, line in ((self.cathodic, "hs2"), (self.anodic, "hs1")):
            high = phase.high_side
            # The final value ends where the line starts to fall (90 % of VDD), so that a current that
            # follows the line at once does not bring half of its falling edge into the mean.
            starts = edges(self.time, self.raw[self.names[line]], 0.9 * vdd)[1]
            starts = starts[(starts > high.start) & (starts <= high.end)]
            falling = float(starts[-1]) if starts.size else high.end
            if falling - high.start <= span:
                raise MeasurementError(f"{line} is high for {high.length * 1e6:.6g} us, "
                                       f"no longer than the final-value span")
            final = mean(self.time, self.current, falling - span, falling)
            for edge, when, target in (("rise", high.start, final), ("fall", high.end, 0.0)):
                sample = value_at(self.time, self.current, when + delay)
                result[f"{line}_{edge}"] = abs(sample - target) / nominal * 100
        return result

    # SUPPLY CHARGE OVER THE ACTIVE WINDOW

    def active(self):
        around = [window for window in self.windows("sink_en")
                  if window.start <= self.cathodic.high_side.start <= window.end]
        if not around:
            raise MeasurementError(f"{self.raw.path}: sink_en is low at the start of the cathodic phase")
        if not around[0].closed:
            raise MeasurementError(f"{self.raw.path}: sink_en is not both raised and lowered within the run")
        return around[0]

    def overhead(self, dump_current=None):
        window = self.active()
        span = (window.start, window.end)
        result = {"window": window.length, "rails": {}}
        for name in self.supplies:
            result["rails"][rail_name(name)] = -integral(self.time, self.raw[name], *span)
        result["supply"] = sum(result["rails"].values())
        result["load"] = integral(self.time, np.abs(self.current), *span)
        result["overhead"] = (result["supply"] - result["load"]) / window.length
        dump_on = 0.0
        for dump in self.windows("dump"):
            dump_on += max(0.0, min(dump.end, window.end) - max(dump.start, window.start))
        result["dump_on"] = dump_on
        if dump_current is not None:
            result["dump"] = abs(integral(self.time, self.raw[dump_current], *span))
        return result

    # ELECTRODE LIFT AND SINK HEADROOM

    def lift(self):
        e1, e2 = self.raw[self.names["e1"]], self.raw[self.names["e2"]]
        above = np.maximum(e1, e2) - self.raw[self.names["vhv"]]
        sample = int(np.argmax(above))
        return float(above[sample]), float(self.time[sample]), "E1" if e1[sample] >= e2[sample] else "E2"

    def sink_minimum(self, node):
        # The warm-up is left out, because the sink node starts there from the idle pull-down.
        window = self.active()
        time = self.time
        inside = (time >= self.cathodic.start) & (time <= window.end) & (self.raw[self.names["sink_en"]] > self.level)
        if not inside.any():
            raise MeasurementError(f"{self.raw.path}: no sample from the cathodic pre-close to sink_en falling")
        voltage = np.where(inside, self.raw[node], np.inf)
        sample = int(np.argmin(voltage))
        return float(voltage[sample]), float(time[sample])


def rail_name(current):
    return re.sub(r"\W+", "_", vector_key(current)[1]).strip("_")


def measure(raw, options):
    names = {key: getattr(options, key) for key in VECTORS}
    pulse = Pulse(raw, names, options.supply)
    code, lsb, width = options.code, options.lsb_ua * 1e-6, options.width_us * 1e-6
    if options.sink_node:
        raw.require([options.sink_node])
    if options.dump_current:
        raw.require([options.dump_current])
    devices = flatten(read_netlist(options.netlist)) if options.netlist else None
    if devices == []:
        raise MeasurementError(f"{options.netlist[0]}: no device found under the top level")
    report = Report()

    for phase in (pulse.cathodic, pulse.anodic):
        report.note(f"{phase.name}: switches {phase.start * 1e6:.6g} to {phase.end * 1e6:.6g} us, "
                    f"charge taken from {phase.window[0] * 1e6:.6g} to {phase.window[1] * 1e6:.6g} us")
        report.figure(f"{phase.name}_width_us", phase.high_side.length * 1e6)

    charge = pulse.charge(code, lsb, width)
    report.figure("nominal_nc", charge["nominal"] * 1e9)
    for name in ("cathodic", "anodic"):
        report.figure(f"{name}_nc", charge[name] * 1e9)
        report.figure(f"{name}_error_pct", charge[name + "_error"])
    report.figure("charge_error_pct", charge["error"])
    report.note(f"worst phase: {charge['worst']}")
    for name, value in pulse.preclose().items():
        report.figure(f"{name}_preclose_nc", value * 1e9)

    report.figure("residual_mv", pulse.residual() * 1e3)
    report.note(f"residual taken as dis rises at {pulse.residual_time * 1e6:.6g} us")

    settling = pulse.settling(code, lsb, options.settle_us * 1e-6, options.final_us * 1e-6)
    for edge, value in settling.items():
        report.figure(f"settle_{edge}_pct", value)
    report.figure("settle_pct", max(settling.values()))
    report.note(f"worst edge: {max(settling, key=settling.get).replace('_', ' ')}")

    overhead = pulse.overhead(options.dump_current)
    report.figure("window_us", overhead["window"] * 1e6)
    for rail, value in overhead["rails"].items():
        report.figure(f"{rail}_nc", value * 1e9)
    report.figure("supply_nc", overhead["supply"] * 1e9)
    report.figure("load_nc", overhead["load"] * 1e9)
    report.figure("overhead_ua", overhead["overhead"] * 1e6)
    report.figure("dump_on_us", overhead["dump_on"] * 1e6)
    if "dump" in overhead:
        report.figure("dump_nc", overhead["dump"] * 1e9)
    else:
        report.note("dump charge not measured (no --dump-current)")

    lift, when, electrode = pulse.lift()
    report.figure("lift_v", lift)
    report.note(f"lift peak on {electrode} at {when * 1e6:.6g} us")

    if options.sink_node:
        minimum, when = pulse.sink_minimum(options.sink_node)
        report.figure("sink_min_v", minimum)
        report.note(f"sink node lowest at {when * 1e6:.6g} us")
    else:
        report.note("sink node not measured (no --sink-node)")

    if devices is None:
        report.note("stress not measured (no --netlist)")
    else:
        report_stress(report, raw, devices)
    return report


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wistim.pulse", description="Figures of one biphasic pulse.")
    parser.add_argument("--raw", required=True)
    parser.add_argument("--netlist", action="append", help="the bench's deck first, then any further netlist files")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--width-us", type=float, required=True, help="width of each phase")
    parser.add_argument("--lsb-ua", type=float, default=25.0)
    parser.add_argument("--settle-us", type=float, default=2.0, help="delay after each phase edge")
    parser.add_argument("--final-us", type=float, default=1.0,
                        help="span before a high-side fall giving the final current")
    parser.add_argument("--sink-node", help="vector of the sink node")
    parser.add_argument("--dump-current", help="current vector of the dump path")
    parser.add_argument("--supply", action="append", help="supply current vector, in ngspice's sign (default: "
                        + ", ".join(SUPPLIES) + ")")
    for key, default in VECTORS.items():
        parser.add_argument("--" + key.replace("_", "-"), default=default, metavar="VECTOR")
    options = parser.parse_args(arguments)
    options.supply = options.supply or list(SUPPLIES)

    measure(read_raw(options.raw), options).print()


if __name__ == "__main__":
    run(main, "wistim.pulse")
