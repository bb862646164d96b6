import numpy as np
import pytest

import make_cases
from make_cases import LSB, STAIR_START, STAIR_STEP
from wistim import MeasurementError
from wistim.inl import linearity, staircase
from wistim.raw import write_raw


def levels_of(vectors, sign=-1.0):
    return staircase(vectors["time"], vectors["i(vel)"], STAIR_START, STAIR_STEP, 64, sign)


def test_straight_staircase():
    vectors, expected = make_cases.staircase()
    levels = levels_of(vectors)
    assert levels == pytest.approx(expected, rel=1e-9, abs=1e-15)
    result = linearity(levels)
    assert result["inl"] < 1e-9 and result["dnl"] < 1e-9
    assert result["monotonic"]
    assert result["lsb"] == pytest.approx(LSB, rel=1e-9)
    assert result["fullscale"] == pytest.approx(63 * LSB, rel=1e-9)


@pytest.mark.parametrize("bow", [0.5, -0.3])
def test_bowed_staircase(bow):
    # A parabola of height bow at mid-scale peaks at codes 31 and 32 with bow x 4 x 31 x 32 / 63^2.
    vectors, expected = make_cases.staircase(bow=bow)
    result = linearity(levels_of(vectors))
    assert result["inl"] == pytest.approx(abs(bow) * 4 * 31 * 32 / 63 ** 2, rel=1e-7)
    assert result["inl"] == pytest.approx(make_cases.inl_of(expected), rel=1e-7)
    assert result["inl_code"] in (31, 32)
    assert result["dnl"] == pytest.approx(abs(bow) * 4 * 62 / 63 ** 2, rel=1e-6)
    assert result["lsb"] == pytest.approx(LSB, rel=1e-9)
    assert result["monotonic"]


def test_swapped_codes():
    # Codes 31 and 32 exchanged: the step into 32 is -1 LSB (DNL -2) and both sit 1 LSB off the line.
    vectors, _ = make_cases.staircase(swap=31)
    result = linearity(levels_of(vectors))
    assert not result["monotonic"]
    assert result["dnl"] == pytest.approx(2.0, rel=1e-7)
    assert result["dnl_code"] == 32
    assert result["inl"] == pytest.approx(1.0, rel=1e-7)


def test_backwards_staircase():
    vectors, _ = make_cases.staircase(reverse=True)
    result = linearity(levels_of(vectors))
    assert not result["monotonic"]
    assert result["lsb"] == pytest.approx(-LSB, rel=1e-9)


def test_sign():
    vectors, _ = make_cases.staircase()
    assert linearity(levels_of(vectors, sign=1.0))["fullscale"] == pytest.approx(-63 * LSB, rel=1e-9)
    assert not linearity(levels_of(vectors, sign=1.0))["monotonic"]


def test_run_too_short():
    vectors, _ = make_cases.staircase()
    keep = vectors["time"] < STAIR_START + 63.5 * STAIR_STEP
    with pytest.raises(MeasurementError, match="before code 63 ends"):
        staircase(vectors["time"][keep], vectors["i(vel)"][keep], STAIR_START, STAIR_STEP, 64)


def test_flat_staircase():
    with pytest.raises(MeasurementError, match="same current"):
        linearity(np.full(64, 1e-3))


def test_command_line(command, tmp_path):
    vectors, _ = make_cases.staircase(bow=0.5)
    path = tmp_path / "inl.raw"
    write_raw(path, vectors)
    outcome = command("inl", "--raw", path, "--current", "i(vel)", "--t0", STAIR_START, "--step", STAIR_STEP,
                      "--codes", 64, "--sign", -1)
    assert outcome.code == 0, outcome.stderr
    assert outcome.figures["inl_lsb"] == pytest.approx(0.5 * 4 * 31 * 32 / 63 ** 2, rel=1e-7)
    assert outcome.figures["monotonic"] == 1
    assert outcome.figures["lsb_ua"] == pytest.approx(25, rel=1e-7)
    assert outcome.figures["fullscale_ua"] == pytest.approx(1575, rel=1e-7)

    swapped, _ = make_cases.staircase(swap=10)
    write_raw(path, swapped)
    outcome = command("inl", "--raw", path, "--t0", STAIR_START, "--step", STAIR_STEP, "--sign", -1)
    assert outcome.code == 0 and outcome.figures["monotonic"] == 0
    assert "current does not rise into code 11" in outcome.notes

    outcome = command("inl", "--raw", path, "--t0", STAIR_START, "--step", STAIR_STEP, "--current", "i(vsink)")
    assert outcome.code != 0 and "no vector i(vsink)" in outcome.stderr
    (tmp_path / "cut.raw").write_bytes(path.read_bytes()[:-100])
    outcome = command("inl", "--raw", tmp_path / "cut.raw", "--t0", STAIR_START, "--step", STAIR_STEP)
    assert outcome.code != 0 and "cut.raw: truncated" in outcome.stderr
