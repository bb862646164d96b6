import numpy as np
import pytest

from wistim import MeasurementError
from wistim.curves import (caption, current_at, drop_voltage, loop_figures, profile, read_loop, sink_curve,
                           sink_figures)
from wistim.inl import sweep_levels
from wistim.raw import read_raw, write_raw

LSB = 25e-6
FULL_SCALE = 63 * LSB
EXTRACTED = "* The cells of bench codes\n* dac_sink, extracted by Magic\n.subckt dac_sink VDD VSS SN\n.ends\n"
SCHEMATIC = "* The cells of bench codes\n.subckt dac_sink VDD VSS SN\n.ends\n"


def run_folder(root, bench, cells=EXTRACTED, corner="tt"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    return folder


def sweep(path, currents, scale=None, name="vsn#branch"):
    scale = np.arange(len(currents), dtype=float) if scale is None else scale
    write_raw(path, {"v-sweep": scale, name: currents}, plotname="DC transfer characteristic")
    return read_raw(path)


# CODE SWEEP

def test_sweep_levels(tmp_path):
    levels = sweep_levels(sweep(tmp_path / "codes.raw", -LSB * np.arange(64)))
    assert levels == pytest.approx(LSB * np.arange(64), rel=1e-12)
    result, inl, dnl = profile(levels)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9
    assert result["lsb"] == pytest.approx(LSB, rel=1e-12)


def test_sweep_without_current(tmp_path):
    raw = sweep(tmp_path / "codes.raw", -LSB * np.arange(64), name="vother#branch")
    with pytest.raises(MeasurementError, match=r"no vector vsn#branch"):
        sweep_levels(raw)


def test_sweep_of_wrong_length(tmp_path):
    raw = sweep(tmp_path / "codes.raw", -LSB * np.arange(63))
    with pytest.raises(MeasurementError, match=r"holds 63 points, not one for each of 64 codes"):
        sweep_levels(raw)


def test_sweep_over_other_scale(tmp_path):
    raw = sweep(tmp_path / "codes.raw", -LSB * np.arange(64), scale=np.arange(64) * 0.1)
    with pytest.raises(MeasurementError, match=r"not over the codes 0 to 63"):
        sweep_levels(raw)


def test_profile_of_one_high_code():
    levels = LSB * np.arange(64)
    levels[32] += 0.5 * LSB
    result, inl, dnl = profile(levels)
    assert inl[32] == pytest.approx(0.5) and np.abs(np.delete(inl, 32)).max() < 1e-9
    assert dnl[31] == pytest.approx(0.5) and dnl[32] == pytest.approx(-0.5)
    assert result["inl"] == pytest.approx(0.5) and result["inl_code"] == 32
    assert result["dnl_code"] in (32, 33)


# SINK-NODE VOLTAGE

def knee_shape(volts, width=0.05):
    return FULL_SCALE * (1 - np.exp(-volts / width)) * (1 + 1e-5 * (volts - 4))


def ramps(knee_folder, compliance_folder=None, knee_offset=0.0):
    compliance_folder = compliance_folder or knee_folder
    time = np.linspace(0, 300e-6, 30001)
    knee_volts = np.linspace(1.2, 0.0, time.size)
    compliance_volts = np.linspace(4.0, 1.0, time.size)
    write_raw(knee_folder / "knee.raw", {"time": time, "v(sn)": knee_volts,
                                      "vsn#branch": -(knee_shape(knee_volts) + knee_offset)})
    write_raw(compliance_folder / "compliance.raw", {"time": time, "v(sn)": compliance_volts,
                                            "vsn#branch": -knee_shape(compliance_volts)})
    return read_raw(knee_folder / "knee.raw"), read_raw(compliance_folder / "compliance.raw")


def test_sink_curve_joins_the_ramps(tmp_path):
    volts, amps = sink_curve(*ramps(tmp_path, knee_offset=1e-6))
    assert volts[0] == 0.0 and volts[-1] == 4.0
    assert np.all(np.diff(volts) >= 0)
    assert current_at(volts, amps, 1.1) == pytest.approx(knee_shape(1.1), rel=1e-9)
    assert current_at(volts, amps, 0.9) == pytest.approx(knee_shape(0.9) + 1e-6, rel=1e-9)


def test_sink_figures(tmp_path):
    volts, amps = sink_curve(*ramps(tmp_path))
    figures = sink_figures(volts, amps)
    top = knee_shape(4.0)
    assert figures["top_a"] == pytest.approx(top, rel=1e-9)
    assert figures["bottom_a"] == pytest.approx(knee_shape(1.0), rel=1e-9)
    assert figures["spread_pct"] == pytest.approx((1 - knee_shape(1.0) / top) * 100, rel=1e-6)
    for name, fraction in (("drop_1pct_v", 0.01), ("drop_10pct_v", 0.10)):
        assert knee_shape(figures[name]) == pytest.approx(top * (1 - fraction), rel=1e-6)


def test_current_that_never_drops():
    volts = np.linspace(0, 4, 41)
    with pytest.raises(MeasurementError, match=r"stays within 1 % .* down to 0 V"):
        drop_voltage(volts, np.full(volts.size, FULL_SCALE), FULL_SCALE, 0.01)
    with pytest.raises(MeasurementError, match=r"not 4.5 V"):
        current_at(volts, np.full(volts.size, FULL_SCALE), 4.5)


# BOOSTER LOOP

def two_pole(frequency, gain=1000.0, first=1e4, second=2e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_loop(path, frequency, loop, names="frequency loop_db loop_deg"):
    gain_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    rows = "\n".join(f" {f:.8e} {g:.8e} {p:.8e}" for f, g, p in zip(frequency, gain_db, phase_deg))
    path.write_text(f" {names}\n{rows}\n")


def test_loop_figures(tmp_path):
    frequency = np.logspace(4, 9, 201)
    write_loop(tmp_path / "loop.txt", frequency, two_pole(frequency))
    figures = loop_figures(*read_loop(tmp_path / "loop.txt"))
    low, high = 1e4, 1e9
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    assert figures["crossover_hz"] == pytest.approx(low, rel=2e-3)
    assert figures["margin_deg"] == pytest.approx(180 + np.degrees(np.angle(two_pole(low))), abs=0.1)
    assert figures["low_db"] == pytest.approx(20 * np.log10(abs(two_pole(1e4))), abs=1e-6)


def test_loop_data_that_cannot_be_read(tmp_path):
    with pytest.raises(MeasurementError, match=r"absent.txt: cannot read"):
        read_loop(tmp_path / "absent.txt")
    frequency = np.logspace(4, 9, 21)
    write_loop(tmp_path / "phase.txt", frequency, two_pole(frequency), names="frequency loop_db phase")
    with pytest.raises(MeasurementError, match=r"no column loop_deg"):
        read_loop(tmp_path / "phase.txt")


def test_loop_that_never_crosses(tmp_path):
    frequency = np.logspace(4, 6, 21)
    write_loop(tmp_path / "loop.txt", frequency, two_pole(frequency))
    with pytest.raises(MeasurementError, match=r"stays above 0 dB up to 1e\+06 Hz"):
        loop_figures(*read_loop(tmp_path / "loop.txt"))


# TITLES AND COMMANDS

def test_caption(tmp_path):
    codes = run_folder(tmp_path, "codes")
    stairs = run_folder(tmp_path, "inl")
    assert caption([codes / "codes.raw", stairs / "inl.raw"]) == "codes and inl benches at tt, extracted core"
    assert caption([run_folder(tmp_path, "gain", SCHEMATIC) / "gain.raw"]) == "gain bench at tt, schematic core"
    with pytest.raises(MeasurementError, match=r"not in a signoff run folder"):
        caption([tmp_path / "codes.raw"])
    (codes / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match=r"cannot read the run's cells"):
        caption([codes / "codes.raw"])


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def test_sink_command(command, tmp_path):
    knee, compliance = ramps(run_folder(tmp_path, "knee"), run_folder(tmp_path, "compliance"))
    outcome = command("curves", "sink", "--knee-raw", knee.path, "--compliance-raw", compliance.path,
                      "--out", tmp_path / "sink.png")
    assert outcome.code == 0, outcome.stderr
    assert outcome.figures["top_ua"] == pytest.approx(knee_shape(4.0) * 1e6, rel=1e-6)
    assert png_size(tmp_path / "sink.png") == (800, 500)


def test_loop_command(command, tmp_path):
    folder = run_folder(tmp_path, "booster_loop")
    frequency = np.logspace(4, 9, 201)
    for point in ("code1_1v0", "code1_4v0", "code63_1v0"):
        write_loop(folder / f"loop_{point}.txt", frequency, two_pole(frequency))
    outcome = command("curves", "loop", "--folder", folder, "--out", tmp_path / "loop.png")
    assert outcome.code != 0 and "loop_code63_4v0.txt: cannot read" in outcome.stderr

    write_loop(folder / "loop_code63_4v0.txt", frequency, two_pole(frequency, first=2e4))
    outcome = command("curves", "loop", "--folder", folder, "--out", tmp_path / "loop.png")
    assert outcome.code == 0, outcome.stderr
    assert outcome.figures["low_gain_code63_4v0_db"] == pytest.approx(20 * np.log10(abs(two_pole(1e4, first=2e4))))
    assert png_size(tmp_path / "loop.png") == (800, 500)
