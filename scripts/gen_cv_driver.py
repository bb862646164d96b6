#!/usr/bin/env python3
"""Writes xschem/cv_driver.sch, the voltage-mode buffer, from the device table below.

Each device carries the reason for its size, which becomes a text beside it in the schematic.
--set NAME.W=4 (or .L, .nf) overrides one size for a trial; the project's schematic is written without any.
"""
import argparse

PORTS = [("iopin", "VHV"), ("iopin", "VFL"), ("iopin", "VLS"), ("iopin", "VGD"), ("iopin", "VSS"),
         ("iopin", "E1"), ("iopin", "E2"), ("ipin", "VREF"), ("opin", "AOUT"), ("ipin", "GIN"),
         ("ipin", "CVH"), ("ipin", "CVHB"), ("ipin", "PASS1H"), ("ipin", "PASS2H"), ("ipin", "PASS1F"),
         ("ipin", "PASS2F"), ("ipin", "RET1H"), ("ipin", "RET2H"), ("opin", "P1S"), ("opin", "P2S"),
         ("iopin", "VDD")]

HEADER = ("cv_driver: voltage-mode buffer of the stimulator channel. The loop holds V(E_active) - V(E_return)\n"
          "at 16 x VREF through matched 16:1 dividers, a difference amplifier, a bounded transconductor,\n"
          "a floating gate load and one pass device per electrode; Miller capacitors from each electrode to GIN.")

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


class Table:
    """Sections of devices in the order they are drawn."""

    def __init__(self, overrides):
        self.overrides = overrides
        self.sections = []  # (title, note, [device])

    def section(self, title, note=None):
        self.sections.append((title, note, []))

    def size(self, name, key, value):
        return type(value)(self.overrides.get(f"{name}.{key}", value))

    def m(self, name, kind, d, g, s, b, w, l, nf=1, why=""):
        """MOSFET: kind n or p, every one a 5 V device."""
        w, l, nf = self.size(name, "W", float(w)), self.size(name, "L", float(l)), self.size(name, "nf", nf)
        self.sections[-1][2].append(dict(type="m", name=name, kind=kind, nets=(d, g, s, b), w=w, l=l, nf=nf, why=why))

    def r(self, name, p, n, l, why=""):
        """high_po 0.35 um resistor of length l."""
        self.sections[-1][2].append(dict(type="r", name=name, nets=(p, n), l=self.size(name, "L", float(l)), why=why))

    def c(self, name, a, b, w, l, why=""):
        """MIM capacitor (metal 3), w x l um."""
        w, l = self.size(name, "W", float(w)), self.size(name, "L", float(l))
        self.sections[-1][2].append(dict(type="c", name=name, nets=(a, b), w=w, l=l, why=why))


def same(k, first, name):
    """The reason on side 1, a reference to it on side 2."""
    return first if k == 1 else f"same as {name}"


def devices(t):
    t.section("LOCAL BIAS", "About 10 uA from VLS through RB into MNB while CVH is high; all mirrors off while it is low.")
    t.r("RB", "VLS", "rbb", 420, "about 400 kOhm, 10 uA at tt")
    t.m("MNS", "n", "rbb", "CVH", "nbias", "VSS", 2, 0.5, why="switch: no current from VLS in current mode")
    t.m("MNB", "n", "nbias", "nbias", "VSS", "VSS", 4, 2, why="bias diode, unit of every NMOS mirror")
    t.m("MNH", "n", "nbias", "CVHB", "VSS", "VSS", 0.5, 0.5, why="holds every mirror off in current mode")
    t.m("MNP", "n", "pbias", "nbias", "VSS", "VSS", 4, 2, why="one unit into the PMOS diode")
    t.m("MPB", "p", "pbias", "pbias", "VLS", "VLS", 4, 2, why="PMOS bias diode, unit of every PMOS mirror")
    t.m("MPC", "p", "vcn", "pbias", "VLS", "VLS", 4, 2, why="one unit into the cascode diode")
    t.m("MNC", "n", "vcn", "vcn", "VSS", "VSS", 2, 8, why="long diode sets the cascode gate near 1.4 V")
    t.m("MNK", "n", "vcp", "nbias", "VSS", "VSS", 4, 2, why="one unit into the PMOS cascode diode")
    t.m("MPK", "p", "vcp", "vcp", "VLS", "VLS", 1, 4, why="long diode: VCP about 1.9 V below VLS")
    t.m("MPV", "p", "vb", "pbias", "VLS", "VLS", 4, 2, why="one unit into the transconductor's bias stack")
    t.m("MNV1", "n", "vb", "vb", "VSS", "VSS", 2, 4,
        why="long diode: VB near 1.5 V, the tail keeps 0.4 V and the Cc switches 1.5 V of drive")
    t.m("MPQ", "p", "vpc", "pbias", "VLS", "VLS", 4, 2, why="one unit into the precharge level")
    t.m("MNQ", "n", "vpc", "vpc", "VSS", "VSS", 2, 4,
        why="matches MNV1: VPC = VB, GIN's level with the transconductor balanced; apart from VB, "
            "so a deselected electrode's steps never reach the transconductor")

    for k in (1, 2):
        t.section(f"DIVIDER {k}", "16 matched units of high_po 0.35 um, 15 above the tap and 1 below; off in current mode.")
        nets = [f"E{k}"] + [f"d{k}_{i}" for i in range(1, 15)] + [f"tap{k}", f"db{k}"]
        for i in range(16):
            t.r(f"RD{k}_{i + 1}", nets[i], nets[i + 1], 65,
                "62.5 kOhm unit, 1 MOhm a divider" if (k, i) == (1, 0) else "matches RD1_1")
        t.m(f"MB{k}", "n", f"db{k}", "CVH", "VSS", "VSS", 20, 0.5,
            why=same(k, "drain toward the divider; about 100 Ohm, 0.15 % of a unit", "MB1"))

    t.section("INPUT MULTIPLEXER", "Drains on the tap side: in current mode a tap follows its electrode up to VHV + 0.7 V.")
    t.m("MXA1", "n", "tap1", "PASS1H", "ina", "VSS", 1, 0.5, why="active input from E1's tap; no DC current")
    t.m("MXA2", "n", "tap2", "PASS2H", "ina", "VSS", 1, 0.5, why="same as MXA1")
    t.m("MXR1", "n", "tap1", "ret1g", "inr", "VSS", 1, 0.5, why="return input from E1's tap while its return is closed")
    t.m("MXR2", "n", "tap2", "ret2g", "inr", "VSS", 1, 0.5, why="same as MXR1")
    t.m("MHA", "n", "ina", "seln", "VSS", "VSS", 1, 0.5, why="INA at VSS while no pass device is selected")
    t.m("MHR", "n", "inr", "retn", "VSS", "VSS", 1, 0.5, why="INR at VSS until a return closes (V1)")
    t.c("CWA", "ina", "VSS", 3, 3, why="estimated wire load of INA, 20 fF")
    t.c("CWR", "inr", "VSS", 3, 3, why="same as CWA")

    t.section("DIFFERENCE AMPLIFIER", "Folded cascode on VLS: AOUT rises with (INA - INR) - (VREF - VSS).")
    t.m("MPTA", "p", "csa", "pbias", "VLS", "VLS", 32, 2, why="8 units, 80 uA tail of pair A: gm for a 200 kHz crossover")
    t.m("MQA", "n", "csa", "CVHB", "VSS", "VSS", 0.5, 0.5,
        why="pair A's sources at VSS in current mode: VLS 5.5 V would sit across its gates")
    t.m("MA1", "p", "fx", "ina", "csa", "csa", 3, 3,
        why="pair A in its own n-well; W/L=1 in strong inversion: unsaturated to 0.5 V of difference")
    t.m("MA2", "p", "fy", "inr", "csa", "csa", 3, 3, why="matches MA1")
    t.m("MPTB", "p", "csb", "pbias", "VLS", "VLS", 32, 2, why="matches MPTA")
    t.m("MQB", "n", "csb", "CVHB", "VSS", "VSS", 0.5, 0.5, why="same as MQA")
    t.m("MB1", "p", "fy", "VREF", "csb", "csb", 3, 3, why="pair B, matches pair A")
    t.m("MB2", "p", "fx", "VSS", "csb", "csb", 3, 3, why="matches MB1")
    t.m("MNF1", "n", "fx", "nbias", "VSS", "VSS", 36, 2, why="9 units: 90 uA, 10 uA of it up the cascode")
    t.m("MNF2", "n", "fy", "nbias", "VSS", "VSS", 36, 2, why="matches MNF1")
    t.m("MNC1", "n", "xm", "vcn", "fx", "VSS", 4, 1, why="cascode")
    t.m("MNC2", "n", "AOUT", "vcn", "fy", "VSS", 4, 1, why="matches MNC1")
    t.m("MPM1", "p", "ym1", "xm", "VLS", "VLS", 4, 4, why="wide-swing cascode mirror, input")
    t.m("MPK1", "p", "xm", "vcp", "ym1", "VLS", 4, 1,
        why="cascode: both mirror drains sit at the same level, no systematic offset")
    t.m("MPM2", "p", "ym2", "xm", "VLS", "VLS", 4, 4, why="matches MPM1")
    t.m("MPK2", "p", "AOUT", "vcp", "ym2", "VLS", 4, 1, why="matches MPK1; output resistance for the DDA's gain")
    t.m("MHO", "p", "AOUT", "holdn", "VGD", "VLS", 2, 0.5,
        why="holds AOUT at VGD, pass devices off, while no pass is selected")

    t.section("TRANSCONDUCTOR", "Inverting and bounded: only the pair's VB side reaches the gate loads, at most the tail.")
    t.m("MT1", "n", "VLS", "GIN", "tc", "VSS", 50, 1, nf=2,
        why="GIN side dumps to VLS; GIN sits one threshold above TC, near 1.5 V; W=50, not 100: less gm and "
            "gate load on GIN, the inner loop's 100 MHz peak fell from +3 to -4 dB (block, ss_cold)")
    t.m("MT2", "n", "td", "vb", "tc", "VSS", 50, 1, nf=2, why="matches MT1, feeds the selected gate load")
    t.m("MTT", "n", "tc", "nbias", "VSS", "VSS", 96, 2, nf=8,
        why="24 units, about 240 uA: 25 x 190 uA covers 2.9 mA at ss_cold")
    t.m("MSW1", "n", "pg1", "PASS1H", "td", "VSS", 10, 0.5, why="steering and cascode, drain in the floating domain")
    t.m("MSW2", "n", "pg2", "PASS2H", "td", "VSS", 10, 0.5, why="same as MSW1")

    for k in (1, 2):
        t.section(f"GATE LOAD AND PASS DEVICE {k}", "Floating domain VFL..VHV." if k == 1 else None)
        t.m(f"MD{k}", "p", f"pg{k}", f"pg{k}", "VHV", "VHV", 4, 1,
            why=same(k, "diode, 1:25 with the pass device, same L; 2.5 V at 150 uA, inside VHV - VFL", "MD1"))
        t.m(f"MP{k}", "p", f"E{k}", f"pg{k}", "VHV", "VHV", 100, 1, nf=10,
            why=same(k, "pass device: 3.2 mA at 1.1 V, ss_cold; L=1 (W doubled): less off leakage, and less DIBL, "
                        "so at code 1 the diode keeps its share (L=0.5: 1:145) and the gain margin holds", "MP1"))
        t.m(f"MU{k}", "p", f"pg{k}", f"PASS{k}F", "VHV", "VHV", 8, 0.5,
            why=same(k, "turns the pass device off fast while deselected; W=8, not 2: holds PG when the "
                        "electrode steps to VHV in current mode (kicked 0.38 V above VHV at ff_hot)", "MU1"))
        t.m(f"MK{k}", "n", "VHV", "VFL", f"pg{k}", f"pg{k}", 1, 0.5,
            why=same(k, "clamp: PG no lower than VFL - Vt; own p-well at PG", "MK1"))
        t.c(f"CWP{k}", f"pg{k}", "VSS", 3, 3, why=same(k, "estimated wire load of PG, 20 fF", "CWP1"))
        t.c(f"CC{k}", f"E{k}", f"cm{k}", 30, 30,
            why=same(k, "Miller capacitor to GIN, 1.8 pF: crossover gm1/(16 Cc), about 200 kHz; "
                        "1 pF left 0 dB bumps at code 1, open", "CC1"))
        t.m(f"MCS{k}", "n", f"cm{k}", f"PASS{k}H", "GIN", "VSS", 20, 0.5,
            why=same(k, "with MCQ, connects CC only while its pass device is selected; gate at VGD, because a "
                        "gate driven from VLS saw 5.92 V at ff_hot; alone it passed CM only up to about 0.2 V "
                        "above GIN at ss_cold, and E overshot in the pre-close", "MCS1"))
        t.m(f"MCQ{k}", "p", f"cm{k}", f"pkb{k}", "GIN", "VGD", 40, 0.5,
            why=same(k, "PMOS half of the switch, gate at VSS while selected: carries CM above GIN, where MCS "
                        "cuts off; its well at VGD, so in current mode CM stays within VGD + 0.6 V", "MCQ1"))
        t.m(f"MCZ{k}", "n", f"cm{k}", "CVHB", "VSS", "VSS", 4, 0.5,
            why=same(k, "holds CM at VSS in current mode: floating, it followed E up past VGD, opened MCQ "
                        "and kicked GIN to 5.58 V, 5.58 V gate-source on MCS at ff_hot", "MCZ1"))
        t.m(f"MIV{k}P", "p", f"pkb{k}", f"PASS{k}H", "VGD", "VGD", 1, 0.5,
            why=same(k, "inverter on VGD: PKBk = not PASSkH", "MIV1P"))
        t.m(f"MIV{k}N", "n", f"pkb{k}", f"PASS{k}H", "VSS", "VSS", 0.5, 0.5, why=same(k, "inverter", "MIV1N"))
        t.m(f"MCP{k}", "n", f"cm{k}", f"pc{k}", "vpc", "VSS", 2, 0.5,
            why=same(k, "holds CM at VPC while CVH is high and side k is deselected, so closing MCS shares "
                        "no charge that pulls GIN low (E spiked above VHV); MCZ holds CM in current mode", "MCP1"))
        t.m(f"MBL{k}", "n", f"E{k}", "nbias", f"bl{k}", "VSS", 32, 2,
            why=same(k, "bleed, 8 units: 80 uA keeps the gate load fast at code 1, open", "MBL1"))
        t.m(f"MBS{k}", "n", f"bl{k}", f"PASS{k}H", "VSS", "VSS", 2, 0.5,
            why=same(k, "bleed only on the selected electrode", "MBS1"))
        t.m(f"MR{k}", "n", f"E{k}", f"ret{k}g", f"rs{k}", "VSS", 40, 0.5, nf=4,
            why=same(k, "return switch, about 100 Ohm at VGD", "MR1"))
        t.m(f"MRE{k}", "n", f"rs{k}", "VDD", "VSS", "VSS", 800, 0.5, nf=40,
            why=same(k, "return's foot, gate at VDD, about 15 Ohm at 1.62 V: no return path while VDD is absent, "
                        "when the VGD logic is undefined; at power-up the returns held both electrodes while "
                        "the high-side shifters flipped, 14 mA through each side and 25 uA through the load "
                        "(ff_hot)", "MRE1"))

    for k in (1, 2):
        t.section(f"GATE SENSE AND RETURN DRIVE {k}",
                  "Copies hbridge's xsp1/xsc1/xsr1: PkS high while pass k passes more than about 300 uA."
                  if k == 1 else None)
        t.m(f"MSP{k}", "p", f"sa{k}", f"pg{k}", "VHV", "VHV", 2, 1,
            why=same(k, "sense copy, 1:50 of the pass device, same L", "MSP1"))
        t.m(f"MSC{k}", "n", f"sa{k}", "VGD", f"psn{k}", "VSS", 0.42, 0.5,
            why=same(k, "keeps the sense node inside VGD", "MSC1"))
        t.m(f"MSR{k}", "n", f"psn{k}", "VGD", "VSS", "VSS", 0.42, 20,
            why=same(k, "about 6 uA: the threshold, 300 uA in the pass device", "MSR1"))
        t.m(f"MRN{k}", "n", f"psb{k}", f"psn{k}", "VSS", "VSS", 1, 0.5, why=same(k, "ratioed stage", "MRN1"))
        t.m(f"MRP{k}", "p", f"psb{k}", "VSS", "VGD", "VGD", 0.42, 20, why=same(k, "weak load", "MRP1"))
        t.m(f"MIP{k}", "p", f"P{k}S", f"psb{k}", "VGD", "VGD", 1, 0.5, why=same(k, "output inverter", "MIP1"))
        t.m(f"MIN{k}", "n", f"P{k}S", f"psb{k}", "VSS", "VSS", 1, 0.5, why=same(k, "output inverter", "MIN1"))
        t.m(f"MGP{k}a", "p", f"rn{k}", f"RET{k}H", "VGD", "VGD", 1, 0.5,
            why=same(k, "NAND of RETkH and not PkS", "MGP1a"))
        t.m(f"MGP{k}b", "p", f"rn{k}", f"psb{k}", "VGD", "VGD", 1, 0.5, why=same(k, "NAND", "MGP1b"))
        t.m(f"MGN{k}a", "n", f"rn{k}", f"RET{k}H", f"rm{k}", "VSS", 1, 0.5, why=same(k, "NAND", "MGN1a"))
        t.m(f"MGN{k}b", "n", f"rm{k}", f"psb{k}", "VSS", "VSS", 1, 0.5, why=same(k, "NAND", "MGN1b"))
        t.m(f"MDP{k}", "p", f"ret{k}g", f"rn{k}", "VGD", "VGD", 4, 0.5,
            why=same(k, "driver of the return gate, about 0.15 pF", "MDP1"))
        t.m(f"MDN{k}", "n", f"ret{k}g", f"rn{k}", "VSS", "VSS", 2, 0.5, why=same(k, "driver", "MDN1"))

    t.section("SELECT LOGIC", "On VGD.")
    nor(t, "MO1", "PASS1H", "PASS2H", "seln", "so1", "NOR of the pass selects: SELN")
    nor(t, "MO2", "ret1g", "ret2g", "retn", "so2", "NOR of the closed returns: RETN")
    nor(t, "MO3", "CVHB", "seln", "holdn", "so3", "NOR of CVHB and SELN: HOLDN low holds AOUT")
    nor(t, "MO4", "CVHB", "PASS1H", "pc1", "so4", "NOR of CVHB and PASS1H: PC1 high precharges CM1")
    nor(t, "MO5", "CVHB", "PASS2H", "pc2", "so5", "NOR of CVHB and PASS2H: PC2 high precharges CM2")


def nor(t, name, a, b, out, mid, why):
    """Two-input NOR on VGD, minimum sizes; mid joins the two PMOS."""
    t.m(f"{name}P1", "p", mid, a, "VGD", "VGD", 1, 0.5, why=why)
    t.m(f"{name}P2", "p", out, b, mid, "VGD", 1, 0.5, why="NOR")
    t.m(f"{name}N1", "n", out, a, "VSS", "VSS", 0.5, 0.5, why="NOR")
    t.m(f"{name}N2", "n", out, b, "VSS", "VSS", 0.5, 0.5, why="NOR")


def fmt(x):
    return f"{x:.4f}".rstrip("0").rstrip(".")


def junctions(w, nf):
    """Drain and source areas and perimeters of nf fingers of w/nf, 0.29 um diffusion past the gate."""
    wf = w / nf
    nd = (nf + 1) // 2 if nf > 1 else 1
    ns = nf // 2 + 1 if nf > 1 else 1
    return (fmt(0.29 * wf * nd), fmt(0.29 * wf * ns), fmt(nd * (2 * wf + 0.58)), fmt(ns * (2 * wf + 0.58)))


def schematic(t):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    y = -300 - 30 * len(PORTS)
    out.append(f"T {{Generated by scripts/gen_cv_driver.py; edit the script, not this file.}} -300 {y - 160} 0 0 0.3 0.3 {{}}")
    for i, (kind, lab) in enumerate(PORTS):
        out.append(f"C {{{kind}.sym}} -300 {y + 30 * i} 0 0 {{name=p{i + 1} lab={lab}}}")
    out.append(f"T {{{HEADER}}} -300 {y - 120} 0 0 0.3 0.3 {{}}")
    count = [0]

    def label(x, yy, net, right):
        count[0] += 1
        out.append(f"C {{lab_pin.sym}} {x} {yy} 0 {1 if right else 0} {{name=l{count[0]} lab={net}}}")

    row_y = 0
    for title, note, items in t.sections:
        out.append(f"T {{{title}}} -40 {row_y - 120} 0 0 0.3 0.3 {{}}")
        if note:
            out.append(f"T {{{note}}} -40 {row_y - 90} 0 0 0.2 0.2 {{}}")
        for col, dev in enumerate(items):
            x, yy = (col % 8) * 600, row_y + (col // 8) * 150
            if dev["type"] == "m":
                d, g, s, b = dev["nets"]
                ad, as_, pd, ps = junctions(dev["w"], dev["nf"])
                model = NFET if dev["kind"] == "n" else PFET
                out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {yy} 0 0 {{name={dev['name']} W={fmt(dev['w'])} "
                           f"L={fmt(dev['l'])} nf={dev['nf']} mult=1 ad={ad} as={as_} pd={pd} ps={ps} nrd=0 nrs=0 "
                           f"sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")
                top, bot = (d, s) if dev["kind"] == "n" else (s, d)
                label(x + 20, yy - 30, top, True)
                label(x - 20, yy, g, False)
                label(x + 20, yy + 30, bot, True)
                label(x + 20, yy, b, True)
            elif dev["type"] == "r":
                p, n = dev["nets"]
                out.append(f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {yy} 0 0 {{name={dev['name']} "
                           f"L={fmt(dev['l'])} model=res_high_po_0p35 spiceprefix=X mult=1}}")
                label(x, yy - 30, p, True)
                label(x, yy + 30, n, True)
                label(x - 20, yy, "VSS", False)
            else:
                a, b = dev["nets"]
                out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {yy} 0 0 {{name={dev['name']} "
                           f"model=cap_mim_m3_1 W={fmt(dev['w'])} L={fmt(dev['l'])} MF=1 spiceprefix=X}}")
                label(x, yy - 30, a, True)
                label(x, yy + 30, b, True)
            if dev["why"]:
                out.append(f"T {{{dev['why']}}} {x + 60} {yy - 40} 0 0 0.2 0.2 {{}}")
        row_y += (len(items) // 8) * 150 + 350
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", default="xschem/cv_driver.sch")
    parser.add_argument("--set", action="append", default=[], metavar="NAME.KEY=VALUE",
                        help="override one size for a trial (W, L or nf of a device)")
    args = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in args.set)
    table = Table(overrides)
    devices(table)
    known = {f"{dev['name']}.{key}" for _, _, items in table.sections for dev in items for key in ("W", "L", "nf")}
    unknown = set(overrides) - known
    if unknown:
        parser.error(f"unknown sizes: {', '.join(sorted(unknown))}")
    with open(args.out, "w") as f:
        f.write(schematic(table))


if __name__ == "__main__":
    main()
