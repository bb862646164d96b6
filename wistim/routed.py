import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

from wistim.netlist import NetlistError
from wistim.report import run

SUPPLY_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
RESERVED = {"0", "gnd", "vpwr", "vgnd"}
CAPACITANCE_UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


@dataclass
class LibraryCell:
    name: str
    ports: list
    devices: int


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict  # pin: net, or None for an open pin


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)  # (name, bits), bits in declared order, [] for a scalar
    instances: list = field(default_factory=list)


def read_text(path, what):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the {what} ({error.strerror})") from None
    if not text.strip():
        raise NetlistError(f"{path}: the {what} is empty")
    return text


# KIT CELLS

def read_library(path):
    cells, current = {}, None
    lines = re.sub(r"\n\+", " ", read_text(path, "cell library")).splitlines()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            current = LibraryCell(words[1], [word for word in words[2:] if "=" not in word], 0)
            cells[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current.devices += 1
    if not cells:
        raise NetlistError(f"{path}: no .subckt in the cell library")
    return cells


# ROUTED VERILOG

def verilog_tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    pattern = re.compile(r"\s*(?:(\\\S+)|(\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+)|([A-Za-z_][\w$]*)|(\d+)|(.))")
    tokens, position = [], 0
    while position < len(text):
        match = pattern.match(text, position)
        if match is None:
            break
        position = match.end()
        escaped, constant, word, number, symbol = match.groups()
        if escaped:
            tokens.append(("name", escaped[1:]))
        elif constant:
            tokens.append(("constant", constant))
        elif word:
            tokens.append(("name", word))
        elif number:
            tokens.append(("number", number))
        elif symbol and not symbol.isspace():
            tokens.append(("symbol", symbol))
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens, self.position, self.path = tokens, 0, path

    def fail(self, text):
        near = " ".join(value for _, value in self.tokens[self.position:self.position + 6])
        raise NetlistError(f"{self.path}: {text} near '{near}'")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else ("end", "")

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "end":
            raise NetlistError(f"{self.path}: the netlist ends before its endmodule")
        if (kind and token[0] != kind) or (value and token[1] != value):
            self.fail(f"expected {value or kind}")
        self.position += 1
        return token[1]

    def accept(self, value):
        if self.peek() == ("symbol", value):
            self.position += 1
            return True
        return False

    def range(self):
        if not self.accept("["):
            return []
        high = int(self.take("number"))
        self.take("symbol", ":")
        low = int(self.take("number"))
        self.take("symbol", "]")
        step = -1 if high >= low else 1
        return list(range(high, low + step, step))

    def net(self):
        if self.peek()[0] == "constant":
            self.fail("a constant on a pin has no tie cell")
        if self.peek() == ("symbol", "{"):
            self.fail("a concatenation on a pin is not read")
        name = self.take("name")
        if self.accept("["):
            bit = self.take("number")
            self.take("symbol", "]")
            name = f"{name}[{bit}]"
        return name


def read_verilog(path):
    parser = Parser(verilog_tokens(read_text(path, "routed netlist")), path)
    modules = []
    while parser.peek()[0] != "end":
        parser.take("name", "module")
        modules.append(read_module(parser))
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one module, found {len(modules)}")
    return modules[0]


def read_module(parser):
    module = Module(parser.take("name"))
    header = []
    parser.take("symbol", "(")
    while not parser.accept(")"):
        header.append(parser.take("name"))
        parser.accept(",")
    parser.take("symbol", ";")

    declared = {}
    while True:
        keyword = parser.take("name")
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            bits = parser.range()
            names = [parser.take("name")]
            while parser.accept(","):
                names.append(parser.take("name"))
            parser.take("symbol", ";")
            if keyword != "wire":
                declared.update({name: bits for name in names})
        elif keyword == "assign":
            parser.fail("an assign statement is not read")
        else:
            module.instances.append(read_instance(parser, keyword))

    if missing := [name for name in header if name not in declared]:
        parser.fail(f"the ports {', '.join(missing)} have no direction")
    module.ports = [(name, declared[name]) for name in header]
    return module


def read_instance(parser, cell):
    instance = Instance(cell, parser.take("name"), {})
    parser.take("symbol", "(")
    while not parser.accept(")"):
        parser.take("symbol", ".")
        pin = parser.take("name")
        parser.take("symbol", "(")
        net = None if parser.peek() == ("symbol", ")") else parser.net()
        parser.take("symbol", ")")
        if pin in instance.pins:
            parser.fail(f"pin {pin} of {instance.name} is connected twice")
        instance.pins[pin] = net
        parser.accept(",")
    parser.take("symbol", ";")
    return instance


# ROUTED PARASITICS

def read_spef(path):
    text = read_text(path, "parasitics file")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)\s*$", text, re.M)
    if unit is None or unit[2].upper() not in CAPACITANCE_UNITS:
        raise NetlistError(f"{path}: no readable *C_UNIT line")
    scale = float(unit[1]) * CAPACITANCE_UNITS[unit[2].upper()]

    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*D_NET")[0], re.M))
    nets = re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not nets or len(nets) != len(re.findall(r"^\*D_NET\b", text, re.M)):
        raise NetlistError(f"{path}: no readable *D_NET lines")
    if len(nets) != len(re.findall(r"^\*END\b", text, re.M)):
        raise NetlistError(f"{path}: a *D_NET has no *END (file cut short?)")

    capacitance = {}
    for key, value in nets:
        name = re.sub(r"\\(.)", r"\1", names.get(key, key))
        try:
            farads = float(value) * scale
        except ValueError:
            raise NetlistError(f"{path}: net {name} has the capacitance '{value}'") from None
        if not farads >= 0:
            raise NetlistError(f"{path}: net {name} has the capacitance '{value}'")
        capacitance[name] = farads
    return capacitance


# SPICE SUBCIRCUIT

def spice_name(name):
    return re.sub(r"\W", "_", name.replace("]", ""))


def port_bits(module, order):
    ports = dict(module.ports)
    order = order or [name for name, _ in module.ports]
    if sorted(order) != sorted(ports):
        raise NetlistError(f"the port order {' '.join(order)} does not name the ports of {module.name} "
                           f"({' '.join(ports)}) once each")
    return [f"{name}[{bit}]" if ports[name] else name for name in order for bit in ports[name] or [None]]


def subcircuit(module, library, capacitance, order=None):
    ports = port_bits(module, order)
    kept, dropped, nets = [], [], dict.fromkeys(ports, 1)
    for instance in module.instances:
        cell = library.get(instance.cell)
        if cell is None:
            raise NetlistError(f"{instance.name} is a {instance.cell}, which the cell library lacks")
        if unknown := [pin for pin in instance.pins if pin not in cell.ports]:
            raise NetlistError(f"{instance.name} ({instance.cell}) has no pin {', '.join(unknown)}")
        if supplies := [pin for pin in instance.pins if pin in SUPPLY_PINS]:
            raise NetlistError(f"{instance.name} connects its supply pins {', '.join(supplies)} in the netlist")
        if cell.devices == 0:
            dropped.append(instance)
            continue
        kept.append(instance)
        for net in filter(None, instance.pins.values()):
            nets[net] = nets.get(net, 0) + 1

    # ngspice folds case and reads '.' as a level of hierarchy, so every name is mapped and checked once.
    nodes, taken = {}, {}
    for net in nets:
        node = spice_name(net)
        if node.lower() in RESERVED or taken.setdefault(node.lower(), net) != net:
            raise NetlistError(f"the nets {taken.get(node.lower(), node)} and {net} both become the SPICE node {node}")
        nodes[net] = node

    if unknown := [name for name in capacitance if name not in nets]:
        raise NetlistError(f"the parasitics name nets that the netlist lacks: {', '.join(sorted(unknown)[:5])}")
    if unrouted := [net for net, pins in nets.items() if pins > 1 and net not in capacitance]:
        raise NetlistError(f"the parasitics lack the routed nets {', '.join(unrouted[:5])}")

    lines = [f".subckt {module.name} " + " ".join(nodes[port] for port in ports) + " VPWR VGND", "", "* CELLS"]
    names = set()
    for instance in kept:
        name = "x" + spice_name(instance.name)
        if name.lower() in names:
            raise NetlistError(f"two instances become the SPICE instance {name}")
        names.add(name.lower())
        cell = library[instance.cell]
        connected = []
        for pin in cell.ports:
            if pin in SUPPLY_PINS:
                connected.append(SUPPLY_PINS[pin])
            elif instance.pins.get(pin):
                connected.append(nodes[instance.pins[pin]])
            else:
                node = f"{name[1:]}_{pin}_open"
                if taken.setdefault(node.lower(), node) != node:
                    raise NetlistError(f"the open pin {pin} of {instance.name} becomes the node {node}, a net's name")
                connected.append(node)
        lines.append(f"{name} {' '.join(connected)} {cell.name}")

    lines += ["", "* WIRE CAPACITANCE",
              "* Each net's total routed capacitance, coupling included, is one capacitor to VGND."]
    wired = [net for net in nets if capacitance.get(net, 0) > 0]
    lines += [f"c{nodes[net]} {nodes[net]} VGND {capacitance[net] * 1e15:.6g}f" for net in wired]
    lines += [".ends", ""]
    return "\n".join(lines), {"instances": len(kept), "dropped": len(dropped), "nets": len(nets),
                              "capacitors": len(wired), "farads": sum(capacitance.get(net, 0) for net in nets)}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m wistim.routed",
                                     description="SPICE subcircuit of kit cells from a routed gate-level netlist.")
    parser.add_argument("--verilog", required=True, help="routed netlist, 6_final.v")
    parser.add_argument("--spef", required=True, help="its parasitics, 6_final.spef")
    parser.add_argument("--library", required=True, help="the kit's SPICE of the standard cells")
    parser.add_argument("--ports", nargs="+", help="port order of the subcircuit, buses by name")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)

    module = read_verilog(options.verilog)
    text, counts = subcircuit(module, read_library(options.library), read_spef(options.spef), options.ports)
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    print(f"{module.name}: {counts['instances']} cells ({counts['dropped']} without devices dropped), "
          f"{counts['nets']} nets, {counts['capacitors']} capacitors of {counts['farads'] * 1e12:.4g} pF in all")


if __name__ == "__main__":
    run(main, "wistim.routed")
