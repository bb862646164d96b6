import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


class Outcome:
    def __init__(self, done):
        self.code = done.returncode
        self.stdout = done.stdout
        self.stderr = done.stderr
        self.figures = {}
        for line in done.stdout.splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line)
            if match:
                self.figures[match[1]] = float(match[2])
        self.notes = [line for line in done.stdout.splitlines() if "=" not in line]


@pytest.fixture
def command():
    """Run python3 -m wistim.MODULE with arguments, from the project root."""

    def run(module, *arguments):
        environment = dict(os.environ, PYTHONPATH=str(ROOT))
        done = subprocess.run([sys.executable, "-m", f"wistim.{module}", *map(str, arguments)],
                              cwd=ROOT, env=environment, capture_output=True, text=True)
        return Outcome(done)

    return run
