"""The kit's Rd: the falling string traced in the netlist, its replica, and the trim code it needs."""

import math
import re
from pathlib import Path
from typing import NamedTuple

import measure
import oscsim
import trim_map

SHEET_OHMS = {"high": 2300.0, "low": 1700.0}

RESISTOR = re.compile(r"sky130_fd_pr__res_(x?)high_po(_\d+p\d+)?$")
FALLING_NODE = re.compile(r"(^|[_/.])nf$")
NODE_COUNTS = {"m": 4, "q": 3, "j": 3}


class Element(NamedTuple):
    name: str
    nodes: list
    model: str
    tail: list


class Piece(NamedTuple):
    element: Element
    near: str
    far: str

    @property
    def xhigh(self):
        return RESISTOR.match(self.element.model).group(1) == "x"


def logical_lines(text):
    """Lines with comments dropped and continuations joined, lower case, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise oscsim.SimError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_element(number, fields):
    kind = fields[0][0]
    if kind == "x":
        names = [f for f in fields[1:] if "=" not in f]
        if len(names) < 3:
            raise oscsim.SimError(f"line {number}: instance {fields[0]} has fewer than two nodes")
        model = names[-1]
        return Element(fields[0], names[:-1], model, fields[fields.index(model, 1):])
    count = NODE_COUNTS.get(kind, 2)
    if len(fields) < count + 1:
        raise oscsim.SimError(f"line {number}: element {fields[0]} has fewer than {count} nodes")
    value = fields[count + 1] if len(fields) > count + 1 else ""
    return Element(fields[0], fields[1:count + 1], value, fields[count + 1:])


def subcircuits(text):
    """Ports and elements of every subcircuit; elements outside any go under the name ''."""
    found = {"": ([], [])}
    current = ""
    for number, line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current:
                raise oscsim.SimError(f"line {number}: .subckt inside {current}")
            if len(fields) < 2:
                raise oscsim.SimError(f"line {number}: .subckt without a name")
            current = fields[1]
            found[current] = ([f for f in fields[2:] if "=" not in f], [])
        elif fields[0] == ".ends":
            if not current:
                raise oscsim.SimError(f"line {number}: .ends outside a subcircuit")
            current = ""
        elif not fields[0].startswith("."):
            found[current][1].append(parse_element(number, fields))
    if current:
        raise oscsim.SimError(f"subcircuit {current} has no .ends")
    return found


def falling_string(text, through_bypass=False):
    """Pieces of Rd in series from the falling Cd node (nf) to the far end, in order.

    In the 10 kHz range the string ends at the first node that a transistor also reaches (the
    junction with the 1 kHz extension, where the bypass closes); through_bypass follows the
    extension on to the Rd switch.
    """
    starts = []
    for name, (ports, elements) in subcircuits(text).items():
        pieces = [e for e in elements if e.name.startswith("x") and RESISTOR.match(e.model)]
        nodes = {node for piece in pieces for node in piece.nodes[:2] if FALLING_NODE.search(node)}
        starts += [(name, node, ports, elements, pieces) for node in sorted(nodes)]
    if not starts:
        raise oscsim.SimError("no res_xhigh_po or res_high_po piece on a net named nf")
    if len(starts) > 1:
        where = ", ".join(f"{node} in {name or 'the top level'}" for name, node, *_ in starts)
        raise oscsim.SimError(f"more than one falling Cd node: {where}")
    _, node, ports, elements, pieces = starts[0]

    # Bounded by the piece count, so a loop in the string cannot run on.
    transistors = [e for e in elements if e.name.startswith("x") and "fet_" in e.model]
    string, previous = [], None
    for _ in range(len(pieces) + 1):
        if string and not through_bypass and any(node in t.nodes[:3] for t in transistors):
            break
        onward = [p for p in pieces if p is not previous and node in p.nodes[:2]]
        if len(onward) > 1:
            names = ", ".join(p.name for p in onward)
            raise oscsim.SimError(f"Rd branches at {node} into {names}")
        if not onward:
            break
        piece = onward[0]
        if piece.nodes[0] == piece.nodes[1] or any(piece is s.element for s in string):
            raise oscsim.SimError(f"Rd loops back through {piece.name} at {node}")
        far = piece.nodes[1] if piece.nodes[0] == node else piece.nodes[0]
        string.append(Piece(piece, node, far))
        previous, node = piece, far

    # The far end must lead on to something that conducts, not only to capacitance.
    used = {id(s.element) for s in string}
    onward = [e for e in elements if id(e) not in used and node in e.nodes
              and not e.name.startswith("c") and "__cap_" not in e.model]
    if node not in ports and not onward:
        raise oscsim.SimError(f"Rd ends at {node}, which nothing else connects (a dead end)")

    # Wire resistance from an "rc" extraction would cut the string short here without a sign.
    wires = [e.name for e in onward if e.name.startswith("r")]
    if wires:
        raise oscsim.SimError(f"Rd meets wire resistors {', '.join(wires)} at {node}; trace it on a "
                              "capacitance-only extraction")
    if through_bypass:
        nested = [e.name for e in onward if e.name.startswith("x") and "sky130_fd_pr__" not in e.model]
        if nested:
            raise oscsim.SimError(f"Rd goes on into subcircuit {', '.join(nested)} at {node}; trace the "
                                  "1 kHz string on the flat extracted netlist")
    if not any(piece.xhigh for piece in string):
        raise oscsim.SimError(f"Rd from {string[0].near} to {node} has no res_xhigh_po piece")
    return string


def chain(pieces, prefix):
    """The pieces in series on fresh nodes PREFIX0 to PREFIXn, each keeping its own orientation."""
    lines = []
    for index, piece in enumerate(pieces):
        ends = {piece.near: f"{prefix}{index}", piece.far: f"{prefix}{index + 1}"}
        nodes = [ends[n] for n in piece.element.nodes[:2]] + ["0"] * (len(piece.element.nodes) - 2)
        lines.append(" ".join([f"X{prefix}{index}", *nodes, *piece.element.tail]))
    return "\n".join(lines)


def replica_deck(string, header, temperature):
    xhigh = [piece for piece in string if piece.xhigh]
    return f"""Rd replica
.include {header}
.temp {temperature}
{chain(string, 'rd_')}
{chain(xhigh, 'xh_')}
Vrd rd_0 0 1
Vrd_end rd_{len(string)} 0 0
Vxh xh_0 0 1
Vxh_end xh_{len(xhigh)} 0 0
.control
op
let rd_ohm = -1/i(Vrd)
let xhigh_ohm = -1/i(Vxh)
echo "replica $&rd_ohm $&xhigh_ohm"
.endc
.end
"""


def read_replica(log):
    for line in Path(log).read_text().splitlines():
        if line.startswith("replica "):
            fields = line.split()
            try:
                rd_total, xhigh = float(fields[1]), float(fields[2])
            except (IndexError, ValueError):
                raise oscsim.SimError(f"{log}: garbled replica line {line!r}") from None
            # a false operating point of the xhigh body shows as an absurd resistance
            if not (1e6 < rd_total < 2e8 and 1e5 < xhigh < rd_total):
                raise oscsim.SimError(f"replica gave Rd {rd_total:g} and xhigh {xhigh:g} ohm")
            return rd_total, xhigh
    raise oscsim.SimError(f"no replica figures in {log}")


def rd_replica(env):
    """Simulated Rd and its res_xhigh_po part, from a copy of the falling string in the netlist."""
    path = Path(env["netlist"])
    if not path.is_file():
        raise oscsim.SimError(f"netlist {path} is missing")
    try:
        string = falling_string(path.read_text(), through_bypass=bool(env.get("range_1k", 0)))
    except oscsim.SimError as error:
        raise oscsim.SimError(f"{path}: {error}") from None
    deck = replica_deck(string, env["header"], env["temp"])
    return read_replica(oscsim.run_deck(deck, "rd_replica", env["dir"]))


def kit_code(table, code, period, rd_total, xhigh_body, temperature, sheet, cap,
             target=oscsim.TARGET_PERIOD, range_1k=0):
    """Fractional code that the kit's Rd (xhigh coefficients restored) would need for the target."""
    kit = measure.kit_period(period, rd_total, xhigh_body, temperature, sheet)
    wanted = trim_map.cd_ff(table[code], cap, "fall", range_1k) * target / kit
    caps = [trim_map.cd_ff(b, cap, "fall", range_1k) for b in table]
    if wanted <= caps[0]:
        return -math.log(caps[0] / wanted) / math.log(caps[1] / caps[0])
    if wanted >= caps[-1]:
        return 63 + math.log(wanted / caps[-1]) / math.log(caps[-1] / caps[-2])
    for k in range(63):
        if caps[k] <= wanted <= caps[k + 1]:
            return k + math.log(wanted / caps[k]) / math.log(caps[k + 1] / caps[k])
    raise ValueError("trim map is not rising")
