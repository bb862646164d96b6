import numpy as np
import pytest

from wistim import MeasurementError
from wistim import compliance
from wistim.curves import main as curves_main
from wistim.raw import read_raw, write_raw

FULL = 1.575e-3
VHV = 9.5
US = 1e-6
EXTRACTED = "* The cells of bench model\n* dac_sink, extracted by Magic\n.subckt dac_sink VDD VSS SN\n.ends\n"


def ramp_raw(path, edges=(9.0, 9.0), end=214 * US, start_level=None, held_ring=0.0, drop=None):
    """Both phases held at 1 V to 14 us, then ramped to VHV at 214 us; each current falls linearly from
    full scale to zero between 0.1 V below its edge and 0.1 V above it, so it is 1 % low 2 mV past
    edge - 0.1 V and 50 % low at the edge."""
    time = np.concatenate([np.linspace(0, 14 * US, 141), np.linspace(14.01 * US, end, 20000)])
    voltage = np.where(time <= 14 * US, 1.0, 1.0 + (VHV - 1.0) * (time - 14 * US) / (200 * US))
    vectors = {"time": time, "v(vhv)": np.full_like(time, VHV)}
    for (name, (current, positive, negative)), edge in zip(compliance.PHASES.items(), edges):
        amps = FULL * np.clip((edge + 0.1 - voltage) / 0.2, 0, 1)
        if start_level is not None:
            amps = np.where(voltage <= 1.0 + 1e-12, start_level, amps)
        # Trapezoidal ringing before 12 us, which the held span must not see.
        amps = amps + np.where(time < 12 * US, held_ring * (-1) ** np.arange(time.size), 0)
        vectors[current] = amps
        vectors[positive] = 2.0 + voltage
        vectors[negative] = np.full_like(time, 2.0)
    if drop:
        vectors.pop(drop)
    write_raw(path, vectors)
    return read_raw(path)


def test_crossings_and_headroom(tmp_path):
    report = compliance.measure(ramp_raw(tmp_path / "ramp.raw", edges=(9.0, 8.8), held_ring=40e-6))
    figures = dict(line.split(" = ") for line in report.lines if " = " in line)
    assert float(figures["cathodic_ma"]) == pytest.approx(FULL * 1e3, rel=1e-9)
    assert float(figures["cathodic_compliance_v"]) == pytest.approx(8.902, abs=1e-6)
    assert float(figures["cathodic_half_v"]) == pytest.approx(9.0, abs=1e-6)
    assert float(figures["anodic_compliance_v"]) == pytest.approx(8.702, abs=1e-6)
    # Worst phase: the anodic, 8.702 V, so 0.798 V of headroom below 9.5 V.
    assert float(figures["compliance_v"]) == pytest.approx(8.702, abs=1e-6)
    assert float(figures["headroom_v"]) == pytest.approx(0.798, abs=1e-6)
    assert any(line.startswith("cathodic curve, V mA: 1.00 1.5750") for line in report.lines)


def test_current_that_never_falls(tmp_path):
    with pytest.raises(MeasurementError, match="never falls 1 %"):
        compliance.measure(ramp_raw(tmp_path / "ramp.raw", edges=(12.0, 12.0)))


def test_current_low_where_the_ramp_starts(tmp_path):
    # The current held at 1 V is above the ramp's first samples by more than 1 %.
    with pytest.raises(MeasurementError, match="already 1 % below"):
        compliance.measure(ramp_raw(tmp_path / "ramp.raw", start_level=1.1 * FULL))


def test_run_that_ends_before_the_ramp(tmp_path):
    with pytest.raises(MeasurementError, match="does not hold"):
        compliance.measure(ramp_raw(tmp_path / "ramp.raw", end=13 * US))


def test_reversed_current(tmp_path):
    with pytest.raises(MeasurementError, match="not positive"):
        compliance.measure(ramp_raw(tmp_path / "ramp.raw", start_level=-FULL))


@pytest.mark.parametrize("drop", ["i(vela)", "v(e1c)", "v(vhv)"])
def test_run_without_its_vectors(tmp_path, drop):
    with pytest.raises(MeasurementError, match=drop.replace("(", r"\(").replace(")", r"\)")):
        compliance.measure(ramp_raw(tmp_path / "ramp.raw", drop=drop))


def test_command_line(tmp_path, capsys):
    path = tmp_path / "ramp.raw"
    ramp_raw(path)
    compliance.main(["--raw", str(path)])
    assert "headroom_v = 0.598" in capsys.readouterr().out


def test_output_curve(tmp_path, capsys):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    ramp_raw(folder / "output_compliance.raw", edges=(9.0, 9.0))
    ramp_raw(folder / "model_compliance.raw", edges=(8.98, 8.98))
    out = tmp_path / "curve.png"
    curves_main(["output", "--folder", str(folder), "--out", str(out)])
    printed = capsys.readouterr().out
    assert out.stat().st_size > 1000
    assert "transistors_cathodic_1pct_v = 8.902" in printed
    assert "model_anodic_50pct_v = 8.98" in printed
