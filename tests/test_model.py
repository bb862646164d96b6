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

* Ports: vhv e1 e2 sn vss cath anod ls1 ls2 dump dis
vfull sfull 0 3
nfull vhv a1 b1 sfull 0 on off on off off off plain code=63
vzero szero 0 3
nzero vhv a2 b2 szero 0 on off on off off off plain code=0
vknee sknee 0 0.15
nknee vhv a3 b3 sknee 0 on off on off off off plain code=63
vanod sanod 0 3
nanod vhv a4 b4 sanod 0 off on off on off off anodic code=63
vout sout 0 4
nout vhv a5 b5 sout 0 on off on off off off leaky code=63
vleak sleak 0 4
nleak vhv a6 b6 sleak 0 on off on off off off leaky code=0
vidle sidle 0 3
nidle vhv a7 b7 sidle 0 off off off off off off plain code=63
ve2 e2 0 9.4
nswitch vhv a8 e2 s8 0 on off on off off off plain code=0
vdis e1 0 1.0
ndis vhv e1 b9 s9 0 off off off off off on plain code=0

* Low-side switch, code 0, so only the switch carries current: triode with the sink node at 0.3 V and
* E1 35 mV above it; saturation with the sink node at 2.4 V and E1 at 6 V (E2 on the sink node in
* both, so its diode carries nothing); ls2 off with E2 0.6 V below the sink node, so only its
* drain-well diode conducts.
vtri etri 0 0.335
vtris stri 0 0.3
ntri vhv etri stri stri 0 off off on off off off switch code=0
vsat esat 0 6
vsats ssat 0 2.4
nsat vhv esat ssat ssat 0 off off on off off off switch code=0
vdiode ediode 0 1.9
vdiodes sdiode 0 2.5
ndiode vhv a12 ediode sdiode 0 off off off off off off switch code=0
* Dump alone, full scale, sink node held at 2.3 V.
vdump sdump 0 2.3
ndump vhv a13 b13 sdump 0 off off off off on off switch code=63

.model plain wistim_model vth=0.9 vknee=0.15 nknee=1 rhs2=50 rdis=1000
.model anodic wistim_model vth=0.9 kanod=1.02
.model leaky wistim_model vth=0.9 gout=1e-6 vref=3
.model switch wistim_model vth=0.9 rls1=20 vcasc1=2.8 acasc1=10 isd2=1e-14 vtd2=0.03 rsd2=1e-3 vcascd=2.6 acascd=10
.control
pre_osdi {osdi}
op
"""
NAMES = ("vfull", "vzero", "vknee", "vanod", "vout", "vleak", "vidle", "ve2", "vdis", "vtri", "vsat", "vdiode", "vdump")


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
    # An operating point that only gmin or source stepping, or a transient, reaches is no known answer.
    assert "failed" not in done.stdout + done.stderr, done.stdout + done.stderr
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


def test_output_conductance_scales_with_the_code(model_currents):
    # The same 1 uS at code 0 adds nothing, so code 0 sinks nothing away from the reference.
    assert abs(model_currents["vleak"]) < 1e-10


def test_low_side_triode_floor(model_currents):
    # 35 mV over 20 Ohm, with the cascode's limit of (2.5 V / 10)^2 = 62.5 mA far above it; the held
    # electrode's source gives the current out.
    assert model_currents["vtri"] == pytest.approx(0.035 / 20, rel=1e-5)


def test_low_side_cascode(model_currents):
    # (2.8 - 2.4)^2 / 10^2 = 1.6 mA, with the triode's 3.6 V / 20 Ohm far above it.
    assert model_currents["vsat"] == pytest.approx(1.6e-3, rel=1e-5)


def test_drain_well_diode(model_currents):
    # 10 fA e^(0.6 / 0.03) into the held E2, whose source takes it in; 1 mOhm in series moves it by 2e-7.
    assert model_currents["vdiode"] == pytest.approx(-1e-14 * np.expm1(0.6 / 0.03), rel=1e-5)


def test_dump_holds_the_sink_node(model_currents):
    # The sink's full scale less the dump's (2.6 - 2.3)^2 / 10^2 = 0.9 mA leaves the held source.
    assert model_currents["vdump"] == pytest.approx(FULL - 0.9e-3, rel=1e-5)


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
    # Mid-phase drops of the case: VHV 9.5 V, E1 9.3 V in the anodic phase, E2 9.3 V in the cathodic.
    assert terms["rhs2"] == pytest.approx(0.2 / (cathodic * FULL_SCALE), rel=1e-4)
    assert terms["rhs1"] == pytest.approx(0.2 / (anodic * FULL_SCALE), rel=1e-4)
    # The low-side switches come from their own deck.
    assert "rls1" not in terms and "rls2" not in terms


LOW_SIDE = {"ifull": FULL, "ione": 25e-6, "tc_drop": 0.035, "ta_drop": 0.036, "fc_sn": 2.4, "oc_sn": 2.74,
            "fa_sn": 2.41, "oa_sn": 2.75, "fd_sn": 2.2, "od_sn": 2.6}
DIODE_CURRENTS = (1e-6, 1e-5, 1e-4, 1e-3)


def low_side_raw(folder, values=None, diodes=((1e-14, 0.03, 20.0), (2e-14, 0.029, 30.0)), drop=None):
    """An operating point of the low-side deck, its vectors as ngspice names them; each diode drawn from
    its saturation current, n kT/q and series resistance at four currents."""
    vectors = {"v(vhv)": 9.5}
    vectors.update(values or LOW_SIDE)
    for switch, (scale, thermal, resistance) in zip((1, 2), diodes):
        for point, current in enumerate(DIODE_CURRENTS, 1):
            vectors[f"u{switch}{point}"] = thermal * np.log(current / scale) + current * resistance
            vectors[f"d{switch}{point}"] = current
    if drop:
        vectors.pop(drop)
    path = folder / "low_side.raw"
    write_raw(path, {name: np.array([value]) for name, value in vectors.items()})
    return read_raw(path)


def test_low_side_terms(tmp_path):
    terms = modelbench.low_side_terms(low_side_raw(tmp_path))
    assert terms["rls1"] == pytest.approx(0.035 / FULL, rel=1e-9)
    assert terms["rls2"] == pytest.approx(0.036 / FULL, rel=1e-9)
    # 2.4 V at full scale and 2.74 V at 25 uA: a = 0.34 / (sqrt(FULL) - 0.005), V0 = 2.4 + a sqrt(FULL).
    slope = 0.34 / (np.sqrt(FULL) - np.sqrt(25e-6))
    assert terms["acasc1"] == pytest.approx(slope, rel=1e-9)
    assert terms["vcasc1"] == pytest.approx(2.4 + slope * np.sqrt(FULL), rel=1e-9)
    assert terms["vcasc2"] == pytest.approx(2.41 + slope * np.sqrt(FULL), rel=1e-9)
    dump = 0.4 / (np.sqrt(FULL) - np.sqrt(25e-6))
    assert terms["acascd"] == pytest.approx(dump, rel=1e-9)
    assert terms["vcascd"] == pytest.approx(2.2 + dump * np.sqrt(FULL), rel=1e-9)
    assert terms["isd1"] == pytest.approx(1e-14, rel=1e-9)
    assert terms["vtd1"] == pytest.approx(0.03, rel=1e-9)
    assert terms["rsd1"] == pytest.approx(20.0, rel=1e-9)
    assert terms["isd2"] == pytest.approx(2e-14, rel=1e-9)
    assert terms["vtd2"] == pytest.approx(0.029, rel=1e-9)
    assert terms["rsd2"] == pytest.approx(30.0, rel=1e-9)


@pytest.mark.parametrize("change", [{"oc_sn": 2.3}, {"ione": 2e-3}, {"tc_drop": -0.01}])
def test_low_side_points_that_identify_nothing(tmp_path, change):
    # A sink node that rises with the current, a code-1 current above full scale, a drop against the current.
    with pytest.raises(fit.FitError):
        modelbench.low_side_terms(low_side_raw(tmp_path, {**LOW_SIDE, **change}))


@pytest.mark.parametrize("diodes", [((1e-14, 0.03, -20.0), (2e-14, 0.029, 30.0)),
                                    ((1e-14, -0.03, 20.0), (2e-14, 0.029, 30.0))])
def test_low_side_diode_that_is_no_junction(tmp_path, diodes):
    # A drop that falls as the current rises, or a series resistance below zero.
    with pytest.raises(fit.FitError):
        modelbench.low_side_terms(low_side_raw(tmp_path, diodes=diodes))


def test_low_side_diode_off_its_curve(tmp_path):
    raw = low_side_raw(tmp_path)
    vectors = {name: raw[name] for name in raw.names}
    vectors["u13"] = vectors["u13"] + 0.01
    write_raw(tmp_path / "bent.raw", vectors)
    with pytest.raises(fit.FitError, match="off the junction"):
        modelbench.low_side_terms(read_raw(tmp_path / "bent.raw"))


def test_low_side_run_without_its_vectors(tmp_path):
    with pytest.raises(MeasurementError, match="u22"):
        modelbench.low_side_terms(low_side_raw(tmp_path, drop="u22"))


def test_bridge_gain_leaves_out_the_preclose(tmp_path):
    # 10 uA through the electrode in the anodic direction inside the anodic pre-close (67 to 68 us), 0.79 us
    # of it at full current, adds 7.9 pC to the anodic charge and nothing to kanod, which the model's
    # diodes would count twice.
    raw = bridge_raw(tmp_path)
    vectors = {name: raw[name] for name in raw.names}
    time = vectors["time"]
    vectors["i(vel)"] = vectors["i(vel)"] + np.interp(time, [67.1 * US, 67.11 * US, 67.89 * US, 67.9 * US],
                                                      [0, 10e-6, 10e-6, 0])
    write_raw(tmp_path / "preclose.raw", vectors)
    terms, charge = bridge_terms(read_raw(tmp_path / "preclose.raw"))
    plain, plain_charge = bridge_terms(bridge_raw(tmp_path))
    assert charge["anodic"] - plain_charge["anodic"] == pytest.approx(7.9e-12, rel=1e-6)
    assert terms["kanod"] == pytest.approx(plain["kanod"], rel=1e-9)
    assert terms["kcath"] == pytest.approx(plain["kcath"], rel=1e-12)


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
    with pytest.raises(MeasurementError, match="i\\(vbench\\)"):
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


# HELD-OUT PULSES

def pwl_points(text, width_us):
    """Each source's PWL corners of a control-line include, with {expressions} of w and vdd evaluated."""
    text = re.sub(r"\n\+", " ", text)
    sources = {}
    for match in re.finditer(r"^(v\w+) \w+ 0 pwl\((.*)\)$", text, re.MULTILINE):
        tokens = re.findall(r"\{[^}]*\}|\S+", match[2])
        values = []
        for token in tokens:
            expression = token.strip("{}")
            expression = re.sub(r"(\d+(?:\.\d+)?)u\b", r"(\1e-6)", expression)
            values.append(eval(expression, {"__builtins__": {}}, {"w": width_us * 1e-6, "vdd": 1.8}))
        sources[match[1]] = np.array(values)
    return sources


def test_any_width_lines_at_width_50_are_the_pulse_lines():
    fixed = pwl_points((ROOT / "bench/include/pulse_lines.spice").read_text(), 50)
    any_width = pwl_points((ROOT / "bench/include/pulse_lines_any.spice").read_text(), 50)
    assert sorted(fixed) == sorted(any_width) and len(fixed) == 7
    for name, points in fixed.items():
        assert any_width[name] == pytest.approx(points, rel=1e-12, abs=1e-18), name


@pytest.mark.parametrize("deck", ["bench/channel_pulse.sp", "bench/model_pulse.sp"])
def test_held_out_lines_change_each_deck_once(tmp_path, deck):
    simulator = Simulator(ROOT, tmp_path, header="header.spice", netlist="cells.spice", program="true")
    simulator.run(deck, replace=modelbench.held_out_lines(ROOT, 127, 5600), cells=deck.endswith("channel_pulse.sp"))
    text = (tmp_path / Path(deck).name).read_text()
    assert ".param width=127\n.include " + str(ROOT) + "/bench/include/pulse_lines_any.spice" in text
    assert ".param resistance=5600\n.include " + str(ROOT) + "/bench/include/electrode_any.spice" in text
    assert re.search(r"^tran 50n 284u$", text, re.MULTILINE)
    assert "pulse_lines.spice" not in text and "electrode.spice" not in text


@pytest.mark.parametrize("width, resistance", [(0, 3000), (128, 3000), (50, 0)])
def test_held_out_pulse_outside_the_sequencer(width, resistance):
    with pytest.raises(MeasurementError):
        modelbench.held_out_lines(ROOT, width, resistance)
