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
    path = tmp_path / f"stress_{order}.raw"
    write_raw(path, make_cases.stress(order))
    found, rated, unrated = stress.peaks(read_raw(path), deck_devices())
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


def test_peaks_in_small_chunks(tmp_path, monkeypatch):
    path = tmp_path / "stress.raw"
    write_raw(path, make_cases.stress("second"))
    raw = read_raw(path)
    whole = stress.peaks(raw, deck_devices())[0]
    monkeypatch.setattr(stress, "CHUNK", 1)
    assert stress.peaks(raw, deck_devices())[0] == whole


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
    assert "vgs5_v peak: xdut.xhb.xmhs1 (sky130_fd_pr__pfet_g5v0d10v5, g to s) at 20 us" in outcome.notes
    assert "v18_v peak: xdut.xdac.xu2.xmsw (sky130_fd_pr__pfet_01v8, g to b) at 80 us" in outcome.notes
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
            candidates["vgs5_v"][name] = np.max(np.abs(gate - source))
            candidates["vd5_v"][name] = max(np.max(np.abs(drain - source)), np.max(np.abs(drain - body)))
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
