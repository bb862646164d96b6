import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from wistim import MeasurementError
from wistim import compliance, fit
from wistim.inl import sweep_levels
from wistim.pulse import Pulse
from wistim.raw import read_raw
from wistim.report import Report, run
from wistim.waveform import high_windows, integral, mean

# ngspice as signoff runs it
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

CODE = 63
WIDTH = 50e-6
VREF = 3.0                      # sink node of bench/codes.sp
RAMP_START = 20e-6              # bench/compliance.sp and bench/knee.sp hold their start until here
CONDUCTANCE_SPAN = (3.0, 3.9)   # V, near the compliance deck's 4 V reference
KNEE_CHECKS = (0.2, 0.6)        # V, sink-node voltages below 1.0 V
COMPARED_CODES = (1, 2, 4)
BLOCK_DECKS = ("codes", "compliance", "knee", "low_side", "bridge", "sink_pulse")
MODEL_KEYS = ("gain", "kcath", "kanod", "tau", "vth", "vref", "gout", "vknee", "nknee", "rhs1", "rhs2",
              "rls1", "rls2", "vcasc1", "vcasc2", "acasc1", "acasc2", "vcascd", "acascd", "isd1", "isd2", "vtd1",
              "vtd2", "rsd1", "rsd2")
DIODE_POINTS = 4                # currents of each drain-well diode in bench/low_side.sp


class Simulator:
    """Runs decks with ngspice in one folder, the kit's corner header and cell netlist included."""

    def __init__(self, root, folder, header=None, netlist=None, program="ngspice"):
        self.root = Path(root).resolve()
        self.folder = Path(folder).resolve()
        self.header = header
        self.netlist = netlist
        self.program = program
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    def run(self, source, name=None, cells=True, replace=None):
        source = self.root / source
        if not source.is_file():
            raise MeasurementError(f"missing deck {source}")
        name = name or source.stem
        title, _, body = source.read_text().partition("\n")
        body = body.replace("$ROOT", str(self.root))
        for old, new in (replace or {}).items():
            body, count = re.subn(old, new, body, flags=re.MULTILINE)
            if count != 1:
                raise MeasurementError(f"{source}: '{old}' matches {count} lines, expected one")
        lines = [title]
        if cells:
            if not self.header or not self.netlist:
                raise MeasurementError("a transistor deck needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
            lines += [f".include {self.header}", f".include {self.netlist}"]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n" + body)

        log = self.folder / f"{name}.log"
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        with log.open("w") as handle:
            done = subprocess.run([self.program, "-b", deck.name], cwd=self.folder, env=env,
                                  stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines() if re.match(r"\s*Error\b", line)]
        if done.returncode != 0 or errors:
            detail = errors[0] if errors else "\n".join(text.splitlines()[-10:])
            raise MeasurementError(f"ngspice failed on {deck} (exit {done.returncode}): {detail}")
        return text

    def raw(self, name):
        path = self.folder / f"{name}.raw"
        if not path.is_file():
            raise MeasurementError(f"ngspice wrote no {path}")
        return read_raw(path)


def printed(text, name, source):
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasurementError(f"{source}: expected one line '{name} = X', found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasurementError(f"{source}: can't read {name} from '{values[0]}'") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{source}: {name} is {values[0]}")
    return value


# TRANSISTOR RUNS

def ramp(raw):
    raw.require(["v(sn)", "vsn#branch"])
    inside = raw.time >= RAMP_START
    if inside.sum() < 10:
        raise MeasurementError(f"{raw.path}: the run ends before its ramp")
    return raw["v(sn)"][inside], -raw["vsn#branch"][inside]


def knee_terms(raw):
    voltage, current = ramp(raw)
    held = raw.time < RAMP_START
    if not held.any():
        raise MeasurementError(f"{raw.path}: no sample before the ramp gives the full-scale current")
    full = float(np.mean(-raw["vsn#branch"][held]))
    return voltage, current, full


def low_side_terms(raw):
    """Triode floor, cascode level and drain-well diode of each low-side switch, and the dump's level, from
    hbridge's operating points."""
    names = ["ifull", "ione", "fd_sn", "od_sn"]
    for phase in ("c", "a"):
        names += [f"t{phase}_drop", f"f{phase}_sn", f"o{phase}_sn"]
    for switch in (1, 2):
        names += [f"u{switch}{point}" for point in range(1, DIODE_POINTS + 1)]
        names += [f"d{switch}{point}" for point in range(1, DIODE_POINTS + 1)]
    raw.require(names)
    if raw.points != 1:
        raise MeasurementError(f"{raw.path}: {raw.points} points, expected one operating point")

    def value(name):
        return float(raw[name][0])

    full, one = value("ifull"), value("ione")
    terms = {}
    # ls1 carries the cathodic current, ls2 the anodic.
    for switch, phase in ((1, "c"), (2, "a")):
        terms[f"rls{switch}"] = fit.switch_resistance(value(f"t{phase}_drop"), full, f"rls{switch}")
        level = fit.cascode(full, value(f"f{phase}_sn"), one, value(f"o{phase}_sn"))
        terms[f"vcasc{switch}"], terms[f"acasc{switch}"] = level["vcasc"], level["acasc"]
        points = range(1, DIODE_POINTS + 1)
        junction = fit.diode([value(f"u{switch}{point}") for point in points],
                             [value(f"d{switch}{point}") for point in points])
        for key in ("isd", "vtd", "rsd"):
            terms[f"{key}{switch}"] = junction[key]
    level = fit.cascode(full, value("fd_sn"), one, value("od_sn"))
    terms["vcascd"], terms["acascd"] = level["vcasc"], level["acasc"]
    return terms


def bridge_terms(raw):
    """High-side resistances, edge lag and per-phase gains from the bridge deck's pulse."""
    pulse = Pulse(raw, supplies=())
    raw.require(["i(vbench)"])
    time, current = raw.time, raw["i(vel)"]
    terms = {}

    # High-side resistances at mid-phase: hs2 carries the cathodic current, hs1 the anodic.
    for phase, high, near in ((pulse.cathodic, "rhs2", "v(e2)"), (pulse.anodic, "rhs1", "v(e1)")):
        middle = 0.5 * (phase.high_side.start + phase.high_side.end)
        flowing = np.interp(middle, time, current)
        terms[high] = fit.switch_resistance(np.interp(middle, time, raw["v(vhv)"] - raw[near]), flowing, high)

    # Per-phase gains: the electrode's charge against the bench current over the high-side window. The
    # pre-close's conduction through a drain-well diode is left out, because the model's diodes carry it.
    charge = pulse.charge(CODE, fit.UNIT, WIDTH)
    preclose = pulse.preclose()
    for phase, key in ((pulse.cathodic, "kcath"), (pulse.anodic, "kanod")):
        bench = fit.held_current(time, raw["i(vbench)"], phase.high_side.start, phase.high_side.end)
        terms[key] = fit.phase_gain(charge[phase.name] - preclose[phase.name], bench, phase.high_side.length)

    level = 0.5 * float(np.median(raw["v(vdd)"]))
    constants = [fit.rise_time_constant(time, current, raw[line], level, phase.high_side.start - 1e-9,
                                        phase.high_side.end)
                 for phase, line in ((pulse.cathodic, "v(hs2)"), (pulse.anodic, "v(hs1)"))]
    terms["tau"] = float(np.mean(constants))
    return terms, charge


def sink_terms(raw, full, gout):
    """Per-phase gains of the sink alone through the pulse sequence, against its operating point."""
    raw.require(["i(vsense)", "v(sn)", "v(vdd)", "v(hs1)", "v(hs2)"])
    time, current = raw.time, raw["i(vsense)"]
    level = 0.5 * float(np.median(raw["v(vdd)"]))
    terms = {}
    for line, key in (("v(hs2)", "kcath"), ("v(hs1)", "kanod")):
        windows = [window for window in high_windows(time, raw[line], level) if window.closed]
        if not windows:
            raise fit.FitError(f"{raw.path}: {line} is never high for a whole window")
        start, end = windows[0].start, windows[0].end
        # The operating point's current moved to the sink node's level in this run
        reference = full + gout * (mean(time, raw["v(sn)"], start, end) - VREF)
        # The sink draws its current out of the held node, against the sense source's direction.
        terms[key] = fit.phase_gain(-integral(time, current, start, end), reference, end - start)
    return terms


# MODEL PARAMETERS

def parameter_card(corner, supplies, values, inl):
    lines = [f"* Verilog-A model parameters fitted at {corner}, written by wistim.modelbench",
             ".param " + " ".join(f"{key}={value:.10g}" for key, value in supplies.items()),
             f".param code={CODE} vref={VREF:g} vlow={KNEE_CHECKS[0]:g} vhigh={KNEE_CHECKS[1]:g}",
             ".model channel wistim_model"]
    lines += [f"+ {key}={values[key]:.10g}" for key in MODEL_KEYS if key in values]
    lines += [f"+ inl{code}={value:.10g}" for code, value in enumerate(inl)]
    return "\n".join(lines) + "\n"


def defaults(supplies):
    return {"vth": 0.5 * supplies["vdd"], "vref": VREF}


# BENCHES

def supplies_from_environment():
    values = {}
    for key in ("vdd", "vhv", "vls"):
        text = os.environ.get(f"SIGNOFF_{key.upper()}")
        if text is None:
            raise MeasurementError(f"SIGNOFF_{key.upper()} is not set")
        values[key] = float(text)
    return values


def model_pulse(simulator, corner, supplies, values, inl, replace=None):
    (simulator.folder / "fit.spice").write_text(parameter_card(corner, supplies, values, inl))
    simulator.run("bench/model_pulse.sp", cells=False, replace=replace)
    raw = simulator.raw("model_pulse")
    return Pulse(raw, supplies=())


def fit_blocks(raws, supplies):
    """Every model parameter from the block decks' runs, and nothing else."""
    missing = sorted(set(BLOCK_DECKS) - set(raws))
    extra = sorted(set(raws) - set(BLOCK_DECKS))
    if missing or extra:
        raise MeasurementError(f"the fit takes the runs of {', '.join(BLOCK_DECKS)}; "
                               f"missing {missing or 'none'}, not block decks {extra or 'none'}")
    levels = sweep_levels(raws["codes"])
    voltage, current = ramp(raws["compliance"])
    knee_voltage, knee_current, knee_full = knee_terms(raws["knee"])

    table = fit.code_table(levels)
    values = defaults(supplies)
    values["gain"] = table["gain"]
    values["gout"] = fit.conductance(voltage, current, *CONDUCTANCE_SPAN)["gout"]
    shape = fit.knee(knee_voltage, knee_current, knee_full)
    values.update(vknee=shape["vknee"], nknee=shape["nknee"])
    values.update(low_side_terms(raws["low_side"]))
    terms, bridge_charge = bridge_terms(raws["bridge"])
    values.update(terms)

    # The bridge's gains hand the bench current over; the sink's own settle and recover it.
    sink = sink_terms(raws["sink_pulse"], levels[CODE], values["gout"])
    gains = {key: {"bridge": terms[key], "sink": sink[key]} for key in ("kcath", "kanod")}
    for key in gains:
        values[key] = terms[key] * sink[key]
    return {"values": values, "inl": table["inl"], "levels": levels, "shape": shape, "gains": gains,
            "knee": (knee_voltage, knee_current, knee_full), "bridge_charge": bridge_charge}


def full_bench(simulator, corner, supplies, pulses, report):
    # BLOCK DECKS AND FIT
    for name in BLOCK_DECKS:
        simulator.run(f"bench/{name}.sp")
    fitted = fit_blocks({name: simulator.raw(name) for name in BLOCK_DECKS}, supplies)
    values, levels, shape = fitted["values"], fitted["levels"], fitted["shape"]
    knee_voltage, knee_current, knee_full = fitted["knee"]
    model = model_pulse(simulator, corner, supplies, values, fitted["inl"])

    # TRANSISTOR PULSE, COMPARED ONLY
    # The channel pulse runs once the model's card is written, so none of it can reach the fit.
    simulator.run("bench/channel_pulse.sp")
    transistor = Pulse(simulator.raw("channel_pulse"), supplies=())
    transistor_charge = transistor.charge(CODE, fit.UNIT, WIDTH)

    model_charge = model.charge(CODE, fit.UNIT, WIDTH)
    errors = {name: abs(model_charge[name] / transistor_charge[name] - 1) * 100 for name in ("cathodic", "anodic")}
    for name in ("cathodic", "anodic"):
        report.figure(f"{name}_nc", model_charge[name] * 1e9)
        report.figure(f"transistor_{name}_nc", transistor_charge[name] * 1e9)
        report.figure(f"bridge_{name}_nc", fitted["bridge_charge"][name] * 1e9)
        report.figure(f"{name}_error_pct", errors[name])
    report.figure("charge_error_pct", max(errors.values()))
    model_residual, transistor_residual = model.residual() * 1e3, transistor.residual() * 1e3
    report.figure("residual_mv", model_residual)
    report.figure("transistor_residual_mv", transistor_residual)
    report.figure("residual_error_mv", abs(model_residual - transistor_residual))

    # OUTPUT COMPLIANCE
    # The transistors' sweep, like the channel pulse, runs once the card is written and is compared only.
    simulator.run("bench/model_compliance.sp", cells=False)
    simulator.run("bench/output_compliance.sp")
    compliance_errors = compare_compliance(simulator.raw("model_compliance"), simulator.raw("output_compliance"),
                                           report)
    report.figure("compliance_error_mv", max(compliance_errors))

    # CODES AND KNEE
    text = simulator.run("bench/model_points.sp", cells=False)
    model_codes = {code: printed(text, f"code{code}_a", "model_points") for code in (0, *COMPARED_CODES)}
    code_errors = [abs(model_codes[code] / levels[code] - 1) * 100 for code in COMPARED_CODES]
    for code, error in zip(COMPARED_CODES, code_errors):
        report.figure(f"code{code}_ua", model_codes[code] * 1e6)
        report.figure(f"transistor_code{code}_ua", levels[code] * 1e6)
    report.figure("codes_error_pct", max(code_errors))
    report.figure("code0_ua", abs(model_codes[0]) * 1e6)
    order = np.argsort(knee_voltage)
    knee_errors = []
    for name, check in zip(("low", "high"), KNEE_CHECKS):
        transistors = np.interp(check, knee_voltage[order], knee_current[order])
        knee_errors.append(abs(printed(text, f"{name}_a", "model_points") - transistors) / knee_full * 100)
        report.figure(f"knee_{int(round(check * 1e3))}mv_error_pct", knee_errors[-1])
    report.figure("knee_error_pct", max(knee_errors))

    # ACCUMULATION WITHOUT DISCHARGE
    text = simulator.run("bench/model_train.sp", cells=False,
                         replace={r"^\.param pulses=\d+$": f".param pulses={pulses}"})
    report.figure("accumulated_mv", abs(printed(text, "accumulated_mv", "model_train")))
    report.figure("first_mv", printed(text, "first_mv", "model_train"))
    report.note(f"accumulation over {pulses} pulses at 1 kHz")

    # FITTED PARAMETERS
    report.figure("gain_pct", values["gain"] * 100)
    for key in ("kcath", "kanod"):
        report.figure(key, values[key])
        for part in ("bridge", "sink"):
            report.figure(f"{key}_{part}", fitted["gains"][key][part])
    report.figure("tau_ns", values["tau"] * 1e9)
    report.figure("gout_ns", values["gout"] * 1e9)
    report.figure("vknee_mv", values["vknee"] * 1e3)
    report.figure("nknee", values["nknee"])
    report.figure("knee_rms_pct", shape["rms"] * 100)
    for key in ("rhs1", "rhs2", "rls1", "rls2"):
        report.figure(f"{key}_ohm", values[key])
    for switch in ("1", "2", "d"):
        report.figure(f"vcasc{switch}_v", values[f"vcasc{switch}"])
        report.figure(f"acasc{switch}", values[f"acasc{switch}"])
    for switch in (1, 2):
        report.figure(f"isd{switch}_fa", values[f"isd{switch}"] * 1e15)
        report.figure(f"vtd{switch}_mv", values[f"vtd{switch}"] * 1e3)
        report.figure(f"rsd{switch}_ohm", values[f"rsd{switch}"])


def compare_compliance(model_raw, transistor_raw, report):
    """Electrode voltages at 1 % and 50 % below the current at 1 V, model against transistors, in mV."""
    model, transistors = compliance.curve(model_raw), compliance.curve(transistor_raw)
    errors = []
    for phase in compliance.PHASES:
        for drop in compliance.DROPS:
            name = f"{phase}_{int(round(drop * 100))}pct"
            report.figure(f"{name}_v", model[phase][drop])
            report.figure(f"transistor_{name}_v", transistors[phase][drop])
            errors.append(abs(model[phase][drop] - transistors[phase][drop]) * 1e3)
            report.figure(f"{name}_error_mv", errors[-1])
    return errors


def held_out_lines(root, width, resistance):
    """Line changes that turn the width-50 pulse decks into a pulse of any width into any series resistance."""
    if not 1 <= width <= 127 or resistance <= 0:
        raise MeasurementError(f"width {width:g} us and {resistance:g} Ohm: the width runs from 1 to 127 cycles "
                               f"and the resistance must be positive")
    return {r"^\.include \S*/bench/include/pulse_lines\.spice$":
            f".param width={width:g}\n.include {root}/bench/include/pulse_lines_any.spice",
            r"^\.include \S*/bench/include/electrode\.spice$":
            f".param resistance={resistance:g}\n.include {root}/bench/include/electrode_any.spice",
            r"^tran 50n 130u$": f"tran 50n {30 + 2 * width:g}u"}


def held_out_bench(simulator, corner, supplies, width, resistance, report):
    """The fit, then one pulse of another width and load on the model and on the transistors, compared."""
    for name in BLOCK_DECKS:
        simulator.run(f"bench/{name}.sp")
    fitted = fit_blocks({name: simulator.raw(name) for name in BLOCK_DECKS}, supplies)
    replace = held_out_lines(simulator.root, width, resistance)
    model = model_pulse(simulator, corner, supplies, fitted["values"], fitted["inl"], replace)
    simulator.run("bench/channel_pulse.sp", replace=replace)
    transistor = Pulse(simulator.raw("channel_pulse"), supplies=())

    report.figure("width_us", width)
    report.figure("resistance_ohm", resistance)
    # Peak of the load at full scale: the series drop and the Cdl voltage of one phase.
    report.figure("load_peak_v", fit.UNIT * CODE * (resistance + width * 1e-6 / 150e-9))
    report.figure("cdl_v", fit.UNIT * CODE * width * 1e-6 / 150e-9)
    charges = {"model": model.charge(CODE, fit.UNIT, width * 1e-6),
               "transistor": transistor.charge(CODE, fit.UNIT, width * 1e-6)}
    errors = []
    for name in ("cathodic", "anodic"):
        report.figure(f"{name}_nc", charges["model"][name] * 1e9)
        report.figure(f"transistor_{name}_nc", charges["transistor"][name] * 1e9)
        errors.append(abs(charges["model"][name] / charges["transistor"][name] - 1) * 100)
        report.figure(f"{name}_error_pct", errors[-1])
    report.figure("charge_error_pct", max(errors))
    report.figure("residual_mv", model.residual() * 1e3)
    report.figure("transistor_residual_mv", transistor.residual() * 1e3)
    for source, pulse in (("", model), ("transistor_", transistor)):
        for name, value in pulse.preclose().items():
            report.figure(f"{source}{name}_preclose_nc", value * 1e9)


def short_bench(simulator, corner, supplies, report):
    # The gain deck's three operating points give the code table's end points; the pulse terms stay at
    # their defaults, so the model's charge follows the circuit's full-scale current alone.
    text = simulator.run("bench/gain.sp")
    zero = printed(text, "i0_ua", "gain") * 1e-6
    full = printed(text, "i63_ua", "gain") * 1e-6
    table = fit.code_table(np.linspace(zero, full, fit.CODES))
    values = defaults(supplies)
    values["gain"] = table["gain"]

    model = model_pulse(simulator, corner, supplies, values, table["inl"])
    charge = model.charge(CODE, fit.UNIT, WIDTH)
    report.figure("gain_pct", values["gain"] * 100)
    report.figure("nominal_nc", charge["nominal"] * 1e9)
    for name in ("cathodic", "anodic"):
        report.figure(f"{name}_nc", charge[name] * 1e9)
        report.figure(f"{name}_error_pct", charge[name + "_error"])
    report.figure("charge_error_pct", charge["error"])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wistim.modelbench",
                                     description="Fit the Verilog-A model from transistor runs and compare.")
    parser.add_argument("mode", choices=("full", "short", "heldout"))
    parser.add_argument("--width", type=float, default=os.environ.get("SIGNOFF_WIDTH"),
                        help="held-out pulse width in cycles of 1 us (default: $SIGNOFF_WIDTH)")
    parser.add_argument("--resistance", type=float, default=os.environ.get("SIGNOFF_RESISTANCE"),
                        help="held-out series resistance in Ohm (default: $SIGNOFF_RESISTANCE)")
    parser.add_argument("--pulses", type=int, default=200, help="pulses of the accumulation run")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    if not options.folder:
        raise MeasurementError("no run folder (set SIGNOFF_DIR or give --folder)")
    if options.pulses < 1:
        raise MeasurementError("the accumulation needs at least one pulse")

    root = Path.cwd()
    if not (root / "build" / "model" / "wistim.osdi").is_file():
        raise MeasurementError(f"missing {root / 'build/model/wistim.osdi'} (make model)")
    simulator = Simulator(root, options.folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    supplies = supplies_from_environment()

    report = Report()
    if options.mode == "full":
        full_bench(simulator, corner, supplies, options.pulses, report)
    elif options.mode == "heldout":
        if options.width is None or options.resistance is None:
            raise MeasurementError("a held-out pulse needs --width and --resistance (or SIGNOFF_WIDTH and "
                                   "SIGNOFF_RESISTANCE)")
        held_out_bench(simulator, corner, supplies, options.width, options.resistance, report)
    else:
        short_bench(simulator, corner, supplies, report)
    report.print()


if __name__ == "__main__":
    run(main, "wistim.modelbench")
