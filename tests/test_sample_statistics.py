import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / 'tests/cases'


def statistics(path):
    return subprocess.run([sys.executable, str(ROOT / 'scripts/sample_statistics.py'), str(path)],
                          capture_output=True, text=True)


def test_known_answer():
    done = statistics(CASES / 'sample_values.csv')
    assert done.returncode == 0, done.stderr
    table = {}
    for line in done.stdout.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip('|').split('|')]
        row, corner, netlist, count, worst, sample, mean, sigma, unit = cells
        table[row, corner] = (int(count), float(worst), int(sample), float(mean), float(sigma), unit)
    assert table.keys() == {('gain_error', 'tt'), ('gain_error', 'ff_hot'), ('inl', 'tt')}
    assert table['gain_error', 'tt'] == (3, -3.0, 2, 0.0, pytest.approx(7 ** 0.5, rel=1e-3), '%')
    assert table['gain_error', 'ff_hot'] == (2, 0.5, 1, 0.5, 0.0, '%')
    assert table['inl', 'tt'] == (2, 0.75, 2, 0.5, pytest.approx(0.125 ** 0.5, rel=1e-3), 'LSB')


def test_cut_file_fails():
    done = statistics(CASES / 'sample_values_cut.csv')
    assert done.returncode != 0
    assert 'sample_values_cut.csv:4' in done.stderr
