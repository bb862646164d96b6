import dataclasses
import shutil
import subprocess

import numpy as np
import pytest

import make_cases
from make_cases import CASES, US
from wistim import MeasurementError, stress
from wistim.netlist import NetlistError, flatten, read_netlist
from wistim.raw import read_raw, write_raw

DEVICES = {
    "xdut.xhb.xmhs1": ("sky130_fd_pr__pfet_g5v0d10v5", ("e1", "xdut.gp1", "vhv", "vhv")),
    "xdut.xhb.xmhs2": ("sky130_fd_pr__pfet_g5v0d10v5", ("e2", "xdut.gp2", "vhv", "vhv")),
    "xdut.xhb.xmls1": ("sky130_fd_pr__nfet_g5v0d10v5", ("e1", "xdut.gn1", "xdut.sink", "0")),
    "xdut.xhb.xmls2": ("sky130_fd_pr__nfet_g5v0d10v5", ("e2", "xdut.gn2", "xdut.sink", "gnd")),
    "xdut.xdac.xu1.xmsrc": ("sky130_fd_pr__pfet_01v8", ("xdut.xdac.xu1.mid", "bias", "vdd", "vdd")),
    "xdut.xdac.xu1.xmsw": ("sky130_fd_pr__pfet_01v8", ("xdut.diode", "xdut.xdac.xu1.sel", "xdut.xdac.xu1.mid", "vdd")),
    "xdut.xdac.xu1.xrsel": ("sky130_fd_pr__res_xhigh_po_0p35", ("xdut.xdac.xu1.sel", "0", "vdd")),
    "xdut.xdac.xu2.xmsrc": ("sky130_fd_pr__pfet_01v8", ("xdut.xdac.xu2.mid", "bias", "vdd", "vdd")),
    "xdut.xdac.xu2.xmsw": ("sky130_fd_pr__pfet_01v8", ("xdut.diode", "xdut.xdac.xu2.sel", "xdut.xdac.xu2.mid", "vdd")),
    "xdut.xdac.xu2.xrsel": ("sky130_fd_pr__res_xhigh_po_0p35", ("xdut.xdac.xu2.sel", "0", "vdd")),
}


def deck_devices():
    return flatten(read_netlist([CASES / "stress_deck.sp"]))


def swapped(devices, names=None):
    """The devices with drain and source written the other way round."""
    return [dataclasses.replace(device, nets=(device.nets[2], device.nets[1], device.nets[0], device.nets[3]))
            if len(device.nets) == 4 and (names is None or device.name in names) else device
            for device in devices]


def case_raw(tmp_path, order):
    path = tmp_path / f"stress_{order}.raw"
    write_raw(path, make_cases.stress(order))
    return read_raw(path)


def peaks_of(raw, devices):
    return {peak.figure: peak for peak in stress.peaks(raw, devices)[0]}


# NETLIST

def test_flattened_names():
    devices = deck_devices()
    assert {device.name: (device.model, device.nets) for device in devices} == DEVICES
    assert devices[0].source.endswith("stress_cells.spice:8")


@pytest.mark.parametrize("deck, message", [
    ("stress_undefined.sp", r"not defined in the netlist: level_shift_high \(\S*stress_undefined.sp:4\)"),
    ("stress_ports.sp", r"stress_ports.sp:3: xdut has 4 nodes, but channel has 5 ports"),
    ("stress_include.sp", r"stress_include.sp:2: .include file stress_cells_missing.spice not found"),
    ("stress_unclosed.sp", r"stress_unclosed.sp:2: .subckt open has no .ends"),
])
def test_broken_netlists(deck, message):
    with pytest.raises(NetlistError, match=message):
        flatten(read_netlist([CASES / deck]))


def test_missing_netlist():
    with pytest.raises(NetlistError, match=r"absent.sp: cannot read"):
        read_netlist([CASES / "absent.sp"])


# PEAKS

@pytest.mark.parametrize("order", ["first", "second"])
def test_peaks_both_orders(tmp_path, order):
    found, rated, unrated = stress.peaks(case_raw(tmp_path, order), deck_devices())
    assert len(rated["5v"]) == 4 and len(rated["1v8"]) == 4
    assert unrated == {"sky130_fd_pr__res_xhigh_po_0p35": 2}
    peaks = {peak.figure: peak for peak in found}
    for figure, (value, device, at) in make_cases.STRESS_PEAKS[order].items():
        assert peaks[figure].value == pytest.approx(value, abs=1e-9), figure
        assert peaks[figure].device == device, figure
        assert peaks[figure].time == pytest.approx(at * US, abs=1e-12), figure
    assert peaks["vgs5_v"].terminals == "g to s"
    assert peaks["vd5_v"].terminals == "d to b"
    assert peaks["v18_v"].terminals == "g to b"


@pytest.mark.parametrize("devices", [1, 3])
def test_peaks_in_small_chunks(tmp_path, monkeypatch, devices):
    raw = case_raw(tmp_path, "second")
    whole = stress.peaks(raw, deck_devices())[0]
    monkeypatch.setattr(stress, "CHUNK", devices * raw.points)
    assert stress.peaks(raw, deck_devices())[0] == whole


# SOURCE BY POTENTIAL

@pytest.mark.parametrize("order", ["first", "second", "source", "body"])
def test_drain_and_source_swapped(tmp_path, order):
    raw = case_raw(tmp_path, order)
    written = peaks_of(raw, deck_devices())
    turned = peaks_of(raw, swapped(deck_devices()))
    flip = {"d": "s", "s": "d", "g": "g", "b": "b"}

    def named(peak):
        return set(zip(peak.terminals.split(" to "), peak.nets.split(" to ")))

    for figure, peak in written.items():
        other = turned[figure]
        assert (other.value, other.device, other.time) == (peak.value, peak.device, peak.time), figure
        assert named(other) == {(flip[terminal], net) for terminal, net in named(peak)}, figure


def test_gate_to_lower_terminal(tmp_path):
    peaks = peaks_of(case_raw(tmp_path, "source"), deck_devices())
    # xmls2's netlist source 5.76 V above its gate and drain at 50 us is no gate stress.
    assert peaks["vgs5_v"].value == pytest.approx(5.6, abs=1e-9)
    assert peaks["vgs5_v"].device == "xdut.xhb.xmls1"
    assert peaks["vgs5_v"].time == pytest.approx(30 * US, abs=1e-12)
    assert (peaks["vgs5_v"].terminals, peaks["vgs5_v"].nets) == ("g to d", "xdut.gn1 to e1")


def test_source_above_body(tmp_path):
    devices = swapped(deck_devices(), {"xdut.xhb.xmls1"})
    assert next(device for device in devices if device.name == "xdut.xhb.xmls1").nets[2] == "e1"
    peak = peaks_of(case_raw(tmp_path, "body"), devices)["vd5_v"]
    assert peak.value == pytest.approx(10.6, abs=1e-9)
    assert (peak.device, peak.terminals, peak.nets) == ("xdut.xhb.xmls1", "s to b", "e1 to 0")
    assert peak.time == pytest.approx(60 * US, abs=1e-12)


def test_pfet_source_is_higher(tmp_path):
    # E2 at 10.7 V over gp2 at 5.0 V, while xmhs2's netlist source stays at VHV.
    vectors = make_cases.stress("body")
    vectors["v(e2)"] = np.where(np.isclose(vectors["time"], 70 * US), 10.7, vectors["v(e2)"])
    path = tmp_path / "pfet.raw"
    write_raw(path, vectors)
    peak = peaks_of(read_raw(path), deck_devices())["vgs5_v"]
    assert peak.value == pytest.approx(5.7, abs=1e-9)
    assert (peak.device, peak.terminals, peak.nets) == ("xdut.xhb.xmhs2", "g to d", "xdut.gp2 to e2")


def test_unknown_polarity(tmp_path):
    devices = [dataclasses.replace(device, model="sky130_fd_pr__xfet_g5v0d10v5")
               if device.name == "xdut.xhb.xmls2" else device for device in deck_devices()]
    with pytest.raises(MeasurementError, match=r"stress_cells.spice:\d+: xdut.xhb.xmls2 "
                                               r"\(sky130_fd_pr__xfet_g5v0d10v5\) is neither an nfet nor a pfet"):
        stress.peaks(case_raw(tmp_path, "first"), devices)


def test_missing_net(tmp_path):
    vectors = make_cases.stress("first")
    del vectors["v(xdut.xdac.xu1.mid)"]
    path = tmp_path / "partial.raw"
    write_raw(path, vectors)
    with pytest.raises(MeasurementError, match=r"partial.raw: no vector for 1 device nets: "
                                               r"xdut.xdac.xu1.mid \(of xdut.xdac.xu1.xmsrc\)"):
        stress.peaks(read_raw(path), deck_devices())


def test_command_line(command, tmp_path):
    path = tmp_path / "stress.raw"
    write_raw(path, make_cases.stress("first"))
    outcome = command("stress", "--raw", path, "--netlist", CASES / "stress_deck.sp")
    assert outcome.code == 0, outcome.stderr
    assert outcome.figures == pytest.approx({"vgs5_v": 5.3, "vd5_v": 10.2, "v18_v": 1.95}, abs=1e-9)
    assert "vgs5_v peak: xdut.xhb.xmhs1 (sky130_fd_pr__pfet_g5v0d10v5, g to s, xdut.gp1 to vhv) at 20 us" \
        in outcome.notes
    assert "v18_v peak: xdut.xdac.xu2.xmsw (sky130_fd_pr__pfet_01v8, g to b, xdut.xdac.xu2.sel to vdd) at 80 us" \
        in outcome.notes
    assert "not rated: 2 x sky130_fd_pr__res_xhigh_po_0p35" in outcome.notes

    outcome = command("stress", "--raw", path, "--netlist", CASES / "stress_undefined.sp")
    assert outcome.code != 0 and "level_shift_high" in outcome.stderr
    outcome = command("stress", "--raw", tmp_path / "absent.raw", "--netlist", CASES / "stress_deck.sp")
    assert outcome.code != 0 and "absent.raw" in outcome.stderr


# NGSPICE NAMES

def test_ngspice_flat_names(command, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so its flat names cannot be checked"
    deck = CASES / "stress_ngspice.sp"
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    raw = read_raw(tmp_path / "stress_ngspice.raw")
    devices = flatten(read_netlist([deck]))
    found = {peak.figure: peak for peak in stress.peaks(raw, devices)[0]}

    # The same peaks, from the nets written out by hand.
    def voltage(net):
        return raw[f"v({net})"]

    candidates = {"vgs5_v": {}, "vd5_v": {}, "v18_v": {}}
    for name, (model, nets) in DEVICES.items():
        drain, gate, source, body = map(voltage, nets) if len(nets) == 4 else (None,) * 4
        if "g5v0d10v5" in model:
            channel = np.maximum(drain, source) if "pfet" in model else np.minimum(drain, source)
            candidates["vgs5_v"][name] = np.max(np.abs(gate - channel))
            candidates["vd5_v"][name] = max(np.max(np.abs(one - other))
                                            for one, other in ((drain, source), (drain, body), (source, body)))
        elif "01v8" in model:
            terminals = [drain, gate, source, body]
            candidates["v18_v"][name] = max(np.max(np.abs(one - other)) for index, one in enumerate(terminals)
                                            for other in terminals[index + 1:])
    for figure, values in candidates.items():
        worst = max(values, key=values.get)
        assert found[figure].device == worst
        assert found[figure].value == pytest.approx(values[worst], rel=1e-12)
    # Ve1 takes E1 to 9.9 V at 3 us over the grounded body of xmls1.
    assert found["vd5_v"].value == pytest.approx(9.9, rel=1e-9)
    assert found["vd5_v"].device == "xdut.xhb.xmls1"

    outcome = command("stress", "--raw", tmp_path / "stress_ngspice.raw", "--netlist", deck)
    assert outcome.code == 0, outcome.stderr
    assert set(outcome.figures) == {"vgs5_v", "vd5_v", "v18_v"}
