import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_dac_array_matches_its_generator(tmp_path):
    out = tmp_path / 'dac_array.spice'
    subprocess.run([sys.executable, str(ROOT / 'scripts/gen_dac_array.py'), '--out', str(out)], check=True)
    assert out.read_text() == (ROOT / 'netlist/dac_array.spice').read_text()


def test_every_position_once_and_every_line_once():
    text = (ROOT / 'netlist/dac_array.spice').read_text()
    units = re.findall(r'^(x[a-z]+m?\d+cm?\d+) (.*) dac_unit$', text, re.M)
    names = [name for name, _ in units]
    assert len(names) == len(set(names)) == 8 * 9 + 38
    lines = [nodes.split()[4] for _, nodes in units]
    assert sorted(line for line in lines if line.startswith('THERM')) == sorted(f'THERM{k}' for k in range(63))
    assert lines.count('EN') == 8


def test_switching_order_cancels_linear_gradients():
    text = (ROOT / 'netlist/dac_array.spice').read_text()
    order = {}
    for row, col, line in re.findall(r'^xu(\d)c(\d) \S+ \S+ \S+ \S+ THERM(\d+) ', text, re.M):
        order[int(line)] = (int(row) - 3.5, int(col) - 4.0)
    positions = [order[k] for k in range(63)]
    mean_y = sum(y for y, _ in positions) / 63
    mean_x = sum(x for _, x in positions) / 63
    errors = []
    for k in range(1, 64):
        sum_y = sum(y for y, _ in positions[:k]) - k * mean_y
        sum_x = sum(x for _, x in positions[:k]) - k * mean_x
        errors.append(max(abs(sum_y), abs(sum_x)))
    # Whole pairs leave only the unpaired centre unit's half-pitch offset; inside a pair, at most one unit's.
    assert max(errors[0::2]) < 1.0
    assert max(errors) <= 4.5


def test_cv_driver_matches_its_generator(tmp_path):
    out = tmp_path / 'cv_driver.sch'
    subprocess.run([sys.executable, str(ROOT / 'scripts/gen_cv_driver.py'), '--out', str(out)], check=True)
    assert out.read_text() == (ROOT / 'xschem/cv_driver.sch').read_text()
