import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wistim.netlist import NetlistError
from wistim.routed import read_library, read_verilog, subcircuit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TINY = CASES / "routed_tiny.v"
# The case ends in .txt, because git ignores .spef files as build products.
TINY_SPEF = CASES / "routed_tiny.spef.txt"
CELLS = CASES / "routed_cells.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TINY_CELLS = [
    "x_2_ d_1 d_0 VGND VGND VPWR VPWR _1_ sky130_fd_sc_hd__nand2_1",
    "xstate_0__DFF_PN0_ clk _1_ rst_n VGND VGND VPWR VPWR state_0 sky130_fd_sc_hd__dfrtp_1",
    "x_3_ state_0 VGND VGND VPWR VPWR q_0 sky130_fd_sc_hd__inv_1",
    "x_4_ VGND VGND VPWR VPWR q_1 _4__LO_open sky130_fd_sc_hd__conb_1",
    "xFILLER_0_5 VGND VGND VPWR VPWR sky130_fd_sc_hd__decap_3",
]
TINY_CAPACITORS = {"clk": 4.0, "rst_n": 1.8, "d_1": 1.1, "d_0": 0.9, "q_1": 0.7, "q_0": 3.0, "_1_": 1.2, "state_0": 2.5}


def convert(command, tmp_path, verilog=TINY, spef=TINY_SPEF, library=CELLS, *extra):
    out = tmp_path / "routed" / "tiny.spice"
    done = command("routed", "--verilog", verilog, "--spef", spef, "--library", library, "--out", out, *extra)
    return done, out


# KNOWN NETLIST

def test_tiny_netlist_gives_known_cells_and_capacitors(command, tmp_path):
    done, out = convert(command, tmp_path)
    assert done.code == 0, done.stderr
    assert "5 cells (2 without devices dropped)" in done.stdout
    lines = out.read_text().splitlines()

    assert lines[0] == ".subckt tiny clk rst_n d_1 d_0 q_1 q_0 VPWR VGND"
    assert lines[-1] == ".ends"
    assert [line for line in lines if line.startswith("x")] == TINY_CELLS

    capacitors = [line.split() for line in lines if line.startswith("c")]
    assert [(words[1], words[2]) for words in capacitors] == [(node, "VGND") for node in TINY_CAPACITORS]
    for words in capacitors:
        assert words[0] == "c" + words[1]
        assert float(words[3].rstrip("f")) == pytest.approx(TINY_CAPACITORS[words[1]])


def test_port_order_follows_the_request(command, tmp_path):
    done, out = convert(command, tmp_path, TINY, TINY_SPEF, CELLS, "--ports", "q", "d", "rst_n", "clk")
    assert done.code == 0, done.stderr
    assert out.read_text().splitlines()[0] == ".subckt tiny q_1 q_0 d_1 d_0 rst_n clk VPWR VGND"


@pytest.mark.parametrize("ports", [["clk", "d", "q"], ["clk", "rst_n", "d", "q", "q"], ["clk", "rst_n", "d", "q", "busy"]])
def test_port_order_must_name_each_port_once(command, tmp_path, ports):
    done, out = convert(command, tmp_path, TINY, TINY_SPEF, CELLS, "--ports", *ports)
    assert done.code != 0
    assert "does not name the ports" in done.stderr
    assert not out.exists()


def test_kit_drops_only_cells_without_devices():
    library = read_library(KIT_CELLS)
    for name in ("fill_1", "fill_8", "tapvpwrvgnd_1"):
        assert library[f"sky130_fd_sc_hd__{name}"].devices == 0
    for name in ("decap_3", "decap_12", "conb_1", "dfrtp_1"):
        assert library[f"sky130_fd_sc_hd__{name}"].devices > 0
    assert library["sky130_fd_sc_hd__dfrtp_1"].ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


# INPUTS THAT MUST FAIL

def test_cell_missing_from_the_library_fails(command, tmp_path):
    done, out = convert(command, tmp_path, CASES / "routed_unknown_cell.v")
    assert done.code != 0
    assert "sky130_fd_sc_hd__clkinv_1, which the cell library lacks" in done.stderr
    assert not out.exists()


def cut_spef(tmp_path):
    path = tmp_path / "cut.spef"
    path.write_text(TINY_SPEF.read_text().rsplit("*END", 1)[0])
    return path


def spef_without_a_net(tmp_path):
    path = tmp_path / "short.spef"
    path.write_text(re.sub(r"\*D_NET \*2 .*?\*END\n", "", TINY_SPEF.read_text(), flags=re.S))
    return path


def spef_without_unit(tmp_path):
    path = tmp_path / "unitless.spef"
    path.write_text(TINY_SPEF.read_text().replace("*C_UNIT 1 PF\n", ""))
    return path


def empty_file(tmp_path):
    path = tmp_path / "empty.v"
    path.write_text("\n")
    return path


@pytest.mark.parametrize("verilog, spef, library, message", [
    (lambda _: CASES / "missing.v", lambda _: TINY_SPEF, lambda _: CELLS, "cannot read the routed netlist"),
    (lambda _: TINY, lambda _: CASES / "missing.spef", lambda _: CELLS, "cannot read the parasitics"),
    (lambda _: TINY, lambda _: TINY_SPEF, lambda _: CASES / "missing.spice", "cannot read the cell library"),
    (lambda _: CASES / "routed_cut.v", lambda _: TINY_SPEF, lambda _: CELLS, "ends before its endmodule"),
    (empty_file, lambda _: TINY_SPEF, lambda _: CELLS, "is empty"),
    (lambda _: TINY, cut_spef, lambda _: CELLS, "has no *END"),
    (lambda _: TINY, spef_without_a_net, lambda _: CELLS, "lack the routed nets state[0]"),
    (lambda _: TINY, spef_without_unit, lambda _: CELLS, "no readable *C_UNIT"),
], ids=["no netlist", "no parasitics", "no library", "cut netlist", "empty netlist", "cut parasitics",
        "net without parasitics", "parasitics without unit"])
def test_bad_input_fails(command, tmp_path, verilog, spef, library, message):
    done, out = convert(command, tmp_path, verilog(tmp_path), spef(tmp_path), library(tmp_path))
    assert done.code != 0
    assert message in done.stderr
    assert done.stdout == ""
    assert not out.exists()


def test_nets_that_meet_in_one_spice_node_fail(tmp_path):
    verilog = tmp_path / "clash.v"
    verilog.write_text(TINY.read_text().replace("wire _1_;", "wire state_0;").replace("_1_", "state_0"))
    with pytest.raises(NetlistError, match="both become the SPICE node state_0"):
        subcircuit(read_verilog(verilog), read_library(CELLS), {})


# FLOW BENCH ON A FINISHED BUILD

SLACKS = ("setup_slack_slow_ns = 795.159\n"
          "hold_slack_slow_ns = 0.437\n"
          "setup_slack_fast_ns = 798.212\n"
          "hold_slack_fast_ns = 0.109\n")
BUILD = {
    "6_final.v": TINY.read_text(),
    "6_final.spef": TINY_SPEF.read_text(),
    "final_sta.log": "Startpoint: rst_n\n" + SLACKS,
    "5_2_route.json": '{"detailedroute__route__drc_errors": 0}',
    "5_route_drc.rpt": "",
}


def judge(folder):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py"), "--judge", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_flow_bench_reads_a_finished_build(tmp_path):
    for name, text in BUILD.items():
        (tmp_path / name).write_text(text)
    done = judge(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == SLACKS + "route_violations = 0\n"


@pytest.mark.parametrize("name, text", [
    ("6_final.v", None), ("6_final.spef", ""), ("final_sta.log", None), ("final_sta.log", ""),
    ("final_sta.log", SLACKS.replace("0.437", "unknown")), ("5_2_route.json", None), ("5_2_route.json", "{"),
    ("5_route_drc.rpt", None),
])
def test_flow_bench_fails_on_a_missing_or_garbled_report(tmp_path, name, text):
    for other, content in BUILD.items():
        (tmp_path / other).write_text(content)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    done = judge(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("flow: ")
