#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wistim_sequencer.sv"
BENCHES = (
    ("failures", ROOT / "tests" / "rtl" / "tb_sequencer_check.sv"),
    ("unknown_outputs", ROOT / "tests" / "rtl" / "tb_sequencer_reset.sv"),
)


class BenchError(Exception):
    pass


def find_tool(name, variable):
    command = os.environ.get(variable, name)
    path = shutil.which(command)
    if path is None:
        raise BenchError(f"{command} not found (set {variable} or put it on PATH)")
    return path


def parse_figure(text, figure):
    values = re.findall(rf"^{re.escape(figure)} = (\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{figure} = N', found {len(values)}")
    value = int(values[0])

    verdicts = re.findall(r"^((PASS|FAIL)\b.*)$", text, re.MULTILINE)
    if len(verdicts) != 1:
        raise BenchError(f"expected one PASS or FAIL line, found {len(verdicts)}")
    line, verdict = verdicts[0]
    if (verdict == "PASS") != (value == 0):
        raise BenchError(f"'{line}' with {figure} = {value}")
    return value


def run_bench(bench, figure, folder, iverilog, vvp):
    if not bench.is_file():
        raise BenchError(f"missing bench {bench}")
    image = folder / f"{bench.stem}.vvp"
    log = folder / f"{bench.stem}.log"

    build = subprocess.run([iverilog, "-g2012", "-o", str(image), str(RTL), str(bench)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        log.write_text(build.stdout + build.stderr)
        raise BenchError(f"iverilog failed on {bench.name}:\n{build.stderr.strip()}")

    run = subprocess.run([vvp, "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {bench.name}, see {log}")
    try:
        return parse_figure(run.stdout, figure)
    except BenchError as error:
        raise BenchError(f"{bench.name}: {error}, see {log}") from None


def run_all(folder):
    iverilog = find_tool("iverilog", "IVERILOG")
    vvp = find_tool("vvp", "VVP")
    if not RTL.is_file():
        raise BenchError(f"missing RTL {RTL}")
    return [(figure, run_bench(bench, figure, folder, iverilog, vvp)) for figure, bench in BENCHES]


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            figures = run_all(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench_") as name:
                figures = run_all(Path(name))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
