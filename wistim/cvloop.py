"""Phase margin of the voltage loop from Tian's loop gain, one file per case."""
import argparse
from pathlib import Path

import numpy as np

from wistim import MeasurementError
from wistim.report import Report, run


def read_loop(path):
    """Frequency and complex loop gain from an ngspice wrdata file of loop_re and loop_im."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue  # the vector names
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}") from None
        if len(values) != 3:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, not frequency, real and imaginary")
        rows.append(values)
    if len(rows) < 3:
        raise MeasurementError(f"{path}: {len(rows)} points")
    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise")
    return frequency, table[:, 1] + 1j * table[:, 2]


def margins(frequency, loop):
    """Crossover, phase margin and low-frequency gain; crossover None where the gain never falls through 1.

    The phase is unwrapped from the lowest frequency, taken in (-180, 180] there, so the margin is
    180 degrees plus the phase at the first downward unity crossing, interpolated in log frequency."""
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    result = {"dc_gain_db": float(gain_db[0]), "crossover_hz": None, "phase_margin_deg": None,
              "gain_margin_db": None}
    above = gain_db > 0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size:
        k = int(falls[0])
        share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        log_f = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
        result["crossover_hz"] = float(10 ** log_f)
        result["phase_margin_deg"] = float(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    # Gain margin: the loop gain where the phase first reaches -180 degrees.
    lagging = phase <= -180
    if lagging.any():
        k = int(np.argmax(lagging))
        result["gain_margin_db"] = float(-gain_db[k])
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wistim.cvloop", description=__doc__)
    parser.add_argument("--folder", required=True, help="where the deck wrote cv_loop_CASE.txt")
    parser.add_argument("--case", action="append", required=True)
    parser.add_argument("--may-saturate", action="append", default=[],
                        help="a case whose loop may be out of regulation, with its gain below one at every frequency")
    options = parser.parse_args(arguments)
    unknown = set(options.may_saturate) - set(options.case)
    if unknown:
        raise MeasurementError(f"--may-saturate names cases that are not run: {', '.join(sorted(unknown))}")

    report = Report()
    worst = None
    for case in options.case:
        frequency, loop = read_loop(Path(options.folder) / f"cv_loop_{case}.txt")
        found = margins(frequency, loop)
        report.figure(f"{case}_dc_gain_db", found["dc_gain_db"])
        if found["gain_margin_db"] is not None:
            report.figure(f"{case}_gain_margin_db", found["gain_margin_db"])
        if found["crossover_hz"] is None:
            if case in options.may_saturate and found["dc_gain_db"] < 0:
                report.note(f"{case}: loop gain below unity at every frequency (out of regulation), no phase margin")
                continue
            # A loop that must regulate and never falls through unity in the band shows no margin at all,
            # so the case counts as 0 deg and fails any margin row.
            where = "below" if found["dc_gain_db"] < 0 else "above"
            report.note(f"{case}: loop gain never falls through unity between {frequency[0]:.3g} and "
                        f"{frequency[-1]:.3g} Hz (starts {where} it); no margin shown, counted as 0 deg")
            margin = 0.0
        else:
            report.figure(f"{case}_crossover_hz", found["crossover_hz"])
            margin = found["phase_margin_deg"]
        report.figure(f"{case}_pm_deg", margin)
        if worst is None or margin < worst[1]:
            worst = (case, margin)
    if worst is None:
        raise MeasurementError("no case crosses unity gain, so there is no phase margin")
    report.figure("phase_margin_deg", worst[1])
    report.note(f"worst case: {worst[0]}")
    report.print()


if __name__ == "__main__":
    run(main, "wistim.cvloop")
