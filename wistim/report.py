import math
import sys

from wistim import MeasurementError


class Report:
    def __init__(self):
        self.lines = []

    def figure(self, name, value):
        value = float(value)
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not a number ({value})")
        self.lines.append(f"{name} = {value + 0.0:.8g}")

    def note(self, text):
        # Text lines are read as figures wherever they hold an equals sign.
        self.lines.append(text.replace("=", ":"))

    def print(self, stream=None):
        stream = stream or sys.stdout
        for line in self.lines:
            print(line, file=stream)


def run(main, program):
    try:
        main()
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(2)
