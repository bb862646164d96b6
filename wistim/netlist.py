import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from wistim import MeasurementError

KIT_DEVICE = "sky130_fd_pr__"
GROUND_NETS = ("0", "gnd")


class NetlistError(MeasurementError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    target: str  # subcircuit of an instance, model of a transistor
    kind: str  # "x" or "m"
    source: str


@dataclass
class Definition:
    name: str
    ports: list
    source: str
    parent: "Definition | None" = None
    elements: list = field(default_factory=list)
    children: dict = field(default_factory=dict)

    def resolve(self, name):
        scope = self
        while scope is not None:
            if name in scope.children:
                return scope.children[name]
            scope = scope.parent
        return None


@dataclass
class Device:
    name: str  # hierarchical instance name, as ngspice flattens it
    model: str
    nets: tuple  # flat net names, in the order of the device's terminals
    source: str


@dataclass
class Netlist:
    top: Definition
    globals: set


# READING

def read_netlist(paths):
    """Read a deck (its first line is the title) and any further files, with their .include files."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise NetlistError("no netlist given")
    top = Definition("", [], "top level")
    state = {"stack": [top], "globals": set(GROUND_NETS), "reading": []}
    for position, path in enumerate(paths):
        _read_file(path, position == 0, state)
        if len(state["stack"]) > 1:
            inside = state["stack"][-1]
            raise NetlistError(f"{inside.source}: .subckt {inside.name} has no .ends")
    return Netlist(top, state["globals"])


def _read_file(path, titled, state):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the netlist ({error.strerror})") from None
    resolved = path.resolve()
    if resolved in state["reading"]:
        raise NetlistError(f"{path}: includes itself")
    state["reading"].append(resolved)
    control = False
    for number, line in _logical_lines(path, text, titled):
        words = line.split()
        first = words[0].lower()
        where = f"{path}:{number}"
        if control:
            control = first != ".endc"
        elif first == ".control":
            control = True
        elif first == ".end":
            break
        elif first in (".include", ".inc", ".includes"):
            _include(path, where, line, state)
        elif first == ".subckt":
            _open_subckt(words, where, state)
        elif first == ".ends":
            if len(state["stack"]) == 1:
                raise NetlistError(f"{where}: .ends without .subckt")
            state["stack"].pop()
        elif first == ".global":
            state["globals"].update(word.lower() for word in words[1:])
        elif first[0] in "xm":
            element = _element(line, first[0], where)
            state["stack"][-1].elements.append(element)
    state["reading"].pop()


def _logical_lines(path, text, titled):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        # ngspice reads a deck's first line as its title, but a first line that is a dot card
        # is more likely a netlist given without one.
        if titled and number == 1 and not line.lstrip().startswith("."):
            continue
        line = _without_comment(line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with nothing before it")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return [(number, line) for number, line in lines if line]


def _without_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    return re.split(r";|\s\$|^\$|//", line, maxsplit=1)[0]


def _include(path, where, line, state):
    match = re.match(r"""\S+\s+(?:"([^"]+)"|'([^']+)'|(\S+))""", line)
    if not match:
        raise NetlistError(f"{where}: .include without a file")
    name = os.path.expandvars(match[1] or match[2] or match[3])
    target = Path(name) if os.path.isabs(name) else path.parent / name
    # The kit's own model files are never read: they define only its devices, which are leaves here.
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    if target.resolve().is_relative_to(kit):
        return
    if not target.is_file():
        raise NetlistError(f"{where}: .include file {name} not found")
    _read_file(target, False, state)


def _open_subckt(words, where, state):
    words = _words(" ".join(words))
    if len(words) < 2:
        raise NetlistError(f"{where}: .subckt without a name")
    name = words[1].lower()
    ports = [word.lower() for word in _positional(words[2:])]
    parent = state["stack"][-1]
    definition = Definition(name, ports, where, parent)
    # ngspice keeps the first definition of a name, so a later one is read but never used.
    parent.children.setdefault(name, definition)
    state["stack"].append(definition)


def _element(line, kind, where):
    words = _words(line)
    positional = _positional(words[1:])
    if len(positional) < 2:
        raise NetlistError(f"{where}: cannot read '{line[:60]}'")
    nodes = [word.lower() for word in positional[:-1]]
    return Element(words[0].lower(), nodes, positional[-1].lower(), kind, where)


def _positional(words):
    kept = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        kept.append(word)
    return kept


def _words(line):
    """Split at blanks outside quotes, braces and parentheses, with 'a = b' joined into 'a=b'."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, current, depth, quote = [], "", 0, None
    for character in line:
        if quote:
            quote = None if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
        elif character.isspace() and depth <= 0:
            if current:
                words.append(current)
            current = ""
            continue
        current += character
    if current:
        words.append(current)
    return words


# FLATTENING

def flatten(netlist):
    """Every transistor and kit device under the top level, with ngspice's flat net names."""
    devices, undefined = [], {}

    def net(node, prefix, ports):
        if node in ports:
            return ports[node]
        if node in netlist.globals:
            return node
        return prefix + node

    def walk(definition, prefix, ports, trail):
        for element in definition.elements:
            nets = tuple(net(node, prefix, ports) for node in element.nodes)
            name = prefix + element.name
            if element.kind == "m" or element.target.startswith(KIT_DEVICE):
                devices.append(Device(name, element.target, nets, element.source))
                continue
            child = definition.resolve(element.target)
            if child is None:
                undefined.setdefault(element.target, element.source)
                continue
            if len(nets) != len(child.ports):
                raise NetlistError(f"{element.source}: {element.name} has {len(nets)} nodes, "
                                   f"but {child.name} has {len(child.ports)} ports ({child.source})")
            if child.name in trail:
                raise NetlistError(f"{element.source}: {child.name} instantiates itself")
            walk(child, name + ".", dict(zip(child.ports, nets)), trail + (child.name,))

    walk(netlist.top, "", {}, ())
    if undefined:
        listed = ", ".join(f"{name} ({source})" for name, source in list(undefined.items())[:5])
        raise NetlistError(f"subcircuit not defined in the netlist: {listed}")
    return devices
