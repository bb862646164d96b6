import numpy as np
import pytest

from wistim import MeasurementError
from wistim.cvloop import margins, read_loop

FREQUENCY = np.logspace(0, 9, 181)


def two_poles(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def write_loop(path, loop, header=True):
    lines = [" frequency loop_re loop_im"] if header else []
    lines += [f" {f:.12e} {value.real:.12e} {value.imag:.12e}" for f, value in zip(FREQUENCY, loop)]
    path.write_text("\n".join(lines) + "\n")


def analytic(gain, first, second):
    # |L| = 1 solved on a fine grid; the margin is 180 minus both poles' lag there.
    f = np.logspace(0, 9, 2_000_001)
    magnitude = gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    crossing = f[np.argmin(np.abs(magnitude - 1))]
    return crossing, 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


@pytest.mark.parametrize("gain, first, second", [(1e4, 10.0, 2e6), (300.0, 1e3, 4e5), (50.0, 2e3, 1e5)])
def test_two_pole_margin(gain, first, second):
    found = margins(FREQUENCY, two_poles(gain, first, second))
    crossing, margin = analytic(gain, first, second)
    assert found["crossover_hz"] == pytest.approx(crossing, rel=0.02)
    # The phase is interpolated between points 1/20 decade apart.
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.5)
    assert found["dc_gain_db"] == pytest.approx(20 * np.log10(abs(two_poles(gain, first, second)[0])), abs=1e-9)


def test_three_poles_give_a_gain_margin():
    s = 1j * FREQUENCY
    loop = 1e4 / ((1 + s / 10) * (1 + s / 1e4) * (1 + s / 2e4))
    found = margins(FREQUENCY, loop)
    assert found["phase_margin_deg"] < 0
    assert found["gain_margin_db"] < 0


def test_gain_below_unity_has_no_crossing():
    found = margins(FREQUENCY, two_poles(0.5, 10.0, 1e6))
    assert found["crossover_hz"] is None and found["phase_margin_deg"] is None


def test_command_judges_worst_case(command, tmp_path):
    write_loop(tmp_path / "cv_loop_a.txt", two_poles(1e4, 10.0, 2e6))
    write_loop(tmp_path / "cv_loop_b.txt", two_poles(1e4, 10.0, 2e5))
    done = command("cvloop", "--folder", tmp_path, "--case", "a", "--case", "b")
    assert done.code == 0, done.stderr
    assert done.figures["phase_margin_deg"] == pytest.approx(done.figures["b_pm_deg"])
    assert done.figures["b_pm_deg"] < done.figures["a_pm_deg"]
    assert "worst case: b" in done.notes


def test_saturated_case_only_where_listed(command, tmp_path):
    write_loop(tmp_path / "cv_loop_a.txt", two_poles(1e4, 10.0, 2e6))
    write_loop(tmp_path / "cv_loop_low.txt", two_poles(0.3, 10.0, 2e6))
    # A case that must regulate and stays below unity counts as 0 deg and fails the row.
    refused = command("cvloop", "--folder", tmp_path, "--case", "a", "--case", "low")
    assert refused.code == 0, refused.stderr
    assert refused.figures["low_pm_deg"] == 0
    assert refused.figures["phase_margin_deg"] == 0
    assert any("never falls through unity" in note for note in refused.notes)
    allowed = command("cvloop", "--folder", tmp_path, "--case", "a", "--case", "low", "--may-saturate", "low")
    assert allowed.code == 0, allowed.stderr
    assert "low_pm_deg" not in allowed.figures
    assert allowed.figures["phase_margin_deg"] == pytest.approx(allowed.figures["a_pm_deg"])


def test_listed_case_that_never_falls_still_fails(command, tmp_path):
    # Gain above unity up to the last frequency is not a saturated loop: 0 deg.
    write_loop(tmp_path / "cv_loop_high.txt", two_poles(1e9, 1e3, 1e12))
    done = command("cvloop", "--folder", tmp_path, "--case", "high", "--may-saturate", "high")
    assert done.code == 0, done.stderr
    assert done.figures["phase_margin_deg"] == 0


def test_missing_and_garbled_files_fail(command, tmp_path):
    done = command("cvloop", "--folder", tmp_path, "--case", "gone")
    assert done.code == 2 and "missing" in done.stderr
    (tmp_path / "cv_loop_bad.txt").write_text(" frequency loop_re loop_im\n 1 2\n 2 3\n 3 4\n")
    with pytest.raises(MeasurementError, match="columns"):
        read_loop(tmp_path / "cv_loop_bad.txt")
    (tmp_path / "cv_loop_text.txt").write_text(" frequency loop_re loop_im\n 1 2 3\n x y z\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_loop(tmp_path / "cv_loop_text.txt")
