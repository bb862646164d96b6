import numpy as np
import pytest

from wistim import MeasurementError
from wistim.cvpulse import FULL_SCALE_V, STEP_V, VoltagePulse
from wistim.raw import read_raw, write_raw

US = 1e-6
VDD = 1.8
VHV = 9.5
# Voltage-mode lines in cycles of 1 us, as the sequencer drives them at width 50, gap 10, discharge 20.
LINES = {
    "pass2": [(9.5, 60.5)],
    "ret1": [(10.5, 61.5)],
    "pass1": [(69.5, 120.5)],
    "ret2": [(70.5, 121.5)],
    "dis": [(1.5, 7.5), (122.5, 150.0)],
}
TIME = np.unique(np.concatenate((np.arange(0, 150.0001, 0.01),
                                 [t for spans in LINES.values() for span in spans for t in span]))) * US


def line(spans):
    high = np.zeros_like(TIME)
    for start, end in spans:
        high[(TIME >= start * US) & (TIME < end * US)] = VDD
    return high


def vectors(code=63, droop=0.0, tau=1 * US, cathodic_scale=1.0, lift=0.0, residual=0.0):
    """E2 - E1 settles to code x 125 mV with time constant tau from each return's closing, and droops by
    droop volts over each phase; Cdl holds residual volts from just before the discharge's end."""
    target = code * STEP_V
    e1, e2 = np.zeros_like(TIME), np.zeros_like(TIME)
    for driven, start, end, scale in ((e2, 10.5, 60.5, cathodic_scale), (e1, 70.5, 120.5, 1.0)):
        inside = (TIME >= start * US) & (TIME < end * US)
        t = TIME[inside] - start * US
        driven[inside] = scale * target * (1 - np.exp(-t / tau)) - droop * t / ((end - start) * US)
    # Anodic pre-close: E1 driven to V_cv, the floating E2 one Cdl voltage (lift) above it.
    preclose = (TIME >= 69.5 * US) & (TIME < 70.5 * US)
    e1[preclose] = target
    e2[preclose] = target + lift
    cdl = np.where(TIME >= 142.4 * US, residual, 0.5)
    return {"time": TIME, "i(vel)": (e1 - e2) / 3e3, "v(e1)": e1, "v(e2)": e2, "v(vhv)": np.full_like(TIME, VHV),
            "v(vdd)": np.full_like(TIME, VDD), **{f"v({name})": line(spans) for name, spans in LINES.items()},
            "v(ecdl)": cdl, "v(e2)": e2}


def pulse_of(tmp_path, **options):
    path = tmp_path / "cv.raw"
    write_raw(path, vectors(**options))
    return VoltagePulse(read_raw(path))


def test_phases_from_pass_and_return_lines(tmp_path):
    pulse = pulse_of(tmp_path)
    # Each line steps between two samples 10 ns apart, so its half-level crossing is 5 ns early.
    for found, edge in ((pulse.cathodic.start, 10.5), (pulse.cathodic.end, 60.5), (pulse.anodic.start, 70.5),
                        (pulse.anodic.end, 120.5)):
        assert found == pytest.approx(edge * US - 5e-9, abs=1e-12)
    assert pulse.cathodic.driven == "e2" and pulse.anodic.driven == "e1"


@pytest.mark.parametrize("code", [8, 32, 63])
def test_amplitude_of_a_settled_phase(tmp_path, code):
    pulse = pulse_of(tmp_path, code=code)
    for phase in (pulse.cathodic, pulse.anodic):
        assert pulse.amplitude(phase, 5 * US) == pytest.approx(code * STEP_V * (1 - np.exp(-4.995)), rel=1e-6)


def test_low_cathodic_amplitude_reads_in_full_scale(command, tmp_path):
    # The cathodic phase 3 % low at code 32 is 3 % x 4 V = 0.12 V, 1.52 % of full scale.
    path = tmp_path / "cv.raw"
    write_raw(path, vectors(code=32, cathodic_scale=0.97, tau=0.1 * US))
    done = command("cvpulse", "--raw", path, "--code", 32)
    assert done.code == 0, done.stderr
    assert done.figures["amplitude_code32_cathodic_pct"] == pytest.approx(-0.03 * 4.0 / FULL_SCALE_V * 100, abs=1e-6)
    assert abs(done.figures["amplitude_code32_anodic_pct"]) < 1e-6
    assert done.figures["amplitude_pct"] == pytest.approx(1.5238095, rel=1e-6)


def test_settling_against_mid_phase(tmp_path):
    # A droop of 0.1 V over the phase puts mid-phase 0.05 V below the start, and 5 us in is 0.01 V below it.
    pulse = pulse_of(tmp_path, droop=0.1, tau=0.01 * US)
    middle = 7.875 - 0.05
    at_five = 7.875 - 0.01
    assert pulse.settling(pulse.cathodic, 5 * US) == pytest.approx((at_five - middle) / middle * 100, rel=1e-4)


def test_pulse_figures(command, tmp_path):
    path = tmp_path / "cv.raw"
    write_raw(path, vectors(lift=0.4, residual=-0.012))
    done = command("cvpulse", "--raw", path, "--code", 63, "--pulse")
    assert done.code == 0, done.stderr
    assert done.figures["residual_mv"] == pytest.approx(12.0, rel=1e-9)
    assert done.figures["cdl_before_mv"] == pytest.approx(500.0, rel=1e-9)
    assert done.figures["lift_v"] == pytest.approx(7.875 + 0.4 - VHV, rel=1e-9)
    assert done.figures["cathodic_width_us"] == pytest.approx(50.0, rel=1e-6)
    assert done.figures["anodic_float_v"] == pytest.approx(7.875 + 0.4, rel=1e-9)
    assert "stress not measured (no --netlist)" in done.notes


def test_return_never_closing_fails(tmp_path):
    data = vectors()
    data["v(ret1)"] = np.zeros_like(TIME)
    path = tmp_path / "cv.raw"
    write_raw(path, data)
    with pytest.raises(MeasurementError, match="ret1 never closes"):
        VoltagePulse(read_raw(path))


def test_missing_line_fails(tmp_path):
    data = vectors()
    del data["v(pass1)"]
    path = tmp_path / "cv.raw"
    write_raw(path, data)
    with pytest.raises(MeasurementError):
        VoltagePulse(read_raw(path))


def test_raw_and_code_counts_must_match(command, tmp_path):
    path = tmp_path / "cv.raw"
    write_raw(path, vectors())
    done = command("cvpulse", "--raw", path, "--code", 63, "--code", 8)
    assert done.code == 2
    assert "2 codes" in done.stderr


def test_phase_width_checked(command, tmp_path):
    # The lines give 50 us with both switches closed; a run asked for 49 us fails, as a lost clock would.
    path = tmp_path / "cv.raw"
    write_raw(path, vectors())
    assert command("cvpulse", "--raw", path, "--code", 63, "--width-us", 50).code == 0
    done = command("cvpulse", "--raw", path, "--code", 63, "--width-us", 49)
    assert done.code == 2
    assert "not 49 us" in done.stderr


def test_ripple_around_mid_phase(tmp_path):
    # 20 mV peak to peak at 5 MHz on the cathodic phase's plateau reads as 20 mV.
    data = vectors(tau=0.1 * US)
    plateau = (TIME >= 20 * US) & (TIME < 55 * US)
    data["v(e2)"] = data["v(e2)"] + np.where(plateau, 0.01 * np.sin(2 * np.pi * 5e6 * TIME), 0.0)
    path = tmp_path / "cv.raw"
    write_raw(path, data)
    pulse = VoltagePulse(read_raw(path))
    assert pulse.ripple(pulse.cathodic) == pytest.approx(0.02, rel=1e-3)
    assert pulse.ripple(pulse.anodic) == pytest.approx(0.0, abs=1e-9)


def test_short_phase_has_no_ripple_figure(command, tmp_path):
    # An anodic phase cut to 6 us, as in the codes deck, gives its amplitude but no ripple figure.
    data = vectors(tau=0.1 * US)
    for name, (start, end) in (("v(pass1)", (69.5, 76.5)), ("v(ret2)", (70.5, 77.5))):
        data[name] = line([(start, end)])
    path = tmp_path / "cv.raw"
    write_raw(path, data)
    done = command("cvpulse", "--raw", path, "--code", 63)
    assert done.code == 0, done.stderr
    assert "ripple_code63_cathodic_mv" in done.figures
    assert "ripple_code63_anodic_mv" not in done.figures
    assert "amplitude_code63_anodic_pct" in done.figures
