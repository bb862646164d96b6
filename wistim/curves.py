import argparse
import io
import re
from pathlib import Path

import numpy as np

from wistim import MeasurementError, compliance
from wistim.inl import linearity, staircase, sweep_levels
from wistim.raw import read_raw
from wistim.report import Report, run

SIZE = (8, 5)
DPI = 100
PALETTE = 256
LOOP_POINTS = (
    ("code1_1v0", "code 1, sink node 1.0 V", "tab:blue", "-"),
    ("code1_4v0", "code 1, sink node 4.0 V", "tab:blue", "--"),
    ("code63_1v0", "code 63, sink node 1.0 V", "tab:red", "-"),
    ("code63_4v0", "code 63, sink node 4.0 V", "tab:red", "--"),
)
LOOP_COLUMNS = ("frequency", "loop_db", "loop_deg")


# RUN FOLDERS

def core_source(folder):
    """'extracted core' or 'schematic core', from the cells that signoff gave the run."""
    cells = Path(folder) / "cells.spice"
    try:
        text = cells.read_text()
    except OSError as error:
        raise MeasurementError(f"{cells}: cannot read the run's cells ({error.strerror})") from None
    if not re.search(r"^\.subckt\s+dac_sink\s", text, re.M | re.I):
        raise MeasurementError(f"{cells}: holds no dac_sink")
    if re.search(r"^\*\s*dac_sink, extracted", text, re.M):
        return "extracted core"
    return "schematic core"


def run_of(path):
    """Bench, corner and core source of a file in a signoff run folder, spec/BENCH/CORNER."""
    folder = Path(path).resolve().parent
    if folder.parent.parent.name != "spec":
        raise MeasurementError(f"{path}: not in a signoff run folder (spec/BENCH/CORNER)")
    return folder.parent.name, folder.name, core_source(folder)


def caption(paths):
    runs = [run_of(path) for path in paths]
    benches = list(dict.fromkeys(bench for bench, _, _ in runs))
    corners = ", ".join(dict.fromkeys(corner for _, corner, _ in runs))
    sources = " and ".join(dict.fromkeys(source for _, _, source in runs))
    noun = "benches" if len(benches) > 1 else "bench"
    return f"{' and '.join(benches)} {noun} at {corners}, {sources}"


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


# Saved through a palette of 256 colours, which keeps a curve near 20 kB instead of 50 kB.
def save(figure, path):
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    pyplot().close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(path, format="png", optimize=True)


# LINEARITY

def profile(levels):
    """linearity() of the levels, with the INL of every code and the DNL of every step on its line."""
    result = linearity(levels)
    levels = np.asarray(levels, dtype=float)
    inl = (levels - levels[0]) / result["lsb"] - np.arange(levels.size)
    dnl = np.diff(levels) / result["lsb"] - 1
    return result, inl, dnl


def plot_linearity(points, stairs, path, title):
    plt = pyplot()
    figure, panels = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for axes, (result, inl, dnl), name in zip(panels, (points, stairs), ("operating points", "staircase")):
        codes = np.arange(inl.size)
        axes.plot(codes, inl, "o-", markersize=3, linewidth=1, color="tab:blue",
                  label=f"INL, max {result['inl']:.3f} LSB at code {result['inl_code']}")
        axes.plot(codes[1:], dnl, "s--", markersize=3, linewidth=1, color="tab:orange",
                  label=f"DNL, max {result['dnl']:.3f} LSB into code {result['dnl_code']}")
        axes.axhline(0, color="black", linewidth=0.6)
        axes.set_ylabel(f"{name} (LSB)")
        axes.grid(True, alpha=0.3)
        axes.legend(loc="best", fontsize="small")
    panels[1].set_xlabel("code")
    panels[0].set_title(title, fontsize="medium")
    figure.tight_layout()
    save(figure, path)


# SINK-NODE VOLTAGE

def sink_curve(knee, compliance, voltage="v(sn)", current="vsn#branch", sign=-1.0):
    """Voltage and current over both ramps, rising in voltage, the compliance ramp where they overlap."""
    for raw in (knee, compliance):
        raw.require([voltage, current])
    below = knee[voltage] < compliance[voltage].min()
    volts = np.concatenate((knee[voltage][below], compliance[voltage]))
    amps = sign * np.concatenate((knee[current][below], compliance[current]))
    order = np.argsort(volts, kind="stable")
    return volts[order], amps[order]


def current_at(volts, amps, at):
    if not volts[0] <= at <= volts[-1]:
        raise MeasurementError(f"the ramps cover {volts[0]:g} to {volts[-1]:g} V, not {at:g} V")
    return float(np.interp(at, volts, amps))


def drop_voltage(volts, amps, reference, fraction):
    """Highest sink-node voltage at which the current is fraction below reference."""
    level = reference * (1 - fraction)
    low = np.flatnonzero(amps < level)
    if not low.size:
        raise MeasurementError(f"the current stays within {fraction * 100:g} % of {reference * 1e6:.6g} uA "
                               f"down to {volts[0]:g} V")
    last = low[-1]
    if last == volts.size - 1:
        raise MeasurementError(f"the current is already {fraction * 100:g} % low at {volts[-1]:g} V")
    share = (level - amps[last]) / (amps[last + 1] - amps[last])
    return float(volts[last] + share * (volts[last + 1] - volts[last]))


def sink_figures(volts, amps, top=4.0, bottom=1.0):
    reference = current_at(volts, amps, top)
    window = (volts >= bottom) & (volts <= top)
    return {
        "top_a": reference,
        "bottom_a": current_at(volts, amps, bottom),
        "spread_pct": float(np.max(np.abs(amps[window] / reference - 1)) * 100),
        "drop_1pct_v": drop_voltage(volts, amps, reference, 0.01),
        "drop_10pct_v": drop_voltage(volts, amps, reference, 0.10),
    }


def plot_sink(volts, amps, figures, path, title, top=4.0, bottom=1.0):
    plt = pyplot()
    figure, (whole, window) = plt.subplots(1, 2, figsize=SIZE)
    whole.plot(volts, amps * 1e3, color="tab:blue")
    for name, share in (("drop_1pct_v", 0.01), ("drop_10pct_v", 0.10)):
        at = figures[name]
        whole.plot(at, figures["top_a"] * (1 - share) * 1e3, "o", markersize=5,
                   label=f"{share * 100:g} % low at {at:.3f} V")
    whole.set_xlim(0, top)
    whole.set_xlabel("sink node (V)")
    whole.set_ylabel("sink current (mA)")
    whole.legend(loc="lower right", fontsize="small")
    whole.grid(True, alpha=0.3)

    inside = (volts >= bottom) & (volts <= top)
    window.plot(volts[inside], (amps[inside] / figures["top_a"] - 1) * 100, color="tab:blue")
    window.ticklabel_format(axis="y", useOffset=False)
    window.set_xlim(bottom, top)
    window.set_xlabel("sink node (V)")
    window.set_ylabel(f"change against {top:g} V (%)")
    window.set_title(f"{bottom:g} to {top:g} V, {figures['spread_pct']:.4f} % at most", fontsize="small")
    window.grid(True, alpha=0.3)

    figure.suptitle(title, fontsize="medium")
    figure.tight_layout()
    save(figure, path)


# OUTPUT COMPLIANCE

def plot_output(curves, supply, path, title):
    """Electrode current against electrode voltage, transistors and model, each phase, whole ramp and knee."""
    plt = pyplot()
    figure, (whole, knee) = plt.subplots(1, 2, figsize=SIZE)
    styles = {("transistors", "cathodic"): ("tab:blue", "-"), ("transistors", "anodic"): ("tab:cyan", ":"),
              ("model", "cathodic"): ("tab:red", "--"), ("model", "anodic"): ("tab:orange", "-.")}
    edge = min(points[compliance.DROPS[0]] for phases in curves.values() for points in phases.values())
    for source, phases in curves.items():
        for phase, points in phases.items():
            color, style = styles[(source, phase)]
            for axes in (whole, knee):
                axes.plot(points["voltage"], points["current"] * 1e3, color=color, linestyle=style,
                          label=f"{source}, {phase}")
            for drop, marker in zip(compliance.DROPS, ("o", "s")):
                knee.plot(points[drop], points["reference"] * (1 - drop) * 1e3, marker, color=color, markersize=5)
    whole.set_xlim(0, supply)
    whole.set_ylim(bottom=0)
    whole.set_xlabel("electrode voltage (V)")
    whole.set_ylabel("electrode current (mA)")
    whole.legend(loc="lower left", fontsize="small")
    whole.grid(True, alpha=0.3)
    knee.set_xlim(edge - 0.5, supply)
    knee.set_ylim(bottom=0)
    knee.set_xlabel("electrode voltage (V)")
    knee.set_title("markers: 1 % and 50 % below the current at 1 V", fontsize="small")
    knee.grid(True, alpha=0.3)
    figure.suptitle(title, fontsize="medium")
    figure.tight_layout()
    save(figure, path)


# BOOSTER LOOP

def read_loop(path):
    """Frequency, gain in dB and phase in degrees from an ngspice wrdata file with vector names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the loop data ({error.strerror})") from None
    if not lines:
        raise MeasurementError(f"{path}: empty loop data")
    names = lines[0].split()
    missing = [name for name in LOOP_COLUMNS if name not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} among {' '.join(names) or 'none'}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise MeasurementError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns "
                               f"under {len(names)} names")
    return tuple(table[:, names.index(name)] for name in LOOP_COLUMNS)


def loop_figures(frequency, gain_db, phase_deg):
    """Gain at the lowest frequency, the first fall through 0 dB and the phase margin there."""
    above = gain_db > 0
    if not above[0]:
        raise MeasurementError(f"the loop gain is {gain_db[0]:.3g} dB at {frequency[0]:g} Hz, below 0 dB")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not falls.size:
        raise MeasurementError(f"the loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    first = falls[0]
    share = gain_db[first] / (gain_db[first] - gain_db[first + 1])
    crossover = frequency[first] + share * (frequency[first + 1] - frequency[first])
    phase = phase_deg[first] + share * (phase_deg[first + 1] - phase_deg[first])
    return {
        "low_hz": float(frequency[0]),
        "low_db": float(gain_db[0]),
        "crossover_hz": float(crossover),
        "margin_deg": float(180 + phase),
    }


def plot_loop(loops, path, title):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for (label, color, style), (frequency, gain_db, phase_deg), figures in loops:
        upper.semilogx(frequency, gain_db, style, color=color, linewidth=1,
                       label=f"{label}: {figures['crossover_hz'] / 1e6:.2f} MHz, "
                             f"{figures['margin_deg']:.1f} deg margin")
        lower.semilogx(frequency, phase_deg, style, color=color, linewidth=1)
        upper.plot(figures["crossover_hz"], 0, "o", markersize=4, color=color)
        lower.plot(figures["crossover_hz"], figures["margin_deg"] - 180, "o", markersize=4, color=color)
    upper.axhline(0, color="black", linewidth=0.6)
    lower.axhline(-180, color="black", linewidth=0.6)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.legend(loc="upper right", fontsize="small")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    upper.set_title(title, fontsize="medium")
    figure.tight_layout()
    save(figure, path)


# COMMAND LINE

def linearity_command(options, report):
    codes_raw = read_raw(options.codes_raw)
    points = profile(sweep_levels(codes_raw, options.codes_current, options.codes, options.codes_sign))
    stairs_raw = read_raw(options.stairs_raw)
    stairs = profile(staircase(stairs_raw.time, stairs_raw[options.stairs_current], options.t0, options.step,
                               options.codes, options.stairs_sign))
    title = f"INL and DNL against the end-point line\n{caption([options.codes_raw, options.stairs_raw])}"
    plot_linearity(points, stairs, options.out, title)
    for prefix, (result, _, _) in (("points", points), ("stairs", stairs)):
        report.figure(f"{prefix}_inl_lsb", result["inl"])
        report.figure(f"{prefix}_inl_code", result["inl_code"])
        report.figure(f"{prefix}_dnl_lsb", result["dnl"])
        report.figure(f"{prefix}_dnl_code", result["dnl_code"])
        report.figure(f"{prefix}_lsb_ua", result["lsb"] * 1e6)
        report.figure(f"{prefix}_fullscale_ua", result["fullscale"] * 1e6)


def sink_command(options, report):
    volts, amps = sink_curve(read_raw(options.knee_raw), read_raw(options.compliance_raw))
    figures = sink_figures(volts, amps, options.top, options.bottom)
    title = f"Full-scale current against sink-node voltage\n{caption([options.knee_raw, options.compliance_raw])}"
    plot_sink(volts, amps, figures, options.out, title, options.top, options.bottom)
    report.figure("top_ua", figures["top_a"] * 1e6)
    report.figure("bottom_ua", figures["bottom_a"] * 1e6)
    report.figure("spread_pct", figures["spread_pct"])
    report.figure("drop_1pct_v", figures["drop_1pct_v"])
    report.figure("drop_10pct_v", figures["drop_10pct_v"])


def output_command(options, report):
    folder = Path(options.folder)
    paths = {"transistors": folder / "output_compliance.raw", "model": folder / "model_compliance.raw"}
    raws = {source: read_raw(path) for source, path in paths.items()}
    curves = {source: compliance.curve(raw) for source, raw in raws.items()}
    raws["transistors"].require(["v(vhv)"])
    supply = float(np.median(raws["transistors"]["v(vhv)"]))
    for source, phases in curves.items():
        for phase, points in phases.items():
            report.figure(f"{source}_{phase}_ma", points["reference"] * 1e3)
            for drop in compliance.DROPS:
                report.figure(f"{source}_{phase}_{int(round(drop * 100))}pct_v", points[drop])
    title = (f"Electrode current against electrode voltage, full scale, VHV {supply:g} V\n"
             f"{caption([paths['transistors']])}, and the model fitted there")
    plot_output(curves, supply, options.out, title)


def loop_command(options, report):
    folder = Path(options.folder)
    loops = []
    for point, label, color, style in LOOP_POINTS:
        data = read_loop(folder / f"loop_{point}.txt")
        figures = loop_figures(*data)
        loops.append(((label, color, style), data, figures))
        report.figure(f"low_gain_{point}_db", figures["low_db"])
        report.figure(f"crossover_{point}_hz", figures["crossover_hz"])
        report.figure(f"margin_{point}_deg", figures["margin_deg"])
    report.note(f"low-frequency gain at {loops[0][2]['low_hz']:g} Hz")
    title = f"Gain-boost loop by Tian's method\n{caption([folder / f'loop_{LOOP_POINTS[0][0]}.txt'])}"
    plot_loop(loops, options.out, title)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wistim.curves", description="Datasheet curves from runs.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("linearity", help="INL and DNL from the codes sweep and the inl staircase")
    command.add_argument("--codes-raw", required=True)
    command.add_argument("--codes-current", default="vsn#branch")
    command.add_argument("--codes-sign", type=float, default=-1.0, choices=(1.0, -1.0))
    command.add_argument("--stairs-raw", required=True)
    command.add_argument("--stairs-current", default="i(vel)")
    command.add_argument("--stairs-sign", type=float, default=-1.0, choices=(1.0, -1.0))
    command.add_argument("--t0", type=float, required=True, help="start of code 0 on the staircase, in s")
    command.add_argument("--step", type=float, required=True, help="time each code is held, in s")
    command.add_argument("--codes", type=int, default=64)
    command.add_argument("--out", required=True)
    command.set_defaults(action=linearity_command)

    command = commands.add_parser("sink", help="full-scale current against sink-node voltage")
    command.add_argument("--knee-raw", required=True)
    command.add_argument("--compliance-raw", required=True)
    command.add_argument("--top", type=float, default=4.0, help="reference voltage, in V")
    command.add_argument("--bottom", type=float, default=1.0, help="lower end of the window, in V")
    command.add_argument("--out", required=True)
    command.set_defaults(action=sink_command)

    command = commands.add_parser("output", help="electrode current against electrode voltage from a model bench run")
    command.add_argument("--folder", required=True, help="the model bench's run folder")
    command.add_argument("--out", required=True)
    command.set_defaults(action=output_command)

    command = commands.add_parser("loop", help="booster loop gain and phase from the booster_loop run folder")
    command.add_argument("--folder", required=True)
    command.add_argument("--out", required=True)
    command.set_defaults(action=loop_command)

    options = parser.parse_args(arguments)
    report = Report()
    options.action(options, report)
    report.note(f"wrote {options.out}")
    report.print()


if __name__ == "__main__":
    run(main, "wistim.curves")
