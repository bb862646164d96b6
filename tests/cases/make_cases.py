import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from wistim.raw import write_raw  # noqa: E402

CASES = Path(__file__).resolve().parent
US = 1e-6
VDD = 1.8
VHV = 9.5
CODE, LSB, WIDTH = 63, 25e-6, 50 * US
FULL_SCALE = CODE * LSB  # 1.575 mA
NOMINAL_CHARGE = FULL_SCALE * WIDTH  # 78.75 nC
LOGIC_EDGE = 10e-9
STEP = 10e-9

# PULSE SEQUENCE
# Cycles of 1 us for width 50, gap 10 and discharge 5, as the sequencer drives them.
SEQUENCE = {
    "sink_en": [(5, 120)],
    "dump": [(5, 8), (58, 59), (67, 68), (118, 120)],
    "ls1": [(7, 59)],
    "hs2": [(8, 58)],
    "ls2": [(67, 119)],
    "hs1": [(68, 118)],
    "dis": [(0, 5), (120, 130)],
}
END = 130 * US
DISCHARGE = 120 * US


def grid(end, breakpoints=(), step=STEP):
    uniform = np.arange(int(round(end / step)) + 1) * step
    return np.unique(np.concatenate((uniform, np.asarray(breakpoints, dtype=float))))


def piecewise(time, corners):
    at, value = zip(*corners)
    return np.interp(time, np.array(at), np.array(value))


def logic_corners(intervals, end):
    """Corners of a VDD-level line whose edges are centred on the interval ends."""
    half = LOGIC_EDGE / 2
    corners = [(0.0, VDD if intervals[0][0] == 0 else 0.0)]
    for on, off in intervals:
        on, off = on * US, off * US
        if on > 0:
            corners += [(on - half, 0.0), (on + half, VDD)]
        if off < end:
            corners += [(off - half, VDD), (off + half, 0.0)]
    corners.append((end, corners[-1][1]))
    return corners


def step_corners(intervals, level, ramp=1e-12, end=END):
    half = ramp / 2
    corners = [(0.0, 0.0)]
    for on, off in intervals:
        corners += [(on * US - half, 0.0), (on * US + half, level), (off * US - half, level), (off * US + half, 0.0)]
    corners.append((end, 0.0))
    return corners


def trapezoid(on, off, amplitude, rise, fall):
    return [(on, 0.0), (on + rise, amplitude), (off, amplitude), (off + fall, 0.0)]


def exponential(time, on, off, amplitude, tau_on, tau_off):
    shape = np.zeros_like(time)
    rising = (time >= on) & (time < off)
    shape[rising] = amplitude * (1 - np.exp(-(time[rising] - on) / tau_on))
    at_off = amplitude * (1 - np.exp(-(off - on) / tau_on))
    falling = time >= off
    shape[falling] = at_off * np.exp(-(time[falling] - off) / tau_off)
    return shape


# BIPHASIC PULSE

def pulse(cathodic=1.0, anodic=1.0, rise=1 * US, fall=0.5 * US, mirror=None, settle=None, lift=("e2", 0.35),
          sink_dip=(1.2, 30)):
    """Vectors of one full-scale pulse.

    cathodic, anodic: amplitude of each phase against full scale.
    rise, fall: trapezoid edges of the electrode current, from the high-side edges.
    mirror: "cathodic" or "anodic" flips the sign of that phase.
    settle: four time constants (hs2 rise, hs2 fall, hs1 rise, hs1 fall) for exponential edges.
    lift: electrode and height above VHV of a short spike.
    sink_dip: lowest sink node voltage and its time in us.
    """
    phases = {"cathodic": (8 * US, 58 * US, -cathodic), "anodic": (68 * US, 118 * US, anodic)}
    breakpoints = []
    for on, off, _ in phases.values():
        breakpoints += [on, on + rise, off, off + fall, on + 2 * US, off + 2 * US, off - 1 * US]
    extra = [t * US + shift for t in (5, 7, 8, 58, 59, 67, 68, 118, 119, 120) for shift in (-1e-12, 0, 1e-12)]
    time = grid(END, breakpoints + extra + [119 * US, 121 * US, sink_dip[1] * US])

    current = np.zeros_like(time)
    for position, (name, (on, off, amplitude)) in enumerate(phases.items()):
        amplitude *= FULL_SCALE * (-1 if mirror == name else 1)
        if settle:
            current += exponential(time, on, off, amplitude, settle[2 * position], settle[2 * position + 1])
        else:
            current += piecewise(time, [(0.0, 0.0), *trapezoid(on, off, amplitude, rise, fall), (END, 0.0)])

    vectors = {"time": time, "i(vel)": current}
    for line, intervals in SEQUENCE.items():
        vectors[f"v({line})"] = piecewise(time, logic_corners(intervals, END))

    # ELECTRODES
    # E1 minus E2 is -12 mV from 119 to 121 us, around the rise of dis, and 0 where dis falls at 5 us.
    e1 = [(0, 0), (8, 0), (8.01, 4.5), (58, 4.5), (58.01, 2.5), (68, 2.5), (68.01, 9.3), (118, 9.3),
          (118.01, 2.0), (119, 1.988), (121, 1.988), (121.01, 0), (130, 0)]
    e2 = [(0, 0), (8, 0), (8.01, 9.3), (58, 9.3), (58.01, 2.5), (67.99, 2.5), (68.01, 4.0), (118, 4.0),
          (118.01, 2.0), (121, 2.0), (121.01, 0), (130, 0)]
    vectors["v(e1)"] = piecewise(time, [(t * US, v) for t, v in e1])
    vectors["v(e2)"] = piecewise(time, [(t * US, v) for t, v in e2])
    electrode, height = lift
    spike_at = 68 * US if electrode == "e2" else 58 * US
    spike = piecewise(time, [(0, 0), (spike_at - 5e-9, 0), (spike_at, 1), (spike_at + 5e-9, 0), (END, 0)])
    vectors[f"v({electrode})"] = np.maximum(vectors[f"v({electrode})"], spike * (VHV + height))
    vectors["v(vhv)"] = np.full_like(time, VHV)
    vectors["v(vdd)"] = np.full_like(time, VDD)

    # SUPPLIES
    # Over the active window VHV carries the load and 100 uA, VLS 50 uA and the dump, VDD 20 uA,
    # and VHV and VDD draw 1 uA and 0.5 uA at all times.
    bias = piecewise(time, step_corners([(4.9, 120.1)], 1.0))
    dump = piecewise(time, step_corners(SEQUENCE["dump"], FULL_SCALE))
    vectors["i(vhv)"] = -(np.abs(current) + 100e-6 * bias + 1e-6)
    vectors["i(vls)"] = -(50e-6 * bias + dump)
    vectors["i(vdd)"] = -(20e-6 * bias + 0.5e-6)
    vectors["i(vdump)"] = dump

    # SINK NODE
    # It rises from 0.1 V through the warm-up, dips to the given level at the given time and is at
    # 2.5 V otherwise while sink_en is high.
    level, at = sink_dip
    sink = [(0, 0.1), (5, 0.1), (7, 2.5), (at - 0.1, 2.5), (at, level), (at + 0.1, 2.5), (120.01, 2.5),
            (120.1, 0.1), (130, 0.1)]
    vectors["v(xdut.sink)"] = piecewise(time, [(t * US, v) for t, v in sink])
    for net, level in BASELINE.items():
        vectors.setdefault(f"v({net})", np.full_like(time, level))
    return vectors


OVERHEAD_UA = 100 + 50 + 20 + 1 + 0.5 + FULL_SCALE * 7 / 115 * 1e6  # dump on for 7 of the 115 us


# STRESS

BASELINE = {
    "vhv": VHV, "e1": 4.0, "e2": 9.3, "vdd": VDD, "bias": 1.2,
    "xdut.sink": 2.5, "xdut.gp1": 4.5, "xdut.gp2": 4.6, "xdut.gn1": 3.8, "xdut.gn2": 3.8, "xdut.diode": 1.2,
    "xdut.xdac.xu1.mid": 1.5, "xdut.xdac.xu1.sel": 0.6, "xdut.xdac.xu2.mid": 1.5, "xdut.xdac.xu2.sel": 0.6,
}

# The high-side gates sit at 5.0 V here, so an electrode at 10.2 V puts 5.2 V on its high-side switch
# (the electrode is then that PMOS's source) and a gate event decides vgs5_v.
STRESS_BASELINE = {**BASELINE, "xdut.gp1": 5.0, "xdut.gp2": 5.0}

# (net, time in us, level at the peak) for each case, and what each order must report.
STRESS_EVENTS = {
    "first": [("xdut.gp1", 20, 4.2), ("xdut.gn2", 40, 7.6), ("e1", 60, 10.2), ("e2", 70, 9.9),
              ("xdut.xdac.xu2.sel", 80, -0.15), ("xdut.xdac.xu1.sel", 90, -0.05)],
    "second": [("xdut.gp1", 20, 4.4), ("xdut.gn2", 40, 7.8), ("e1", 60, 9.9), ("e2", 70, 10.2),
               ("xdut.xdac.xu2.sel", 80, -0.05), ("xdut.xdac.xu1.sel", 90, -0.15)],
    # xmls1's drain falls below its netlist source under a high gate (5.6 V from gate to the lower
    # terminal), and at 50 us xmls2's netlist source rises 5.76 V above a gate that equals its drain.
    "source": [("e1", 30, 0.3), ("xdut.gn1", 30, 5.9), ("e2", 50, 0.0), ("xdut.gn2", 50, 0.0),
               ("xdut.sink", 50, 5.76)],
    # E1 at 10.6 V over the grounded body of xmls1.
    "body": [("e1", 60, 10.6)],
}
STRESS_PEAKS = {
    "first": {"vgs5_v": (5.3, "xdut.xhb.xmhs1", 20), "vd5_v": (10.2, "xdut.xhb.xmls1", 60),
              "v18_v": (1.95, "xdut.xdac.xu2.xmsw", 80)},
    "second": {"vgs5_v": (5.3, "xdut.xhb.xmls2", 40), "vd5_v": (10.2, "xdut.xhb.xmls2", 70),
               "v18_v": (1.95, "xdut.xdac.xu1.xmsw", 90)},
}


def stress(order):
    events = STRESS_EVENTS[order]
    time = grid(100 * US, [at * US + shift for _, at, _ in events for shift in (-0.1 * US, 0, 0.1 * US)], step=0.1 * US)
    vectors = {"time": time}
    for net, level in STRESS_BASELINE.items():
        corners = [(0.0, level)]
        for name, at, peak in events:
            if name == net:
                corners += [(at * US - 0.1 * US, level), (at * US, peak), (at * US + 0.1 * US, level)]
        vectors[f"v({net})"] = piecewise(time, corners + [(100 * US, level)])
    return vectors


# CODE STAIRCASE

STAIR_START, STAIR_STEP = 1 * US, 2 * US


def staircase(bow=0.0, swap=None, reverse=False, sign=-1.0, codes=64):
    """Current of a code sweep with a parabolic bow of the given height in LSB at mid-scale.

    The first half of each step holds a wrong value (the previous code plus 10 LSB), which a
    measurement that reads outside the last fifth of the step will see.
    """
    code = np.arange(codes, dtype=float)
    levels = LSB * (code + bow * 4 * code * (codes - 1 - code) / (codes - 1) ** 2)
    if swap is not None:
        levels[[swap, swap + 1]] = levels[[swap + 1, swap]]
    if reverse:
        levels = levels[::-1].copy()
    corners = [(0.0, 0.0)]
    for position, level in enumerate(levels):
        start = STAIR_START + position * STAIR_STEP
        wrong = (levels[position - 1] if position else 0.0) + 10 * LSB
        corners += [(start + 1e-12, wrong), (start + STAIR_STEP / 2, wrong),
                    (start + STAIR_STEP / 2 + 1e-12, level), (start + STAIR_STEP, level)]
    end = STAIR_START + codes * STAIR_STEP + 1 * US
    corners.append((end, 0.0))
    time = grid(end, [at for at, _ in corners], step=0.05 * US)
    return {"time": time, "i(vel)": sign * piecewise(time, corners)}, levels


def inl_of(levels):
    line = levels[0] + (levels[-1] - levels[0]) * np.arange(levels.size) / (levels.size - 1)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    return float(np.max(np.abs(levels - line)) / lsb)


# FILES

def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "pulse.raw", pulse())
    write_raw(folder / "pulse_ascii.raw", pulse(), binary=False)
    for order in STRESS_PEAKS:
        write_raw(folder / f"stress_{order}.raw", stress(order))
    write_raw(folder / "inl_bow.raw", staircase(bow=0.5)[0])
    return sorted(folder.iterdir())


if __name__ == "__main__":
    for path in write_all(sys.argv[1] if len(sys.argv) > 1 else "build/cases"):
        print(path)
