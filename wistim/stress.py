import argparse
from collections import Counter
from dataclasses import dataclass

import numpy as np

from wistim import MeasurementError
from wistim.netlist import GROUND_NETS, flatten, read_netlist
from wistim.raw import read_raw
from wistim.report import Report, run

TERMINALS = ("d", "g", "s", "b")
DRAIN, GATE, SOURCE, BODY = range(4)
CHANNEL = -1  # the source by potential: the lower diffusion terminal of an NMOS, the higher of a PMOS
PAIRS_1V8 = [(first, second) for first in range(4) for second in range(first + 1, 4)]
CHECKS = {
    "5v": [("vgs5_v", [(GATE, CHANNEL)]), ("vd5_v", [(DRAIN, SOURCE), (DRAIN, BODY), (SOURCE, BODY)])],
    "1v8": [("v18_v", PAIRS_1V8)],
}
CHUNK = 4_000_000  # samples held at once per difference array


@dataclass
class Peak:
    figure: str
    value: float
    device: str
    model: str
    time: float
    terminals: str
    nets: str


def device_class(model):
    model = model.lower()
    if "g5v0d10v5" in model:
        return "5v"
    if "_01v8" in model:
        return "1v8"
    return None


def is_pmos(device):
    model = device.model.lower()
    if "pfet" in model:
        return True
    if "nfet" in model:
        return False
    raise MeasurementError(f"{device.source}: {device.name} ({device.model}) is neither an nfet nor a pfet, "
                           f"so its source cannot be told")


def rated_devices(devices):
    rated, unrated = {"5v": [], "1v8": []}, Counter()
    for device in devices:
        kind = device_class(device.model)
        if kind is None:
            unrated[device.model] += 1
            continue
        if len(device.nets) != 4:
            raise MeasurementError(f"{device.source}: {device.name} ({device.model}) has {len(device.nets)} "
                                   f"terminals, not d g s b")
        is_pmos(device)
        rated[kind].append(device)
    return rated, unrated


def _voltages(raw, devices):
    """Rows of node voltages, and each device's four row numbers."""
    nets = sorted({net for device in devices for net in device.nets})
    missing = [net for net in nets if net not in GROUND_NETS and raw.find(f"v({net})") is None]
    if missing:
        users = {net: next(device.name for device in devices if net in device.nets) for net in missing[:5]}
        listed = ", ".join(f"{net} (of {users[net]})" for net in missing[:5])
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise MeasurementError(f"{raw.path}: no vector for {len(missing)} device nets: {listed}{more}")
    rows = {net: row for row, net in enumerate(nets)}
    table = np.vstack([raw[f"v({net})"] for net in nets])
    terminals = np.array([[rows[net] for net in device.nets] for device in devices])
    return table, terminals


def _levels(table, chunk, terminal, pmos):
    if terminal != CHANNEL:
        return table[chunk[:, terminal]]
    drain, source = table[chunk[:, DRAIN]], table[chunk[:, SOURCE]]
    higher = np.maximum(drain[pmos], source[pmos])
    level = np.minimum(drain, source, out=drain)
    level[pmos] = higher
    return level


def _peak(table, terminals, pmos, pairs):
    """Largest |v(a) - v(b)| over the given terminal pairs, as (value, device, pair, sample)."""
    best = (-1.0, 0, 0, 0)
    count = max(1, CHUNK // max(1, table.shape[1]))
    for first in range(0, len(terminals), count):
        chunk, polarity = terminals[first:first + count], pmos[first:first + count]
        for pair, (one, other) in enumerate(pairs):
            stress = _levels(table, chunk, one, polarity) - _levels(table, chunk, other, polarity)
            np.abs(stress, out=stress)
            flat = int(np.argmax(stress))
            device, sample = divmod(flat, stress.shape[1])
            if stress[device, sample] > best[0]:
                best = (float(stress[device, sample]), first + device, pair, sample)
    return best


def _terminal(device, terminal, table, rows, sample):
    """Netlist terminal that the given one stands for at the sample."""
    if terminal != CHANNEL:
        return terminal
    drain, source = table[rows[DRAIN], sample], table[rows[SOURCE], sample]
    if is_pmos(device):
        return DRAIN if drain > source else SOURCE
    return DRAIN if drain < source else SOURCE


def peaks(raw, devices, start=None, end=None):
    """Peak stress of each device class over the run, or over start to end."""
    rated, unrated = rated_devices(devices)
    time = raw.time
    select = np.ones(time.size, dtype=bool)
    if start is not None:
        select &= time >= start
    if end is not None:
        select &= time <= end
    if not select.any():
        raise MeasurementError(f"{raw.path}: no sample inside the stress window")
    found = []
    for kind, figures in CHECKS.items():
        if not rated[kind]:
            continue
        table, terminals = _voltages(raw, rated[kind])
        table = table if select.all() else table[:, select]
        pmos = np.array([is_pmos(device) for device in rated[kind]])
        for figure, pairs in figures:
            value, index, pair, sample = _peak(table, terminals, pmos, pairs)
            device = rated[kind][index]
            one, other = (_terminal(device, terminal, table, terminals[index], sample) for terminal in pairs[pair])
            found.append(Peak(figure, value, device.name, device.model, float(time[select][sample]),
                              f"{TERMINALS[one]} to {TERMINALS[other]}",
                              f"{device.nets[one]} to {device.nets[other]}"))
    return found, rated, unrated


def report_stress(report, raw, devices):
    found, rated, unrated = peaks(raw, devices)
    report.note(f"stress over {len(rated['5v'])} devices of 5 V and {len(rated['1v8'])} of 1.8 V")
    for kind, label in (("5v", "5 V"), ("1v8", "1.8 V")):
        if not rated[kind]:
            report.note(f"no {label} device in the netlist, so its stress figures are not given")
    for peak in found:
        report.figure(peak.figure, peak.value)
        report.note(f"{peak.figure} peak: {peak.device} ({peak.model}, {peak.terminals}, {peak.nets}) "
                    f"at {peak.time * 1e6:.6g} us")
    for model, count in sorted(unrated.items()):
        report.note(f"not rated: {count} x {model}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wistim.stress",
                                     description="Peak terminal voltages of every kit transistor over a run.")
    parser.add_argument("--raw", required=True)
    parser.add_argument("--netlist", action="append", required=True,
                        help="the bench's deck first, then any further netlist files")
    options = parser.parse_args(arguments)

    raw = read_raw(options.raw)
    devices = flatten(read_netlist(options.netlist))
    if not devices:
        raise MeasurementError(f"{options.netlist[0]}: no device found under the top level")
    report = Report()
    report_stress(report, raw, devices)
    report.print()


if __name__ == "__main__":
    run(main, "wistim.stress")
