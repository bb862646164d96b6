import math
import shutil
import subprocess

import numpy as np
import pytest

import make_cases
from make_cases import CASES, CODE, FULL_SCALE, LSB, NOMINAL_CHARGE, US, WIDTH
from wistim import MeasurementError
from wistim.pulse import Pulse
from wistim.raw import read_raw, write_raw


def pulse_of(tmp_path, vectors, name="pulse.raw", binary=True):
    path = tmp_path / name
    write_raw(path, vectors, binary=binary)
    return Pulse(read_raw(path))


# CHARGE PER PHASE

def test_trapezoid_pair(tmp_path):
    # Edges of 1 us and 0.5 us leave 49.75 us of full current in each phase: -0.5 %.
    charge = pulse_of(tmp_path, make_cases.pulse()).charge(CODE, LSB, WIDTH)
    assert NOMINAL_CHARGE == pytest.approx(78.75e-9, rel=1e-12)
    assert charge["cathodic"] == pytest.approx(FULL_SCALE * 49.75 * US, rel=1e-9)
    assert charge["anodic"] == pytest.approx(FULL_SCALE * 49.75 * US, rel=1e-9)
    assert charge["cathodic_error"] == pytest.approx(-0.5, abs=1e-7)
    assert charge["anodic_error"] == pytest.approx(-0.5, abs=1e-7)
    assert charge["error"] == pytest.approx(0.5, abs=1e-7)


@pytest.mark.parametrize("mirror", ["cathodic", "anodic"])
def test_mirrored_phase(tmp_path, mirror):
    # A phase of charge (1 - e) Q that flows the wrong way reads -(1 - e) Q, an error of 200 % - e,
    # which is at least twice e for any e up to 66 %.
    base = pulse_of(tmp_path, make_cases.pulse(), "base.raw").charge(CODE, LSB, WIDTH)
    mirrored = pulse_of(tmp_path, make_cases.pulse(mirror=mirror), "mirrored.raw").charge(CODE, LSB, WIDTH)
    assert mirrored[mirror] == pytest.approx(-base[mirror], rel=1e-9)
    assert mirrored["worst"] == mirror
    assert mirrored["error"] == pytest.approx(200 - base["error"], abs=1e-6)
    assert mirrored["error"] >= 2 * base["error"]


@pytest.mark.parametrize("cathodic, anodic, worst", [(0.97, 1.01, "cathodic"), (1.01, 0.97, "anodic")])
def test_unequal_phases(tmp_path, cathodic, anodic, worst):
    # Equal rise and fall keep the charge at amplitude x 50 us, so the errors are -3 % and +1 %.
    vectors = make_cases.pulse(cathodic=cathodic, anodic=anodic, rise=0.5 * US, fall=0.5 * US)
    charge = pulse_of(tmp_path, vectors).charge(CODE, LSB, WIDTH)
    assert charge["cathodic_error"] == pytest.approx((cathodic - 1) * 100, abs=1e-6)
    assert charge["anodic_error"] == pytest.approx((anodic - 1) * 100, abs=1e-6)
    assert charge["worst"] == worst
    assert charge["error"] == pytest.approx(3.0, abs=1e-6)


def test_preclose_charge(tmp_path):
    # 200 uA in the anodic direction from 67.21 to 67.79 us with edges of one 10 ns step (0.59 us of full
    # current), inside the 1 us in which ls2 is closed and hs1 open, counts as 0.118 nC of the anodic
    # pre-close and of the anodic phase; the cathodic pre-close carries nothing.
    vectors = make_cases.pulse()
    time = vectors["time"]
    base = pulse_of(tmp_path, vectors, "base.raw").charge(CODE, LSB, WIDTH)
    vectors["i(vel)"] = vectors["i(vel)"] + np.interp(
        time, [67.2 * US, 67.21 * US, 67.79 * US, 67.8 * US], [0, 200e-6, 200e-6, 0])
    pulse = pulse_of(tmp_path, vectors)
    preclose = pulse.preclose()
    assert preclose["anodic"] == pytest.approx(0.118e-9, rel=1e-6)
    assert preclose["cathodic"] == pytest.approx(0.0, abs=1e-15)
    assert pulse.charge(CODE, LSB, WIDTH)["anodic"] - base["anodic"] == pytest.approx(0.118e-9, rel=1e-6)


def test_windows_leave_out_idle_and_discharge(tmp_path):
    vectors = make_cases.pulse()
    time = vectors["time"]
    # 2 mA for 1 us while idle and during the discharge would move either phase by 2.5 %.
    outside = ((time > 2 * US) & (time < 3 * US)) | ((time > 121 * US) & (time < 122 * US))
    vectors["i(vel)"] = vectors["i(vel)"] + np.where(outside, 2e-3, 0.0)
    pulse = pulse_of(tmp_path, vectors)
    assert pulse.cathodic.window == pytest.approx((5 * US, 63 * US), abs=1e-11)
    assert pulse.anodic.window == pytest.approx((63 * US, 120 * US), abs=1e-11)
    assert pulse.charge(CODE, LSB, WIDTH)["error"] == pytest.approx(0.5, abs=1e-7)


def test_code_and_width_set_the_nominal(tmp_path):
    pulse = pulse_of(tmp_path, make_cases.pulse())
    assert pulse.charge(CODE, LSB, 25 * US)["error"] == pytest.approx(99.0, abs=1e-6)
    assert pulse.charge(31, LSB, WIDTH)["error"] == pytest.approx((63 * 0.995 / 31 - 1) * 100, abs=1e-6)
    with pytest.raises(MeasurementError, match="not positive"):
        pulse.charge(0, LSB, WIDTH)


# RESIDUAL, SETTLING, SUPPLY, LIFT, SINK NODE

def test_residual(tmp_path):
    # E1 - E2 is -12 mV where dis rises at 120 us, and 0 where it falls at 5 us.
    pulse = pulse_of(tmp_path, make_cases.pulse())
    assert pulse.discharge == pytest.approx(120 * US, abs=1e-11)
    assert pulse.residual() == pytest.approx(12e-3, abs=1e-9)


@pytest.mark.parametrize("taus, worst", [((0.5, 0.4, 0.3, 0.35), "hs2_rise"), ((0.3, 0.35, 0.4, 0.5), "hs1_fall")])
def test_settling(tmp_path, taus, worst):
    # A first-order edge with time constant tau is off by exp(-2 us / tau) of full scale after 2 us.
    vectors = make_cases.pulse(settle=[tau * US for tau in taus])
    settling = pulse_of(tmp_path, vectors).settling(CODE, LSB)
    expected = dict(zip(("hs2_rise", "hs2_fall", "hs1_rise", "hs1_fall"), (100 * math.exp(-2 / tau) for tau in taus)))
    for edge, value in expected.items():
        assert settling[edge] == pytest.approx(value, rel=1e-6), edge
    assert max(settling, key=settling.get) == worst
    assert max(settling.values()) == pytest.approx(100 * math.exp(-4), rel=1e-6)


def test_overhead(tmp_path):
    overhead = pulse_of(tmp_path, make_cases.pulse()).overhead("i(vdump)")
    assert overhead["window"] == pytest.approx(115 * US, abs=1e-11)
    load = 2 * FULL_SCALE * 49.75 * US
    assert overhead["load"] == pytest.approx(load, rel=1e-9)
    assert overhead["rails"]["vhv"] == pytest.approx(load + 101e-6 * 115 * US, rel=1e-9)
    assert overhead["rails"]["vls"] == pytest.approx(50e-6 * 115 * US + FULL_SCALE * 7 * US, rel=1e-6)
    assert overhead["rails"]["vdd"] == pytest.approx(20.5e-6 * 115 * US, rel=1e-9)
    assert overhead["overhead"] * 1e6 == pytest.approx(make_cases.OVERHEAD_UA, rel=1e-6)
    assert overhead["dump"] == pytest.approx(FULL_SCALE * 7 * US, rel=1e-6)
    assert overhead["dump_on"] == pytest.approx(7 * US, abs=1e-11)


@pytest.mark.parametrize("electrode, height, at", [("e2", 0.35, 68), ("e1", 0.4, 58)])
def test_lift(tmp_path, electrode, height, at):
    lift, when, name = pulse_of(tmp_path, make_cases.pulse(lift=(electrode, height))).lift()
    assert lift == pytest.approx(height, abs=1e-9)
    assert when == pytest.approx(at * US, abs=1e-11)
    assert name == electrode.upper()


@pytest.mark.parametrize("level, at", [(1.2, 30), (0.9, 119.5)])
def test_sink_minimum(tmp_path, level, at):
    # The sink node is 0.1 V while idle and at the start of the warm-up; neither counts.
    minimum, when = pulse_of(tmp_path, make_cases.pulse(sink_dip=(level, at))).sink_minimum("v(xdut.sink)")
    assert minimum == pytest.approx(level, abs=1e-9)
    assert when == pytest.approx(at * US, abs=1e-11)


def test_missing_phase(tmp_path):
    vectors = make_cases.pulse()
    vectors["v(hs1)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasurementError, match="hs1 is never high"):
        pulse_of(tmp_path, vectors)


# COMMAND LINE

def full_arguments(path):
    return ["--raw", path, "--code", 63, "--width-us", 50, "--lsb-ua", 25, "--sink-node", "v(xdut.sink)",
            "--dump-current", "i(vdump)", "--netlist", CASES / "stress_deck.sp"]


@pytest.mark.parametrize("binary", [True, False])
def test_command_line(command, tmp_path, binary):
    path = tmp_path / "pulse.raw"
    write_raw(path, make_cases.pulse(), binary=binary)
    outcome = command("pulse", *full_arguments(path))
    assert outcome.code == 0, outcome.stderr
    figures = outcome.figures
    assert figures["charge_error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert figures["cathodic_nc"] == pytest.approx(78.35625, rel=1e-7)
    assert figures["residual_mv"] == pytest.approx(12, abs=1e-6)
    assert figures["settle_pct"] < 1e-9
    assert figures["overhead_ua"] == pytest.approx(make_cases.OVERHEAD_UA, rel=1e-6)
    assert figures["dump_nc"] == pytest.approx(11.025, rel=1e-6)
    assert figures["window_us"] == pytest.approx(115, rel=1e-9)
    assert figures["lift_v"] == pytest.approx(0.35, abs=1e-9)
    assert figures["sink_min_v"] == pytest.approx(1.2, abs=1e-9)
    # E2's spike of 9.85 V is hs2's source over its gate at 4.6 V, and lies over the grounded body of xmls2.
    assert figures["vgs5_v"] == pytest.approx(5.25, abs=1e-9)
    assert figures["vd5_v"] == pytest.approx(9.85, abs=1e-9)
    assert figures["v18_v"] == pytest.approx(1.2, abs=1e-9)
    assert "vgs5_v peak: xdut.xhb.xmhs2 (sky130_fd_pr__pfet_g5v0d10v5, g to d, xdut.gp2 to e2) at 68 us" \
        in outcome.notes
    assert "vd5_v peak: xdut.xhb.xmls2 (sky130_fd_pr__nfet_g5v0d10v5, d to b, e2 to gnd) at 68 us" in outcome.notes
    assert "worst phase: cathodic" in outcome.notes


def test_command_line_settling(command, tmp_path):
    path = tmp_path / "settle.raw"
    write_raw(path, make_cases.pulse(settle=[0.5 * US, 0.4 * US, 0.3 * US, 0.35 * US]))
    outcome = command("pulse", *full_arguments(path))
    assert outcome.code == 0, outcome.stderr
    assert outcome.figures["settle_pct"] == pytest.approx(100 * math.exp(-4), rel=1e-6)
    assert outcome.figures["settle_hs2_fall_pct"] == pytest.approx(100 * math.exp(-5), rel=1e-6)
    assert "worst edge: hs2 rise" in outcome.notes


def test_command_line_failures(command, tmp_path):
    vectors = make_cases.pulse()

    outcome = command("pulse", *full_arguments(tmp_path / "absent.raw"))
    assert outcome.code != 0 and "absent.raw" in outcome.stderr

    short = dict(vectors)
    del short["i(vls)"]
    write_raw(tmp_path / "short.raw", short)
    outcome = command("pulse", *full_arguments(tmp_path / "short.raw"))
    assert outcome.code != 0 and "short.raw: no vector i(vls)" in outcome.stderr

    write_raw(tmp_path / "whole.raw", vectors)
    (tmp_path / "cut.raw").write_bytes((tmp_path / "whole.raw").read_bytes()[:-5000])
    outcome = command("pulse", *full_arguments(tmp_path / "cut.raw"))
    assert outcome.code != 0 and "cut.raw: truncated" in outcome.stderr

    outcome = command("pulse", *full_arguments(tmp_path / "whole.raw"), "--sink-node", "v(xdut.snik)")
    assert outcome.code != 0 and "no vector v(xdut.snik)" in outcome.stderr

    outcome = command("pulse", *full_arguments(tmp_path / "whole.raw"), "--netlist", tmp_path / "absent.spice")
    assert outcome.code != 0 and "absent.spice" in outcome.stderr
    assert not outcome.figures


def test_plot(tmp_path):
    path = tmp_path / "pulse.raw"
    write_raw(path, make_cases.pulse())
    from wistim.plot import plot_pulse

    plot_pulse(read_raw(path), tmp_path / "pulse.png")
    assert (tmp_path / "pulse.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# NGSPICE RUN

def test_ngspice_pulse(command, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so the pulse case cannot run"
    deck = CASES / "pulse_ngspice.sp"
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    outcome = command("pulse", "--raw", tmp_path / "pulse_ngspice.raw", "--code", 63, "--width-us", 50,
                      "--dump-current", "@bdump[i]")
    assert outcome.code == 0, outcome.stderr
    figures = outcome.figures
    assert figures["cathodic_nc"] == pytest.approx(78.75, rel=1e-6)
    assert figures["anodic_nc"] == pytest.approx(78.75, rel=1e-6)
    assert figures["charge_error_pct"] < 1e-4
    # Rp leaks 0.525 V x 60 us (the triangles of both phases and the interphase) / 1 MOhm = 31.5 pC
    # off Cdl, which leaves 0.21 mV.
    assert figures["residual_mv"] == pytest.approx(31.5e-12 / 150e-9 * 1e3, rel=0.01)
    assert figures["settle_pct"] < 0.01
    assert figures["vhv_nc"] == pytest.approx(157.5, rel=1e-6)
    assert figures["vdd_nc"] == 0
    # Half of the dump's first and last 10 ns edges lie outside the window.
    dump = 1.575e-3 * (7e-6 - 2 * 1.25e-9)
    assert figures["dump_nc"] == pytest.approx(dump * 1e9, rel=1e-5)
    assert figures["overhead_ua"] == pytest.approx(dump / 115e-6 * 1e6, rel=1e-5)
