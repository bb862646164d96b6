import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import make_cases
from make_cases import FULL_SCALE, US
from wistim import MeasurementError, fit, modelbench
from wistim.modelbench import BLOCK_DECKS, Simulator, bridge_terms, fit_blocks, parameter_card, printed, sink_terms
from wistim.raw import read_raw, write_raw
from wistim.report import Report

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


# FIT FROM THE BLOCK DECKS

def bridge_raw(folder, cathodic=1.0, anodic=1.0, bench=FULL_SCALE, settle=(100e-9, 100e-9, 60e-9, 60e-9)):
    """A bridge run: the pulse case with its sink node as v(sn) and the bench current as i(vbench)."""
    vectors = make_cases.pulse(cathodic=cathodic, anodic=anodic, settle=settle)
    vectors["v(sn)"] = vectors.pop("v(xdut.sink)")
    vectors["i(vbench)"] = np.full_like(vectors["time"], bench)
    path = folder / "bridge.raw"
    write_raw(path, vectors)
    return read_raw(path)


@pytest.mark.parametrize("cathodic, anodic", [(1.01, 0.98), (0.98, 1.01)])
def test_bridge_terms(tmp_path, cathodic, anodic):
    terms, charge = bridge_terms(bridge_raw(tmp_path, cathodic, anodic))
    # Equal lags at both edges of a phase leave its charge at amplitude x width.
    assert terms["kcath"] == pytest.approx(cathodic, rel=1e-4)
    assert terms["kanod"] == pytest.approx(anodic, rel=1e-4)
    assert charge["cathodic"] == pytest.approx(cathodic * FULL_SCALE * 50 * US, rel=1e-4)
    assert terms["tau"] == pytest.approx(80e-9, rel=0.02)
    # Mid-phase drops of the case: VHV 9.5 V, E1 4.5 and 9.3 V, E2 9.3 and 4.0 V, sink node 2.5 V.
    assert terms["rhs2"] == pytest.approx(0.2 / (cathodic * FULL_SCALE), rel=1e-4)
    assert terms["rls1"] == pytest.approx(2.0 / (cathodic * FULL_SCALE), rel=1e-4)
    assert terms["rhs1"] == pytest.approx(0.2 / (anodic * FULL_SCALE), rel=1e-4)
    assert terms["rls2"] == pytest.approx(1.5 / (anodic * FULL_SCALE), rel=1e-4)


def test_bridge_gain_follows_the_bench_current(tmp_path):
    # The same electrode charge against twice the bench current halves both gains.
    terms, _ = bridge_terms(bridge_raw(tmp_path, bench=2 * FULL_SCALE))
    assert terms["kcath"] == pytest.approx(0.5, rel=1e-4)
    assert terms["kanod"] == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("bench", [0.0, np.nan])
def test_bridge_without_a_bench_current(tmp_path, bench):
    with pytest.raises(fit.FitError):
        bridge_terms(bridge_raw(tmp_path, bench=bench))


def test_bridge_run_without_its_vectors(tmp_path):
    vectors = make_cases.pulse()
    path = tmp_path / "bridge.raw"
    write_raw(path, vectors)
    with pytest.raises(MeasurementError, match="v\\(sn\\)|i\\(vbench\\)"):
        bridge_terms(read_raw(path))


def sink_raw(folder, cathodic=1.0, anodic=1.0, level=2.7, drop=None):
    """A sink run: the pulse case's lines, and the sink's current through the sense source at each phase's level."""
    vectors = make_cases.pulse()
    time = vectors["time"]
    scale = np.ones_like(time)
    scale[(time > 8 * US) & (time < 58 * US)] = cathodic
    scale[(time > 68 * US) & (time < 118 * US)] = anodic
    vectors["i(vsense)"] = -FULL_SCALE * scale
    vectors["v(sn)"] = np.full_like(time, level)
    if drop:
        vectors.pop(drop)
    path = folder / "sink_pulse.raw"
    write_raw(path, vectors)
    return read_raw(path)


@pytest.mark.parametrize("cathodic, anodic", [(1.003, 0.998), (0.998, 1.003)])
def test_sink_terms(tmp_path, cathodic, anodic):
    terms = sink_terms(sink_raw(tmp_path, cathodic, anodic), FULL_SCALE, 0.0)
    assert terms["kcath"] == pytest.approx(cathodic, rel=1e-6)
    assert terms["kanod"] == pytest.approx(anodic, rel=1e-6)


def test_sink_terms_move_the_reference_to_the_sink_level(tmp_path):
    # 1 uS over 0.3 V below the code table's 3 V takes 0.3 uA off the reference.
    terms = sink_terms(sink_raw(tmp_path, level=2.7), FULL_SCALE, 1e-6)
    assert terms["kcath"] == pytest.approx(FULL_SCALE / (FULL_SCALE - 0.3e-6), rel=1e-6)


def test_sink_terms_of_a_reversed_current(tmp_path):
    with pytest.raises(fit.FitError):
        sink_terms(sink_raw(tmp_path, cathodic=-1.0), FULL_SCALE, 0.0)


@pytest.mark.parametrize("drop", ["i(vsense)", "v(hs1)"])
def test_sink_run_without_its_vectors(tmp_path, drop):
    with pytest.raises(MeasurementError, match=re.escape(drop)):
        sink_terms(sink_raw(tmp_path, drop=drop), FULL_SCALE, 0.0)


def test_fit_refuses_the_channel_pulse():
    with pytest.raises(MeasurementError, match="channel_pulse"):
        fit_blocks({**{name: None for name in BLOCK_DECKS}, "channel_pulse": None}, {"vdd": 1.8})
    with pytest.raises(MeasurementError, match="bridge"):
        fit_blocks({name: None for name in BLOCK_DECKS if name != "bridge"}, {"vdd": 1.8})


class Stop(Exception):
    pass


class Recorder:
    """Stands in for the simulator: notes each deck run and each raw file read, and stops at the channel pulse."""

    def __init__(self, folder):
        self.folder = folder
        self.events = []

    def run(self, source, name=None, cells=True, replace=None):
        name = name or Path(source).stem
        self.events.append(("run", name, (self.folder / "fit.spice").is_file()))
        if name == "channel_pulse":
            raise Stop

    def raw(self, name):
        self.events.append(("raw", name))
        return f"raw of {name}"


def test_fit_inputs_are_the_block_decks_alone(tmp_path, monkeypatch):
    seen = {}

    def fit_stub(raws, supplies):
        seen.update(raws)
        return {"values": {"gain": 0.01, "kcath": 1.0, "kanod": 1.0}, "inl": np.zeros(64), "levels": None,
                "shape": None, "knee": (None, None, None), "bridge_charge": None}

    def model_stub(simulator, corner, supplies, values, inl):
        (simulator.folder / "fit.spice").write_text(parameter_card(corner, supplies, values, inl))

    monkeypatch.setattr(modelbench, "fit_blocks", fit_stub)
    monkeypatch.setattr(modelbench, "model_pulse", model_stub)
    recorder = Recorder(tmp_path)
    with pytest.raises(Stop):
        modelbench.full_bench(recorder, "tt", {"vdd": 1.8, "vhv": 9.5, "vls": 5.0}, 1, Report())

    # The fit saw the block decks' raw files and nothing else, and its card was written before the
    # channel pulse ran.
    assert seen == {name: f"raw of {name}" for name in BLOCK_DECKS}
    assert [event for event in recorder.events if event[0] == "raw"] == [("raw", name) for name in BLOCK_DECKS]
    assert recorder.events[-1] == ("run", "channel_pulse", True)
    assert [event[1] for event in recorder.events if event[0] == "run"] == [*BLOCK_DECKS, "channel_pulse"]
