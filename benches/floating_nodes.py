"""Nodes of SPICE netlists that have no DC path to a driven node.

Usage: python3 benches/floating_nodes.py NETLIST [NETLIST ...]

Every file is read as an included netlist (no title line). A node is driven if it is a port of its
subcircuit, ground (0, gnd) or a .global node; every other node needs a chain of conducting
branches to one. At DC a branch conducts through a resistor of 1e12 ohm or less (ngspice's gmin is
1e-12 S and its pivot tolerance 1e-13 S, so a higher one leaves the node singular), an inductor,
a voltage source, a diode, a MOS channel, and the output of an E or H source. Capacitors, current
sources, MOS gates and bulks conduct nothing. A subcircuit instance joins the ports that are
joined inside it, with the kit's devices by the table below.

Prints one line per floating node (subcircuit, node, and the elements that reach it) and the
count, and exits 1 if any node floats. A line or element it cannot read, an unknown subcircuit or
a missing file ends it with exit 2: no netlist passes unread.
"""

import collections
import re
import sys


# 1/gmin: ngspice's default gmin is 1e-12 S
MAX_OHMS = 1e12
GROUNDS = {"0", "gnd"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
# SG13G2 devices: terminal count and the groups of terminals that conduct to each other at DC
KIT = {
    "sg13_lv_nmos": (4, [(0, 2)]),
    "sg13_lv_pmos": (4, [(0, 2)]),
    "sg13_hv_nmos": (4, [(0, 2)]),
    "sg13_hv_pmos": (4, [(0, 2)]),
    "rppd": (3, [(0, 1)]),
    "rsil": (3, [(0, 1)]),
    "rhigh": (3, [(0, 1)]),
    "cap_cmim": (2, []),
    "cap_rfcmim": (3, []),
    "pnpmpa": (3, [(0, 1, 2)]),
    "dantenna": (2, [(0, 1)]),
    "dpantenna": (2, [(0, 1)]),
}
# element letter: node count and the groups that conduct (R is judged by its value)
PRIMITIVES = {
    "c": (2, []), "l": (2, [(0, 1)]), "v": (2, [(0, 1)]), "i": (2, []), "d": (2, [(0, 1)]),
    "e": (4, [(0, 1)]), "g": (4, []), "h": (2, [(0, 1)]), "f": (2, []), "m": (4, [(0, 2)]),
}
# cards that hold no element and join no node
QUIET_CARDS = {".param", ".model", ".end", ".option", ".options", ".temp"}


class NetlistError(Exception):
    """A netlist that cannot be read to the end."""


Element = collections.namedtuple("Element", "name nodes model value where")


class Circuit:
    """One subcircuit, or the top level (name None), as read."""

    def __init__(self, name, ports, where):
        self.name = name
        self.ports = ports
        self.where = where
        self.elements = []


def number(text):
    """A SPICE number with its scale suffix, or None."""
    match = NUMBER.match(text.lower())
    if not match:
        return None
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(path):
    """(where, text) of each card: comments dropped, continuations joined."""
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    cards = []
    for number_, line in enumerate(raw, start=1):
        line = re.sub(r"\s(;|\$\s).*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{path}:{number_}: continuation with no card before it")
            cards[-1][1] += " " + line[1:].strip()
        else:
            cards.append([f"{path}:{number_}", line])
    return cards


def split_card(text):
    """Positional words and key=value parameters of a card; braces may hold spaces."""
    text = re.sub(r"\s*=\s*", "=", text)
    params = {}

    def keep(match):
        params[match[1].lower()] = match[2]
        return " "
    text = re.sub(r"(\S+)=(\{[^}]*\}|\S+)", keep, text)
    words = text.split()
    if any(c in word for word in words for c in "{}=()"):
        raise NetlistError(f"unreadable words in '{text.strip()[:60]}'")
    return words, params


def read(paths):
    """Subcircuits by lower-case name, the top level and the .global nodes of the files."""
    circuits = {}
    top = Circuit(None, [], "top level")
    globals_ = set(GROUNDS)
    for path in paths:
        current = top
        for where, text in logical_lines(path):
            words, params = split_card(text)
            if not words:
                raise NetlistError(f"{where}: a card of parameters alone")
            head = words[0].lower()
            if head == ".subckt":
                if current is not top:
                    raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
                if len(words) < 2:
                    raise NetlistError(f"{where}: .subckt with no name")
                ports = [word for word in words[2:] if word.lower() != "params:"]
                current = Circuit(words[1], ports, where)
                if words[1].lower() in circuits:
                    raise NetlistError(f"{where}: subcircuit {words[1]} defined twice")
                circuits[words[1].lower()] = current
            elif head == ".ends":
                if current is top:
                    raise NetlistError(f"{where}: .ends with no .subckt")
                current = top
            elif head == ".global":
                globals_.update(word.lower() for word in words[1:])
            elif head in QUIET_CARDS:
                continue
            elif head.startswith("."):
                raise NetlistError(f"{where}: card {words[0]} is not followed by this check")
            else:
                current.elements.append(element(where, words, params))
        if current is not top:
            raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return circuits, top, globals_


def element(where, words, params):
    letter = words[0][0].lower()
    if letter == "k":
        return Element(words[0], [], None, None, where)
    if letter == "x":
        if len(words) < 3:
            raise NetlistError(f"{where}: instance {words[0]} has no nodes")
        return Element(words[0], words[1:-1], words[-1].lower(), None, where)
    if letter == "r":
        if len(words) < 3:
            raise NetlistError(f"{where}: resistor {words[0]} has no two nodes")
        text = words[3] if len(words) > 3 else params.get("r", "")
        value = number(text)
        if value is None or len(words) > 4:
            raise NetlistError(f"{where}: cannot read the value of {words[0]}")
        return Element(words[0], words[1:3], None, value, where)
    if letter not in PRIMITIVES:
        raise NetlistError(f"{where}: element {words[0]} is of a kind this check does not judge")
    count = PRIMITIVES[letter][0]
    if len(words) < count + 1:
        raise NetlistError(f"{where}: {words[0]} has fewer than {count} nodes")
    return Element(words[0], words[1:count + 1], None, None, where)


class Joins:
    """Union-find over node names."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, nodes):
        roots = [self.find(node) for node in nodes]
        for root in roots[1:]:
            self.parent[root] = roots[0]


def conducting(item, circuits, summaries, stack):
    """Groups of the element's node positions that conduct at DC."""
    letter = item.name[0].lower()
    if letter == "r":
        return [(0, 1)] if item.value <= MAX_OHMS else []
    if letter == "x":
        if item.model in circuits:
            child = circuits[item.model]
            if len(child.ports) != len(item.nodes):
                raise NetlistError(f"{item.where}: {item.name} has {len(item.nodes)} nodes, "
                                   f"{child.name} {len(child.ports)} ports")
            return summary(child, circuits, summaries, stack)
        if item.model in KIT:
            count, groups = KIT[item.model]
            if len(item.nodes) != count:
                raise NetlistError(f"{item.where}: {item.name} has {len(item.nodes)} nodes, "
                                   f"{item.model} {count}")
            return groups
        raise NetlistError(f"{item.where}: subcircuit {item.model} is neither defined nor a kit device")
    return PRIMITIVES.get(letter, (0, []))[1]


def components(circuit, circuits, summaries, stack):
    joins = Joins()
    for node in circuit.ports:
        joins.find(node.lower())
    for item in circuit.elements:
        nodes = [node.lower() for node in item.nodes]
        for node in nodes:
            joins.find(node)
        for group in conducting(item, circuits, summaries, stack):
            joins.join([nodes[position] for position in group])
    return joins


def summary(circuit, circuits, summaries, stack):
    """Groups of port positions that the subcircuit joins inside."""
    key = circuit.name.lower()
    if key in summaries:
        return summaries[key]
    if key in stack:
        raise NetlistError(f"{circuit.where}: {circuit.name} instantiates itself")
    stack.add(key)
    joins = components(circuit, circuits, summaries, stack)
    stack.discard(key)
    groups = collections.defaultdict(list)
    for position, port in enumerate(circuit.ports):
        groups[joins.find(port.lower())].append(position)
    summaries[key] = [tuple(group) for group in groups.values() if len(group) > 1]
    return summaries[key]


def floating(paths):
    """(circuit name, node, elements reaching it) of every node with no DC path, in file order."""
    circuits, top, globals_ = read(paths)
    summaries = {}
    found = []
    for circuit in [*circuits.values(), top]:
        joins = components(circuit, circuits, summaries, set())
        driven = {joins.find(node.lower()) for node in circuit.ports}
        driven |= {joins.find(node) for node in globals_ if node in joins.parent}
        reached = collections.defaultdict(list)
        for item in circuit.elements:
            for node in item.nodes:
                reached[node.lower()].append(item.name)
        for node in reached:
            if node not in globals_ and joins.find(node) not in driven:
                found.append((circuit.name or "(top)", node, reached[node]))
    return found


def describe(names):
    """'C x12, R x1' from the elements' names."""
    kinds = collections.Counter(name[0].upper() for name in names)
    return ", ".join(f"{kind} x{count}" for kind, count in sorted(kinds.items()))


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        found = floating(argv[1:])
    except NetlistError as error:
        print(f"floating_nodes: {error}", file=sys.stderr)
        return 2
    for circuit, node, names in found:
        print(f"{circuit} {node}: {describe(names)}")
    print(f"floating nodes: {len(found)}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
