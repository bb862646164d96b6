import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wistim import MeasurementError, fit
from wistim.modelbench import Simulator, parameter_card, printed

ROOT = Path(__file__).resolve().parents[1]
FULL = 63 * 25e-6

# One instance per case; each holds its sink node or electrode with a source whose current is printed.
CASES = """* model known answers
.param vdd=1.8
vhv vhv 0 9.5
von on 0 1.8
voff off 0 0

vfull sfull 0 3
nfull vhv a1 b1 sfull 0 on off off plain code=63
vzero szero 0 3
nzero vhv a2 b2 szero 0 on off off plain code=0
vknee sknee 0 0.15
nknee vhv a3 b3 sknee 0 on off off plain code=63
vanod sanod 0 3
nanod vhv a4 b4 sanod 0 off on off anodic code=63
vout sout 0 4
nout vhv a5 b5 sout 0 on off off leaky code=63
vidle sidle 0 3
nidle vhv a6 b6 sidle 0 off off off plain code=63
ve2 e2 0 9.4
nswitch vhv a7 e2 s7 0 on off off plain code=0
vdis e1 0 1.0
ndis vhv e1 b8 s8 0 off off on plain code=0

.model plain wistim_model vth=0.9 vknee=0.15 nknee=1 rhs2=50 rdis=1000
.model anodic wistim_model vth=0.9 kanod=1.02
.model leaky wistim_model vth=0.9 gout=1e-6 vref=3
.control
pre_osdi {osdi}
op
"""
NAMES = ("vfull", "vzero", "vknee", "vanod", "vout", "vidle", "ve2", "vdis")


@pytest.fixture(scope="module")
def model_currents(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "wistim.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "wistim.va"), "-o", str(osdi)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and osdi.is_file(), done.stdout + done.stderr
    lines = [CASES.replace("{osdi}", str(osdi))]
    lines += [f'let {name}_i = -{name}#branch\necho "{name} = $&{name}_i"' for name in NAMES]
    lines += [".endc", ".end", ""]
    (folder / "cases.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "cases.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: printed(done.stdout, name, "cases.sp") for name in NAMES}


# VERILOG-A MODEL

def test_full_scale(model_currents):
    assert model_currents["vfull"] == pytest.approx(FULL, rel=1e-6)


def test_code_zero_is_legal(model_currents):
    # Only the open switches' 1 TOhm leaks are left.
    assert abs(model_currents["vzero"]) < 1e-10


def test_knee_follows_its_shape(model_currents):
    assert model_currents["vknee"] == pytest.approx(FULL * np.tanh(1.0), rel=1e-4)


def test_phase_gain_and_idle(model_currents):
    assert model_currents["vanod"] == pytest.approx(1.02 * FULL, rel=1e-6)
    assert abs(model_currents["vidle"]) < 1e-9


def test_output_conductance(model_currents):
    # 1 uS over 1 V above the reference adds 1 uA.
    assert model_currents["vout"] - FULL == pytest.approx(1e-6, rel=1e-3)


def test_switches(model_currents):
    # hs2 drops 0.1 V over 50 Ohm into the held electrode, whose source takes the current in; the
    # discharge switch draws 1 mA out of the source that holds E1 at 1 V.
    assert model_currents["ve2"] == pytest.approx(-0.1 / 50, rel=1e-4)
    assert model_currents["vdis"] == pytest.approx(1e-3, rel=1e-4)


# BENCH HELPERS

def test_printed_figure():
    assert printed("a = 1\nb = 2.5e-3\n", "b", "log") == pytest.approx(2.5e-3)
    for text in ("a = 1\n", "b = 1\nb = 2\n", "b = many\n", "b = nan\n"):
        with pytest.raises(MeasurementError):
            printed(text, "b", "log")


def test_parameter_card():
    table = fit.code_table(25e-6 * np.arange(64) * 0.99)
    card = parameter_card("tt", {"vdd": 1.8, "vhv": 9.5}, {"gain": table["gain"], "vth": 0.9}, table["inl"])
    assert re.search(r"^\+ gain=-0\.01$", card, re.MULTILINE)
    assert len(re.findall(r"^\+ inl\d+=", card, re.MULTILINE)) == 64
    assert ".param vdd=1.8 vhv=9.5" in card


def test_failed_simulation(tmp_path):
    deck = tmp_path / "bench" / "broken.sp"
    deck.parent.mkdir()
    deck.write_text("* broken\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasurementError):
        Simulator(tmp_path, tmp_path / "run", program="false").run("bench/broken.sp", cells=False)
    with pytest.raises(MeasurementError):
        Simulator(tmp_path, tmp_path / "run").run("bench/missing.sp", cells=False)
    with pytest.raises(MeasurementError):
        Simulator(tmp_path, tmp_path / "run").run("bench/broken.sp")
