import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wistim_sequencer.sv"
COSIM = ROOT / "rtl" / "wistim_cosim.sv"
BENCH_DIR = ROOT / "tests" / "rtl"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
FLOW_SCRIPT = ROOT / "scripts" / "flow.py"
DECK = ROOT / "bench" / "blocks" / "sequencer_cosim.sp"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def figure(text, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    assert len(values) == 1, f"expected one '{name} = ...' line in:\n{text}"
    return float(values[0])


def simulate(bench, folder, rtl=RTL, warmup=None):
    image = folder / f"{bench}.vvp"
    options = [f"-P{bench}.WARMUP_CYCLES={warmup}"] if warmup is not None else []
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", *options, "-o", str(image),
                            str(rtl), str(BENCH_DIR / f"{bench}.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    assert build.stderr == "", build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def verdict(text):
    lines = re.findall(r"^(PASS|FAIL)\b.*$", text, re.MULTILINE)
    assert len(lines) == 1, f"expected one PASS or FAIL line in:\n{text}"
    return lines[0]


def planted(tmp_path, original, replacement):
    source = RTL.read_text()
    assert source.count(original) == 1, f"pattern not found once in the RTL: {original}"
    copy = tmp_path / "wistim_sequencer_planted.sv"
    copy.write_text(source.replace(original, replacement))
    return copy


# RTL

def test_rtl_compiles_without_warnings(tmp_path):
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "wistim_cosim",
                            "-o", str(tmp_path / "cosim.vvp"), str(COSIM), str(RTL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    assert build.stderr == ""


# ICARUS BENCHES

def test_reference_model_bench(tmp_path):
    out = simulate("tb_sequencer_check", tmp_path)
    assert verdict(out) == "PASS", out
    assert figure(out, "failures") == 0
    assert figure(out, "pulses") >= 600
    assert figure(out, "cycles_compared") > 50000
    assert "coverage miss" not in out


@pytest.mark.parametrize("warmup", [1, 5])
def test_other_warmup_lengths(tmp_path, warmup):
    out = simulate("tb_sequencer_check", tmp_path, warmup=warmup)
    assert verdict(out) == "PASS", out
    assert figure(out, "failures") == 0
    out = simulate("tb_sequencer_reset_sweep", tmp_path, warmup=warmup)
    assert verdict(out) == "PASS", out
    assert figure(out, "least_dis_holdoff_ns") >= 1000


def test_reset_leaves_no_unknown_output(tmp_path):
    out = simulate("tb_sequencer_reset", tmp_path)
    assert verdict(out) == "PASS", out
    assert figure(out, "unknown_outputs") == 0
    assert figure(out, "unknown_registers") == 0
    assert figure(out, "not_idle") == 0
    assert figure(out, "missed") == 0
    assert figure(out, "checks") == 17
    assert "82 output bits unknown" in out
    assert "power-up, right after reset: all outputs and every register but reset_held known" in out
    assert "voltage cathodic, right after reset: all outputs and registers known" in out
    assert "voltage anodic pre-close, right after reset: all outputs and registers known" in out


def test_reset_at_every_cycle_of_a_pulse(tmp_path):
    out = simulate("tb_sequencer_reset_sweep", tmp_path)
    assert verdict(out) == "PASS", out
    assert figure(out, "failures") == 0
    assert figure(out, "runs") == 1200
    assert figure(out, "held_runs") == 450
    assert figure(out, "voltage_runs") == 600
    assert figure(out, "pass_falls") > 0
    assert figure(out, "least_dis_holdoff_ns") >= 1000


def test_reference_model_covers_voltage_mode(tmp_path):
    out = simulate("tb_sequencer_check", tmp_path)
    assert verdict(out) == "PASS", out
    counts = dict(re.findall(r"(voltage|to_voltage|to_current|mode_moved|reset_in_voltage|voltage_width1|"
                             r"voltage_width127|voltage_gap0) (\d+)", out))
    assert len(counts) == 8, out
    for name, hits in counts.items():
        assert int(hits) >= 3, name


def test_code_after_reset_and_lowered_limit(tmp_path):
    out = simulate("tb_sequencer_code", tmp_path)
    assert verdict(out) == "PASS", out
    assert figure(out, "failures") == 0
    assert figure(out, "checks") == 10


# PLANTED BUGS MUST BE CAUGHT

def test_bench_catches_dis_one_edge_early(tmp_path):
    rtl = planted(tmp_path, "dis <= (reset_held || reset_done) && (step_next", "dis <= (step_next")
    out = simulate("tb_sequencer_reset_sweep", tmp_path, rtl)
    assert verdict(out).startswith("FAIL")
    assert figure(out, "least_dis_holdoff_ns") < 1000


def test_benches_catch_dis_held_low_through_reset(tmp_path):
    rtl = planted(tmp_path, "assign reset_fresh_n = rst_n | ~reset_fresh;", "assign reset_fresh_n = rst_n;")
    out = simulate("tb_sequencer_reset_sweep", tmp_path, rtl)
    assert verdict(out).startswith("FAIL")
    assert figure(out, "failures") == figure(out, "held_runs") > 0
    assert "dis not high on the second edge of a held reset" in out
    out = simulate("tb_sequencer_check", tmp_path, rtl)
    assert verdict(out).startswith("FAIL")
    assert figure(out, "failures") > 0


@pytest.mark.parametrize("register, line, replacement", [
    ("step", "      step            <= IDLE;\n", ""),
    ("mode_copy", "      mode_copy       <= 1'b0;\n", ""),
    ("count", "      count           <= 7'd0;\n", ""),
    ("width_copy", "      width_copy      <= 7'd0;\n", ""),
    ("trigger_sync", "trigger_sync <= 3'b111;", "trigger_sync <= trigger_sync;"),
])
def test_reset_test_catches_register_left_unreset(tmp_path, register, line, replacement):
    rtl = planted(tmp_path, line, replacement)
    out = simulate("tb_sequencer_reset", tmp_path, rtl)
    assert verdict(out).startswith("FAIL"), register
    assert figure(out, "unknown_registers") > 0, register


# The hold-off's clear taken from reset_held alone, which a reset from power-up leaves unknown.
def test_reset_test_catches_dis_unknown_after_power_up_reset(tmp_path):
    rtl = planted(tmp_path, "assign reset_fresh_n = rst_n | ~reset_fresh;", "assign reset_fresh_n = rst_n | reset_held;")
    out = simulate("tb_sequencer_reset", tmp_path, rtl)
    assert verdict(out).startswith("FAIL")
    assert figure(out, "unknown_outputs") == 1
    assert "power-up, right after reset: 1 unknown output bits" in out
    assert "power-up, two edges into reset: all outputs and registers known" in out


def test_reset_test_catches_output_left_unreset(tmp_path):
    rtl = planted(tmp_path, "      busy <= 1'b0;\n", "")
    out = simulate("tb_sequencer_reset", tmp_path, rtl)
    assert verdict(out).startswith("FAIL")
    assert figure(out, "unknown_outputs") > 0


@pytest.mark.parametrize("enable, messages", [
    ("1'b1", ["gated clock ran while idle"]),
    ("step != IDLE", ["gated clock missed an edge", "mismatch at"]),
], ids=["gate_open_in_idle", "trigger_lost_at_closed_gate"])
def test_bench_catches_clock_gate_slip(tmp_path, enable, messages):
    rtl = planted(tmp_path, ".enable   (trigger_rise || step != IDLE),", f".enable   ({enable}),")
    out = simulate("tb_sequencer_check", tmp_path, rtl)
    assert verdict(out).startswith("FAIL")
    for message in messages:
        assert message in out


def test_reset_benches_catch_voltage_controls_left_unreset(tmp_path):
    rtl = planted(tmp_path, "      {cv_en, pass2, ret1, pass1, ret2} <= 5'b0;\n", "")
    out = simulate("tb_sequencer_reset", tmp_path, rtl)
    assert verdict(out).startswith("FAIL")
    assert figure(out, "unknown_outputs") > 0
    out = simulate("tb_sequencer_reset_sweep", tmp_path, rtl)
    assert verdict(out).startswith("FAIL")
    assert "did not clear the voltage-mode controls at once" in out


# Each planted voltage-mode fault must show as mismatches against the reference model.
@pytest.mark.parametrize("original, replacement", [
    # the current mode's pre-close copied: return switch before the pass device (review finding V1)
    ("PRECLOSE_CATHODIC: voltage_controls = 5'b11000;", "PRECLOSE_CATHODIC: voltage_controls = 5'b10100;"),
    ("PRECLOSE_ANODIC:   voltage_controls = 5'b10010;", "PRECLOSE_ANODIC:   voltage_controls = 5'b10001;"),
    # pass device and return switch opened together
    ("RELEASE_CATHODIC:  voltage_controls = 5'b10100;", "RELEASE_CATHODIC:  voltage_controls = 5'b10000;"),
    # cv_en dropped in the interphase
    ("INTERPHASE:        voltage_controls = 5'b10000;", "INTERPHASE:        voltage_controls = 5'b00000;"),
    # the mode read from the pin during the pulse
    ("assign voltage = start ? mode : mode_copy;", "assign voltage = mode;"),
    # the current-mode lines left running in voltage mode
    ("<= voltage ? 6'b0 : current_controls;", "<= current_controls;"),
    # the voltage-mode lines running in current mode
    ("<= voltage ? voltage_controls : 5'b0;", "<= voltage_controls;"),
], ids=["ret1_before_pass2", "ret2_before_pass1", "pass2_with_ret1", "cv_en_gap", "mode_from_pin",
        "current_lines_in_voltage_mode", "voltage_lines_in_current_mode"])
def test_bench_catches_voltage_mode_faults(tmp_path, original, replacement):
    rtl = planted(tmp_path, original, replacement)
    out = simulate("tb_sequencer_check", tmp_path, rtl)
    assert verdict(out).startswith("FAIL")
    assert "mismatch at" in out
    assert figure(out, "failures") > 0


def test_bench_catches_short_interphase(tmp_path):
    rtl = planted(tmp_path, "gap > 5'd2 ? gap - 5'd2 : 5'd0", "gap > 5'd1 ? gap - 5'd1 : 5'd0")
    out = simulate("tb_sequencer_check", tmp_path, rtl)
    assert verdict(out).startswith("FAIL")
    assert figure(out, "failures") > 0


def test_bench_catches_phase_read_from_pin(tmp_path):
    rtl = planted(tmp_path, "count_next = width_copy - 7'd1;\n      end\n\n      CATHODIC",
                  "count_next = width - 7'd1;\n      end\n\n      CATHODIC")
    out = simulate("tb_sequencer_check", tmp_path, rtl)
    assert figure(out, "failures") > 0


def test_bench_catches_ramp_past_code_high(tmp_path):
    rtl = planted(tmp_path, "if (ramp && code < code_high)", "if (ramp && code <= code_high)")
    out = simulate("tb_sequencer_code", tmp_path, rtl)
    assert figure(out, "failures") > 0


# LOGIC BENCH SCRIPT

def load_script(path=SCRIPT):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_logic_bench_prints_two_figures(tmp_path):
    tool("iverilog")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "tb_sequencer_check.log").is_file()
    assert (tmp_path / "tb_sequencer_reset.log").is_file()


def test_logic_bench_fails_without_iverilog(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), IVERILOG="nokit-iverilog")
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "nokit-iverilog not found" in run.stderr
    assert "failures" not in run.stdout


@pytest.mark.parametrize("text", [
    "",
    "failures = \nPASS: done\n",
    "failures = 0\n",
    "failures = 0\nfailures = 0\nPASS: done\n",
    "failures = 3\nPASS: done\n",
    "failures = 0\nFAIL: time-out\n",
    "FAIL: time-out, the test did not finish\n",
])
def test_logic_bench_rejects_garbled_output(text):
    module = load_script()
    with pytest.raises(module.BenchError):
        module.parse_figure(text, "failures")


@pytest.mark.parametrize("text, value", [
    ("coverage: width0 3\nfailures = 0\nPASS: matched\n", 0),
    ("failures = 12\nFAIL: 12 failures\n", 12),
])
def test_logic_bench_reads_figure(text, value):
    assert load_script().parse_figure(text, "failures") == value


# FLOW SCRIPT

SLACKS = ("setup_slack_slow_ns = 795.159\n"
          "hold_slack_slow_ns = 0.437\n"
          "setup_slack_fast_ns = 798.212\n"
          "hold_slack_fast_ns = -0.109\n")

ROUTE_REPORT = ("violation type: Short\n"
                "\tsrcs: net:_0173_ net:_0329_\n"
                "\tbbox = (19.4050, 14.7700) - (19.6950, 14.9050) on Layer met1\n"
                "violation type: Short\n"
                "\tsrcs: net:_0367_ net:clknet_2_0__leaf_clock_gate.gated_clk\n"
                "\tbbox = (21.3200, 15.4000) - (21.4600, 15.5400) on Layer met1\n")


def test_flow_reads_slacks():
    slacks = load_script(FLOW_SCRIPT).parse_slacks("Startpoint: rst_n\n" + SLACKS)
    assert slacks == {"setup_slack_slow_ns": 795.159, "hold_slack_slow_ns": 0.437,
                      "setup_slack_fast_ns": 798.212, "hold_slack_fast_ns": -0.109}


@pytest.mark.parametrize("text", [
    "",
    SLACKS.replace("hold_slack_fast_ns = -0.109\n", ""),
    SLACKS + "setup_slack_slow_ns = 790.000\n",
    SLACKS.replace("0.437", "0.437ns"),
    SLACKS.replace("0.437", "nan"),
    SLACKS.replace("798.212", "1000000000000000019884624838656.000"),
])
def test_flow_rejects_garbled_slacks(text):
    module = load_script(FLOW_SCRIPT)
    with pytest.raises(module.FlowError):
        module.parse_slacks(text)


@pytest.mark.parametrize("count, report", [(0, ""), (2, ROUTE_REPORT)])
def test_flow_counts_route_violations(tmp_path, count, report):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(f'{{"detailedroute__route__drc_errors__iter:0": 179, "detailedroute__route__drc_errors": {count}}}')
    (tmp_path / "5_route_drc.rpt").write_text(report)
    assert load_script(FLOW_SCRIPT).count_route_violations(metrics, tmp_path / "5_route_drc.rpt") == count


@pytest.mark.parametrize("metrics, report", [
    ('{"detailedroute__route__drc_errors": 0}', ROUTE_REPORT),
    ('{"detailedroute__route__drc_errors": 2}', ""),
    ('{"detailedroute__route__drc_errors": "0"}', ""),
    ('{"detailedroute__route__drc_errors__iter:0": 0}', ""),
    ('{"detailedroute__route__drc_errors": 0', ""),
    (None, ""),
    ('{"detailedroute__route__drc_errors": 0}', None),
])
def test_flow_rejects_bad_route_reports(tmp_path, metrics, report):
    module = load_script(FLOW_SCRIPT)
    if metrics is not None:
        (tmp_path / "5_2_route.json").write_text(metrics)
    if report is not None:
        (tmp_path / "5_route_drc.rpt").write_text(report)
    with pytest.raises(module.FlowError):
        module.count_route_violations(tmp_path / "5_2_route.json", tmp_path / "5_route_drc.rpt")


def test_flow_fails_without_the_flow(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    run = subprocess.run([sys.executable, str(FLOW_SCRIPT), "--out", str(tmp_path)], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no OpenROAD flow at" in run.stderr
    assert run.stdout == ""


# D_COSIM DECK

def run_cosim_deck(tmp_path, deck=DECK):
    image = tmp_path / "build" / "rtl" / "wistim_cosim.vvp"
    image.parent.mkdir(parents=True)
    build = subprocess.run([tool("iverilog"), "-g2012", "-s", "wistim_cosim", "-o", str(image),
                            str(COSIM), str(RTL)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr

    run = subprocess.run([tool("ngspice"), "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert "failed" not in out
    assert "rror" not in out
    return out


def test_cosim_deck_runs_one_pulse(tmp_path):
    out = run_cosim_deck(tmp_path)
    assert figure(out, "voltage_max") == 0

    assert figure(out, "hs2_rise_us") == pytest.approx(10.51, abs=0.02)
    assert figure(out, "cathodic_us") == pytest.approx(50, abs=0.01)
    assert figure(out, "interphase_us") == pytest.approx(10, abs=0.01)
    assert figure(out, "anodic_us") == pytest.approx(50, abs=0.01)
    assert figure(out, "dis_holdoff_us") == pytest.approx(2, abs=0.01)
    assert figure(out, "dis_after_reset_us") == pytest.approx(1.51, abs=0.02)
    assert figure(out, "busy_us") == pytest.approx(135, abs=0.01)
    assert figure(out, "code_full_scale") == 63
    assert figure(out, "therm62_full_scale") == pytest.approx(1.8)


def test_cosim_deck_runs_one_voltage_mode_pulse(tmp_path):
    text = DECK.read_text()
    assert text.count("\nvmode mode 0 0\n") == 1
    deck = tmp_path / "sequencer_cosim_voltage.sp"
    deck.write_text(text.replace("\nvmode mode 0 0\n", "\nvmode mode 0 1.8\n"))
    out = run_cosim_deck(tmp_path, deck)

    # pass2 one cycle before ret1 (the current mode's hs2 rises at 10.51 us), phases of the width
    assert figure(out, "pass2_rise_us") == pytest.approx(9.51, abs=0.02)
    assert figure(out, "cathodic_us") == pytest.approx(50, abs=0.01)
    assert figure(out, "cathodic_lead_us") == pytest.approx(1, abs=0.01)
    assert figure(out, "cathodic_lag_us") == pytest.approx(1, abs=0.01)
    assert figure(out, "interphase_us") == pytest.approx(10, abs=0.01)
    assert figure(out, "anodic_us") == pytest.approx(50, abs=0.01)
    assert figure(out, "anodic_lead_us") == pytest.approx(1, abs=0.01)
    assert figure(out, "anodic_lag_us") == pytest.approx(1, abs=0.01)
    assert figure(out, "dis_holdoff_us") == pytest.approx(2, abs=0.01)
    assert figure(out, "dis_after_reset_us") == pytest.approx(1.51, abs=0.02)
    assert figure(out, "busy_us") == pytest.approx(135, abs=0.01)
    assert figure(out, "cv_en_us") == pytest.approx(115, abs=0.01)
    assert figure(out, "code_full_scale") == 63
    assert figure(out, "current_max") == 0
    assert figure(out, "hs_max") == 0
