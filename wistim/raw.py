import argparse
import difflib
import re
import warnings
from pathlib import Path

import numpy as np

from wistim import MeasurementError
from wistim.report import Report, run


class RawError(MeasurementError):
    pass


HEADER_KEYS = ("title", "date", "command", "plotname", "flags", "no. variables", "no. points", "dimensions", "option")
REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")
READABLE_FLAGS = {"real", "padded", "unpadded"}
GROUND = {"0", "gnd"}


def vector_key(name):
    """Key under which v(n) and n, i(v1) and v1#branch, @m1[id] and i(@m1[id]) are one vector."""
    text = name.strip().lower()
    match = re.fullmatch(r"([vi])\s*\((.*)\)", text)
    if match:
        inner = match[2].strip()
        if match[1] == "i":
            return ("@", inner) if inner.startswith("@") else ("i", inner)
        return ("v", inner)
    if text.endswith("#branch"):
        return ("i", text[: -len("#branch")])
    if text.startswith("@"):
        return ("@", text)
    return ("v", text)


class Raw:
    def __init__(self, path, plotname, names, types, data, title="", flags="real"):
        self.path = Path(path)
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = list(names)
        self.types = list(types)
        self.data = data
        self._index = {}
        for position, name in enumerate(self.names):
            self._index.setdefault(vector_key(name), position)

    @property
    def points(self):
        return self.data.shape[1]

    @property
    def scale(self):
        return self.data[0]

    @property
    def time(self):
        if self.names[0].lower() != "time":
            raise RawError(f"{self.path}: the plot '{self.plotname}' runs over {self.names[0]}, not time")
        return self.data[0]

    def find(self, name):
        return self._index.get(vector_key(name))

    def __contains__(self, name):
        key = vector_key(name)
        return key in self._index or key[0] == "v" and key[1] in GROUND

    def __getitem__(self, name):
        key = vector_key(name)
        if key in self._index:
            return self.data[self._index[key]]
        if key[0] == "v" and key[1] in GROUND:
            return np.zeros(self.points)
        raise RawError(self.missing_message([name]))

    def require(self, names):
        missing = [name for name in names if name not in self]
        if missing:
            raise RawError(self.missing_message(missing))

    def missing_message(self, missing):
        text = f"{self.path}: no vector {', '.join(missing)} among its {len(self.names)}"
        close = difflib.get_close_matches(missing[0].lower(), [name.lower() for name in self.names], n=3)
        return text + (f" (closest: {', '.join(close)})" if close else "")


# READING

def read_raw(path, plotname=None):
    """The one plot of the file, or the one whose name contains plotname."""
    plots = read_plots(path)
    if plotname is not None:
        plots = [plot for plot in plots if plotname.lower() in plot.plotname.lower()]
        if not plots:
            raise RawError(f"{path}: no plot named like '{plotname}'")
    if len(plots) > 1:
        chosen = [plot for plot in plots if plot.names[0].lower() == "time"]
        if len(chosen) != 1:
            names = ", ".join(plot.plotname for plot in plots)
            raise RawError(f"{path}: holds {len(plots)} plots ({names}); name the one to read")
        plots = chosen
    return plots[0]


def read_plots(path):
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read the raw file ({error.strerror})") from None
    if not blob.strip():
        raise RawError(f"{path}: empty raw file")
    plots, offset = [], 0
    while blob[offset:].strip():
        plot, offset = _read_plot(path, blob, offset)
        plots.append(plot)
    return plots


def _line_number(blob, offset):
    return blob.count(b"\n", 0, offset) + 1


def _next_line(path, blob, offset):
    end = blob.find(b"\n", offset)
    if end < 0:
        raise RawError(f"{path}: line {_line_number(blob, offset)}: header ends before its Binary: or Values: line")
    raw_line = blob[offset:end]
    if b"\0" in raw_line:
        raise RawError(f"{path}: line {_line_number(blob, offset)}: binary data where a header line should be")
    return raw_line.decode("utf-8", "replace").rstrip("\r"), end + 1


def _read_plot(path, blob, offset):
    header, names, types, body = {}, [], [], None
    while body is None:
        number = _line_number(blob, offset)
        line, offset = _next_line(path, blob, offset)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in (*HEADER_KEYS, "variables", "binary", "values"):
            raise RawError(f"{path}: line {number}: not a raw file header line: {line.strip()[:60]!r}")
        if key in ("binary", "values"):
            body = key
        elif key == "variables":
            count = _header_count(path, header, "no. variables", number)
            first = value.strip()
            for position in range(count):
                if position or not first:
                    number = _line_number(blob, offset)
                    first, offset = _next_line(path, blob, offset)
                fields = first.split()
                if len(fields) < 3 or fields[0] != str(position):
                    raise RawError(f"{path}: line {number}: variable {position} expected, found {first.strip()[:60]!r}")
                names.append(fields[1])
                types.append(fields[2])
        else:
            header[key] = value.strip()

    for key in REQUIRED_KEYS:
        if key not in header:
            raise RawError(f"{path}: plot header has no '{key.title()}:' line")
    count = _header_count(path, header, "no. variables", None)
    points = _header_count(path, header, "no. points", None)
    if len(names) != count:
        raise RawError(f"{path}: plot '{header['plotname']}' has no Variables: section")
    if count < 1 or points < 1:
        raise RawError(f"{path}: plot '{header['plotname']}' holds {count} vectors of {points} points")
    flags = header["flags"].lower().split()
    if "complex" in flags:
        raise RawError(f"{path}: plot '{header['plotname']}' holds complex data; only real data is read")
    unknown = [flag for flag in flags if flag not in READABLE_FLAGS]
    if unknown or "real" not in flags:
        raise RawError(f"{path}: plot '{header['plotname']}' has flags '{header['flags']}', not real data")

    if body == "binary":
        data, offset = _binary_values(path, blob, offset, count, points)
    else:
        data, offset = _ascii_values(path, blob, offset, count, points)
    raw = Raw(path, header["plotname"], names, types, data, header.get("title", ""), header["flags"])
    return raw, offset


def _header_count(path, header, key, number):
    text = header.get(key)
    if text is None:
        where = f"line {number}: " if number else ""
        raise RawError(f"{path}: {where}'{key.title()}:' must come before the variables")
    if not re.fullmatch(r"\d+", text):
        raise RawError(f"{path}: '{key.title()}: {text}' is not a count")
    return int(text)


def _binary_values(path, blob, offset, count, points):
    size = count * points * 8
    held = len(blob) - offset
    if held < size:
        raise RawError(f"{path}: truncated, holds {held // (count * 8)} of the {points} points "
                       f"that its header gives ({held} of {size} bytes)")
    data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=offset)
    return np.ascontiguousarray(data.reshape(points, count).T), offset + size


def _ascii_values(path, blob, offset, count, points):
    following = re.compile(rb"^(Title|Plotname):", re.M | re.I).search(blob, offset)
    end = following.start() if following else len(blob)
    try:
        text = blob[offset:end].decode("ascii")
    except UnicodeDecodeError as error:
        number = _line_number(blob, offset + error.start)
        raise RawError(f"{path}: line {number}: byte that is not text in the values") from None
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            values = np.fromstring(text, sep=" ") if text.strip() else np.empty(0)
    except (ValueError, DeprecationWarning):
        values = None
    width = count + 1
    if values is None or values.size % width:
        _diagnose(path, text, _line_number(blob, offset), width, points)
    held = values.size // width
    if held < points:
        raise RawError(f"{path}: truncated, holds {held} of the {points} points that its header gives")
    if held > points:
        raise RawError(f"{path}: holds {held} points, more than the {points} that its header gives")
    table = values.reshape(points, width)
    wrong = np.flatnonzero(table[:, 0] != np.arange(points))
    if wrong.size:
        raise RawError(f"{path}: point {wrong[0]} is numbered {table[wrong[0], 0]:g}, so values are missing or extra")
    return np.ascontiguousarray(table[:, 1:].T), end


def _diagnose(path, text, first_line, width, points):
    seen = 0
    lines = text.split("\n")
    for number, line in enumerate(lines, first_line):
        for word in line.split():
            try:
                float(word)
            except ValueError:
                if number == first_line + len(lines) - 1 and line.rstrip() == line and line.endswith(word):
                    raise RawError(f"{path}: truncated in the middle of a number at line {number}") from None
                raise RawError(f"{path}: line {number}: cannot read {word[:40]!r} as a number") from None
            seen += 1
    held = seen // width
    if held < points:
        raise RawError(f"{path}: truncated, holds {held} of the {points} points that its header gives "
                       f"and {seen % width} values of one more")
    raise RawError(f"{path}: {seen} values do not make whole points of {width}")


# WRITING

def write_raw(path, vectors, binary=True, title="wistim", plotname="Transient Analysis"):
    """Write {name: array}, scale first, as ngspice would."""
    names = list(vectors)
    data = np.array([np.asarray(vectors[name], dtype=float) for name in names])
    kinds = ["time" if name.lower() == "time" else "current" if vector_key(name)[0] in "i@" else "voltage"
             for name in names]
    lines = [f"Title: {title}", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[1]}", "Variables:"]
    lines += [f"\t{position}\t{name}\t{kind}" for position, (name, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\n").encode())
        if binary:
            stream.write(b"Binary:\n")
            stream.write(data.T.astype("<f8").tobytes())
        else:
            stream.write(b"Values:\n")
            for point, row in enumerate(data.T):
                stream.write((f" {point}" + "".join(f"\t{value:.15e}\n" for value in row) + "\n").encode())


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wistim.raw",
                                     description="List the vectors of an ngspice raw file.")
    parser.add_argument("--raw", required=True)
    parser.add_argument("--plot", help="part of the plot's name, where the file holds several")
    parser.add_argument("--vector", action="append", default=[], help="vector that must be there; prints its range")
    options = parser.parse_args(arguments)

    raw = read_raw(options.raw, options.plot)
    report = Report()
    report.note(f"{raw.path}: {raw.plotname}, over {raw.names[0]}")
    report.figure("vectors", len(raw.names))
    report.figure("points", raw.points)
    raw.require(options.vector)
    for name in options.vector:
        report.note(f"{name}: {raw[name].min():.6g} to {raw[name].max():.6g}")
    if not options.vector:
        for name in raw.names:
            report.note(name)
    report.print()


if __name__ == "__main__":
    run(main, "wistim.raw")
