# ==============================================================================
# netlist_groups.py                    Device groups from netlist connectivity
# ==============================================================================

import re
from dataclasses import dataclass, field

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Kit subcircuits are leaves. Their terminals come in the kit's order, so a
# MOS is drain, gate, source, bulk and a resistor end, end, bulk.
KIT = {
    # model          kind    terminals
    "sg13_lv_nmos": ("nmos", 4),
    "sg13_lv_pmos": ("pmos", 4),
    "sg13_hv_nmos": ("nmos", 4),
    "sg13_hv_pmos": ("pmos", 4),
    "cap_cmim":     ("cap",  2),
    "cparasitic":   ("wire", 2),
    "rppd":         ("res",  3),
    "rhigh":        ("res",  3),
    "rsil":         ("res",  3),
}
ELEMENTS = {
    # letter  kind      nodes
    "r":      ("res",    2),
    "c":      ("cap",    2),
    "l":      ("ind",    2),
    "d":      ("diode",  2),
    "v":      ("source", 2),
    "i":      ("source", 2),
    "b":      ("source", 2),
}
GLOBAL    = frozenset({"0", "gnd"})
MOS       = frozenset({"nmos", "pmos"})
MAX_DEPTH = 50


class NetlistError(RuntimeError):
    pass


def internal(net):
    """A net that does not reach the top level, named by its instance path."""
    return "." in net


@dataclass(eq=False)
class Device:
    path:  str
    block: str
    kind:  str
    model: str
    nets:  tuple
    stage: tuple = field(default=(), repr=False)

    @property
    def mos(self):
        return self.kind in MOS

    @property
    def gate(self):
        return self.nets[1] if self.mos else None

    @property
    def ends(self):
        return frozenset((self.nets[0], self.nets[2]) if self.mos else self.nets[:2])


@dataclass
class Element:
    name:   str
    nodes:  tuple
    model:  str
    where:  str


@dataclass
class Scope:
    name:     str
    ports:    tuple
    where:    str
    elements: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def _cards(text):
    """Logical lines with the number of their first line, without comments."""
    cards = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"line {number} continues no line")
            cards[-1][1] += " " + line[1:]
        else:
            cards.append([number, line])
    return cards


def _until_parameters(words):
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:index]
    return words


def _element(words, where):
    name = words[0]
    if not re.fullmatch(r"[a-z][^\s=(){}]*", name):
        raise NetlistError(f"{where} cannot be read as an element: {' '.join(words)[:80]!r}")
    letter = name[0]

    if letter == "x":
        body = _until_parameters(words[1:])
        if not body:
            raise NetlistError(f"{where}: {name} names no subcircuit")
        return Element(name=name, nodes=tuple(body[:-1]), model=body[-1], where=where)

    if letter not in ELEMENTS:
        raise NetlistError(f"{where}: {name} is an element of type {letter!r}, which the grouping does not read")
    count = ELEMENTS[letter][1]
    nodes = words[1:1 + count]
    if len(nodes) < count or any(re.search(r"[=(){}]", node) for node in nodes):
        raise NetlistError(f"{where}: {name} has too few nodes")
    return Element(name=name, nodes=tuple(nodes), model="", where=where)


def parse(sources):
    """A netlist from (label, text) pairs, read in order as one deck.

    Dot cards other than .subckt, .ends and .global are skipped, and so is a
    .control section. Both branches of an .if are read, so an instance that
    exists in either is found.
    """
    netlist = Netlist()
    for label, text in sources:
        scope, control = netlist.top, False
        for number, card in _cards(text):
            where = f"{label} line {number}"
            words = re.sub(r"\s*=\s*", "=", card).lower().split()
            keyword = words[0]

            if control:
                control = keyword != ".endc"
            elif keyword == ".control":
                control = True
            elif keyword == ".subckt":
                if scope is not netlist.top:
                    raise NetlistError(f"{where}: .subckt inside {scope.name}")
                if len(words) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                if words[1] in netlist.subcircuits:
                    raise NetlistError(f"{where}: {words[1]} is defined twice")
                scope = Scope(name=words[1], ports=tuple(_until_parameters(words[2:])), where=where)
                netlist.subcircuits[scope.name] = scope
            elif keyword == ".ends":
                if scope is netlist.top:
                    raise NetlistError(f"{where}: .ends without .subckt")
                scope = netlist.top
            elif keyword == ".global":
                netlist.globals |= set(words[1:])
            elif keyword.startswith("."):
                continue
            else:
                element = _element(words, where)
                if element.name in scope.elements:
                    raise NetlistError(f"{where}: {element.name} is defined twice in {scope.name or 'the top level'}")
                scope.elements[element.name] = element
        if scope is not netlist.top:
            raise NetlistError(f"{label}: {scope.name} has no .ends")
        if control:
            raise NetlistError(f"{label}: .control has no .endc")

    netlist.link()
    return netlist


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
class Netlist:
    def __init__(self):
        self.top = Scope(name="", ports=(), where="the top level")
        self.subcircuits = {}
        self.globals = set(GLOBAL)
        self.devices = {}

    def link(self):
        for scope in (self.top, *self.subcircuits.values()):
            for element in scope.elements.values():
                if not element.name.startswith("x"):
                    continue
                if element.model in self.subcircuits:
                    ports = len(self.subcircuits[element.model].ports)
                elif element.model in KIT:
                    ports = KIT[element.model][1]
                else:
                    raise NetlistError(f"{element.where}: {element.name} is an instance of {element.model}, "
                                       f"which is neither defined nor a kit device")
                if len(element.nodes) != ports:
                    raise NetlistError(f"{element.where}: {element.name} has {len(element.nodes)} nodes, "
                                       f"and {element.model} has {ports}")
        for element in self.top.elements.values():
            if dotted := [node for node in element.nodes if internal(node)]:
                raise NetlistError(f"{element.where}: the top-level net {dotted[0]} holds a dot")

        for device in self._expand(self.top, "", {}, 0):
            self.devices[device.path] = device
        self._stages()

    def _expand(self, scope, prefix, ports, depth):
        for element in scope.elements.values():
            path = f"{prefix}.{element.name}" if prefix else element.name
            nets = tuple(node if node in self.globals or not prefix else ports.get(node, f"{prefix}.{node}")
                         for node in element.nodes)
            if element.model in self.subcircuits:
                if depth >= MAX_DEPTH:
                    raise NetlistError(f"{element.where}: the subcircuits nest deeper than {MAX_DEPTH} levels")
                inner = self.subcircuits[element.model]
                yield from self._expand(inner, path, dict(zip(inner.ports, nets)), depth + 1)
            else:
                kind = KIT[element.model][0] if element.model in KIT else ELEMENTS[element.name[0]][0]
                yield Device(path=path, block=path.split(".")[0] if prefix else "", kind=kind,
                             model=element.model, nets=nets)

    def _stages(self):
        """Channel-connected stages: MOS of one block joined through drain or
        source on an internal net. Every other device is a stage by itself."""
        parent = {device.path: device.path for device in self.devices.values()}

        def root(path):
            while parent[path] != path:
                parent[path] = parent[parent[path]]
                path = parent[path]
            return path

        holders = {}
        for device in self.devices.values():
            if device.mos and device.block:
                for net in device.ends:
                    if internal(net):
                        holders.setdefault(net, []).append(device.path)
        for paths in holders.values():
            for path in paths[1:]:
                parent[root(path)] = root(paths[0])

        stages = {}
        for device in self.devices.values():
            stages.setdefault(root(device.path), []).append(device)
        for members in stages.values():
            for device in members:
                device.stage = tuple(members)

    def device(self, name):
        """The leaf device behind a name of the density plot.

        The levels below a kit device are the kit's own (the MOS model in
        n.xint1.xota.xm1.nsg13_lv_pmos, the plate resistor in r.xint1.xcs1p3.r1).
        """
        levels = instance_path(name)
        for cut in range(len(levels), 0, -1):
            device = self.devices.get(".".join(levels[:cut]))
            if device:
                if cut == len(levels) or device.model in KIT:
                    return device
                break
        raise NetlistError(f"the device {name} of the density plot is not in the netlist")


def instance_path(device):
    """The levels of a device's name, less the type letter ngspice puts first.

    ngspice names a device of a subcircuit n.xint1.xota.xm1.nsg13_lv_pmos, and
    one of the top level by itself (rsup).
    """
    levels = device.lower().split(".")
    if len(levels) == 1:
        return levels
    if len(levels[0]) != 1 or not levels[0].isalpha() or not all(levels[1:]):
        raise NetlistError(f"the device name {device} cannot be read as a type letter and an instance path")
    return levels[1:]


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
class Grouping:
    """Rules of (group, block, test): a device of the block (the top-level
    instance, or "" for the top level) for which the test holds is in the
    group. Every device must be in exactly one group."""

    def __init__(self, netlist, rules):
        self.netlist = netlist
        self.rules = tuple(rules)
        self.names = tuple(dict.fromkeys(group for group, _, _ in self.rules))
        self.members = {group: set() for group in self.names}

    def group_of(self, name):
        device = self.netlist.device(name)
        found = list(dict.fromkeys(group for group, block, test in self.rules
                                   if device.block == block and test(device)))
        if not found:
            raise NetlistError(f"the device {name} falls in no noise group")
        if len(found) > 1:
            raise NetlistError(f"the device {name} falls in the noise groups {', '.join(found)}")
        self.members[found[0]].add(name)
        return found[0]
