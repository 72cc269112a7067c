from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from typing import Dict, FrozenSet, Iterable, List, Mapping, Optional, Sequence, Tuple, Union

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

__all__ = [
    "NetlistError",
    "NetworkError",
    "Resistor",
    "Device",
    "Netlist",
    "Network",
    "Cell",
    "net_of",
    "parse_netlist",
    "read_netlist",
    "pick_cells",
    "bypass_plate",
    "wire_figures",
    "CELL_NUMBERS",
    "FINGER_MODEL",
    "SOURCE_NET",
    "BYPASS_NET",
    "BYPASS_MODEL",
]

PathLike = Union[str, "os.PathLike[str]"]

CELL_NUMBERS = (1, 2, 3, 4)
FINGER_MODEL = "sg13_lv_nmos"
SOURCE_NET = "VSS"
BYPASS_NET = "xgate_gt"
BYPASS_MODEL = "cap_cmim"

GROUND_NODES = frozenset({"0", "gnd"})

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# element letters read only as far as their nodes go
_OTHER_ELEMENTS = set("bcdefghijklnopqstuvwyz")
_IGNORED_DOT_LINES = {".param", ".model", ".option", ".options"}

# largest relative residual trusted
_RESIDUAL_LIMIT = 1e-9


class NetlistError(ValueError):
    def __init__(self, source: str, message: str, line: Optional[int] = None):
        self.source = source
        self.line = line
        self.reason = message
        where = f"{source}:{line}" if line is not None else source
        super().__init__(f"{where}: {message}")


class NetworkError(ValueError):
    pass


@dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    ohms: float


@dataclass(frozen=True)
class Device:
    name: str
    nodes: Tuple[str, ...]
    model: str
    params: Mapping[str, str] = field(default_factory=dict, compare=False)


@dataclass
class Netlist:
    name: str
    ports: Tuple[str, ...]
    resistors: List[Resistor]
    devices: List[Device]
    grounded: List[Resistor]
    source: str = "<text>"


def net_of(node: str) -> str:
    """The net of a piece: NET__piece is on NET, a bare name is the net's own node."""
    return node.split("__", 1)[0]


def spice_number(text: str) -> float:
    match = _NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return value


def _logical_lines(text: str, source: str) -> List[Tuple[int, str]]:
    lines: List[Tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(source, "a continuation line with no line before it", number)
            start, before = lines[-1]
            lines[-1] = (start, before + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _split_params(words: Sequence[str], source: str, line: int) -> Tuple[List[str], Dict[str, str]]:
    """Words before the first key=value, and the key=value words after them."""
    plain: List[str] = []
    params: Dict[str, str] = {}
    for word in words:
        if word.lower() == "params:":
            continue
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(source, f"'{word}' is not a key=value parameter", line)
            params[key] = value
        elif params:
            raise NetlistError(source, f"'{word}' follows the parameters", line)
        else:
            plain.append(word)
    return plain, params


def _resistor(words: List[str], source: str, line: int) -> Resistor:
    plain, _ = _split_params(words, source, line)
    if len(plain) != 4:
        raise NetlistError(source, f"resistor {words[0]} needs two nodes and a value: '{' '.join(words)}'", line)
    name, a, b, text = plain
    try:
        ohms = spice_number(text)
    except ValueError:
        raise NetlistError(source, f"resistor {name} has the value '{text}', which is not a number", line) from None
    if not np.isfinite(ohms) or ohms <= 0:
        raise NetlistError(source, f"resistor {name} has the value {text}: a wire needs a positive resistance", line)
    return Resistor(name, a, b, ohms)


def _device(words: List[str], source: str, line: int) -> Device:
    plain, params = _split_params(words[1:], source, line)
    if len(plain) < 2:
        raise NetlistError(source, f"device {words[0]} needs nodes and a model: '{' '.join(words)}'", line)
    return Device(words[0], tuple(plain[:-1]), plain[-1], params)


def parse_netlist(text: str, source: str = "<text>", subckt: Optional[str] = None) -> Netlist:
    """The flat subcircuit subckt (or the only one) of an extracted netlist: resistors and devices.

    Resistors to ground hold floating pieces and are kept apart in grounded, out of the network.
    """
    found: Dict[str, Netlist] = {}
    current: Optional[Netlist] = None
    opened_at = 0
    for line, logical in _logical_lines(text, source):
        words = logical.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(source, f".subckt inside {current.name}, which has no .ends: a flat netlist "
                                           "is expected", line)
            if len(words) < 2:
                raise NetlistError(source, ".subckt with no name", line)
            ports, _ = _split_params(words[2:], source, line)
            current = Netlist(words[1], tuple(ports), [], [], [], source)
            opened_at = line
            continue
        if head == ".ends":
            if current is None:
                raise NetlistError(source, ".ends with no .subckt before it", line)
            if len(words) > 1 and words[1] != current.name:
                raise NetlistError(source, f".ends {words[1]} closes .subckt {current.name}", line)
            if current.name in found:
                raise NetlistError(source, f"subcircuit {current.name} is defined twice", line)
            found[current.name] = current
            current = None
            continue
        if current is None:
            continue
        if head.startswith("."):
            if head in _IGNORED_DOT_LINES:
                continue
            raise NetlistError(source, f"'{words[0]}' inside subcircuit {current.name} is not read here", line)
        letter = head[0]
        if letter == "r":
            resistor = _resistor(words, source, line)
            if resistor.a.lower() in GROUND_NODES or resistor.b.lower() in GROUND_NODES:
                current.grounded.append(resistor)
            else:
                current.resistors.append(resistor)
        elif letter in "xm":
            current.devices.append(_device(words, source, line))
        elif letter in _OTHER_ELEMENTS:
            if len(words) < 3:
                raise NetlistError(source, f"element {words[0]} has fewer than two nodes: '{logical}'", line)
        else:
            raise NetlistError(source, f"line not understood: '{logical}'", line)
    if current is not None:
        raise NetlistError(source, f"subcircuit {current.name} (line {opened_at}) has no .ends: the netlist is "
                                   "truncated")
    if not found:
        raise NetlistError(source, "no .subckt in the netlist")
    if subckt is None:
        if len(found) > 1:
            raise NetlistError(source, f"several subcircuits ({', '.join(sorted(found))}) and none named")
        return next(iter(found.values()))
    if subckt not in found:
        raise NetlistError(source, f"no subcircuit {subckt} (found {', '.join(sorted(found))})")
    return found[subckt]


def read_netlist(path: PathLike, subckt: Optional[str] = None) -> Netlist:
    with open(path, encoding="utf-8", errors="strict") as stream:
        text = stream.read()
    return parse_netlist(text, os.fspath(path), subckt)


class Network:
    """The wires of a netlist as conductances between pieces; nodes are indexed in name order, so a
    solve does not depend on the order of the netlist's lines."""

    def __init__(self, resistors: Iterable[Resistor]):
        resistors = list(resistors)
        if not resistors:
            raise NetworkError("the netlist holds no wire resistors: it was not extracted with wire resistance "
                               "(parasitics = \"rc\")")
        self.nodes: List[str] = sorted({wire.a for wire in resistors} | {wire.b for wire in resistors})
        self.index: Dict[str, int] = {node: position for position, node in enumerate(self.nodes)}
        edges = sorted((min(self.index[wire.a], self.index[wire.b]), max(self.index[wire.a], self.index[wire.b]),
                        wire.ohms) for wire in resistors if wire.a != wire.b)
        self.first = np.array([edge[0] for edge in edges], dtype=np.int64)
        self.second = np.array([edge[1] for edge in edges], dtype=np.int64)
        self.siemens = 1.0 / np.array([edge[2] for edge in edges], dtype=float)
        size = len(self.nodes)
        adjacency = sparse.coo_matrix((np.ones(len(edges)), (self.first, self.second)), shape=(size, size))
        _, self.component = connected_components(adjacency, directed=False)

    def _check_sets(self, sets: Mapping[str, FrozenSet[str]], port: str) -> None:
        for label, nodes in sets.items():
            if not nodes:
                raise NetworkError(f"{label}: no nodes")
        seen: Dict[str, str] = {}
        reference = None
        for node in sorted(sets[port]):
            if node not in self.index:
                raise NetworkError(f"{port}: node {node} is on no wire resistor")
            if reference is None:
                reference = self.component[self.index[node]]
            elif self.component[self.index[node]] != reference:
                raise NetworkError(f"{port}: its nodes are not joined by wires ({node})")
        for label, nodes in sets.items():
            for node in sorted(nodes):
                if node in seen:
                    raise NetworkError(f"{label} and {seen[node]} share the node {node}: the netlist has no "
                                       "resistance between them")
                seen[node] = label
                if label == port:
                    continue
                if node not in self.index:
                    raise NetworkError(f"{label}: node {node} is on no wire resistor, so it has no path to {port}")
                if self.component[self.index[node]] != reference:
                    raise NetworkError(f"{label}: node {node} has no path through wires to {port}")

    def _potentials(self, sets: Mapping[str, FrozenSet[str]], inject: str, port: str) -> Dict[str, float]:
        """Potentials of the tied sets with 1 A in at inject and out at port, the port at 0 V.

        Each set's nodes are tied into one node; nodes in no set float.
        """
        self._check_sets(sets, port)
        labels = sorted(sets)
        merged = np.arange(len(self.nodes)) + len(labels)
        for position, label in enumerate(labels):
            for node in sets[label]:
                merged[self.index[node]] = position
        port_component = self.component[self.index[next(iter(sets[port]))]]
        keep = self.component == port_component
        first, second = merged[self.first], merged[self.second]
        used = keep[self.first] & (first != second)
        first, second, siemens = first[used], second[used], self.siemens[used]

        # port's component, port last
        present = np.unique(np.concatenate([first, second, np.arange(len(labels))]))
        port_slot = labels.index(port)
        present = np.concatenate([present[present != port_slot], [port_slot]])
        slot = np.full(int(present.max()) + 1, -1, dtype=np.int64)
        slot[present] = np.arange(len(present))
        first, second = slot[first], slot[second]
        size = len(present)
        rows = np.concatenate([first, second, first, second])
        cols = np.concatenate([first, second, second, first])
        values = np.concatenate([siemens, siemens, -siemens, -siemens])
        laplacian = sparse.csc_matrix((values, (rows, cols)), shape=(size, size))
        reduced = laplacian[:-1, :-1].tocsc()

        current = np.zeros(size - 1)
        current[slot[labels.index(inject)]] = 1.0
        volts = spsolve(reduced, current)
        residual = np.linalg.norm(reduced @ volts - current) / np.linalg.norm(current)
        if not np.all(np.isfinite(volts)) or residual > _RESIDUAL_LIMIT:
            raise NetworkError(f"the solve from {inject} to {port} is not accurate (relative residual "
                               f"{residual:.3g})")
        return {label: 0.0 if label == port else float(volts[slot[position]])
                for position, label in enumerate(labels)}

    def effective_resistance(self, tied: Iterable[str], port: Iterable[str], name: str = "set",
                             port_name: str = "port") -> float:
        """Resistance between the nodes of tied, tied together, and the nodes of port, tied together."""
        if name == port_name:
            raise NetworkError(f"the set and the port are both named {name}")
        sets = {name: frozenset(tied), port_name: frozenset(port)}
        ohms = self._potentials(sets, name, port_name)[name]
        if not ohms > 0:
            raise NetworkError(f"{name}: resistance to {port_name} came out {ohms:.6g} ohm")
        return ohms

    def transfer_resistance(self, inject: Iterable[str], port: Iterable[str], probe: Iterable[str],
                            names: Tuple[str, str, str] = ("inject", "port", "probe")) -> float:
        """V(probe) / I with I in at inject (tied) and out at port (tied), nothing in or out at probe (tied)."""
        inject_name, port_name, probe_name = names
        if len(set(names)) != 3:
            raise NetworkError(f"the three sets need three names, not {names}")
        sets = {inject_name: frozenset(inject), port_name: frozenset(port), probe_name: frozenset(probe)}
        volts = self._potentials(sets, inject_name, port_name)
        ohms = volts[probe_name]
        if not ohms >= 0 or ohms > volts[inject_name] * (1 + _RESIDUAL_LIMIT):
            raise NetworkError(f"{probe_name}: transfer resistance came out {ohms:.6g} ohm, outside 0 to "
                               f"{volts[inject_name]:.6g} ohm")
        return ohms


@dataclass(frozen=True)
class Cell:
    number: int
    fingers: Tuple[str, ...]
    drains: FrozenSet[str]
    gates: FrozenSet[str]
    sources: FrozenSet[str]

    @property
    def gate_net(self) -> str:
        return f"G{self.number}"

    @property
    def drain_net(self) -> str:
        return f"D{self.number}"


def pick_cells(netlist: Netlist, numbers: Sequence[int] = CELL_NUMBERS, model: str = FINGER_MODEL,
               source_net: str = SOURCE_NET) -> List[Cell]:
    """Each cell's fingers (the MOS devices whose gate is on net G<n>) and their terminal pieces.

    A finger's drain is its terminal on net D<n>, its source the one on the source net; dummy fingers,
    gated on the source net, belong to no cell.
    """
    cells = []
    for number in numbers:
        gate_net, drain_net = f"G{number}", f"D{number}"
        fingers, drains, gates, sources = [], set(), set(), set()
        for device in netlist.devices:
            if device.model.lower() != model.lower():
                continue
            if len(device.nodes) != 4:
                raise NetlistError(netlist.source, f"{model} {device.name} has {len(device.nodes)} nodes, not "
                                                   "drain, gate, source and bulk")
            drain, gate, source, _ = device.nodes
            if net_of(gate) != gate_net:
                continue
            ends = {net_of(drain): drain, net_of(source): source}
            if set(ends) != {drain_net, source_net}:
                raise NetlistError(netlist.source, f"finger {device.name} of cell {number} has its drain and "
                                                   f"source on {net_of(drain)} and {net_of(source)}, not "
                                                   f"{drain_net} and {source_net}")
            fingers.append(device.name)
            drains.add(ends[drain_net])
            sources.add(ends[source_net])
            gates.add(gate)
        if not fingers:
            raise NetlistError(netlist.source, f"cell {number} has no fingers: no {model} has its gate on {gate_net}")
        cells.append(Cell(number, tuple(sorted(fingers)), frozenset(drains), frozenset(gates), frozenset(sources)))
    return cells


def bypass_plate(netlist: Netlist, top_net: str = BYPASS_NET, bottom_net: str = SOURCE_NET,
                 model: str = BYPASS_MODEL) -> Tuple[Tuple[str, ...], FrozenSet[str]]:
    """The capacitors between top_net and bottom_net, and their pieces on bottom_net."""
    names, plate = [], set()
    for device in netlist.devices:
        if device.model.lower() != model.lower():
            continue
        if len(device.nodes) != 2:
            raise NetlistError(netlist.source, f"{model} {device.name} has {len(device.nodes)} nodes, not two")
        nets = [net_of(node) for node in device.nodes]
        if sorted(nets) != sorted([top_net, bottom_net]):
            continue
        names.append(device.name)
        plate.add(device.nodes[nets.index(bottom_net)])
    if not names:
        raise NetlistError(netlist.source, f"no {model} between {top_net} and {bottom_net}")
    return tuple(sorted(names)), frozenset(plate)


def _require_ports(netlist: Netlist, nets: Iterable[str]) -> None:
    missing = [net for net in nets if net not in netlist.ports]
    if missing:
        raise NetlistError(netlist.source, f"subcircuit {netlist.name} has no port {', '.join(missing)}")


def wire_figures(netlist: Netlist, numbers: Sequence[int] = CELL_NUMBERS) -> Dict[str, float]:
    """Finger counts, each cell's drain, gate and source path, and the return shared with the bypass plate.

    dN_ohm, gN_ohm: the cell's drain (gate) terminals tied, to the port DN (GN). sN_ohm: the cell's
    source terminals tied, to the source port, the other cells' sources floating. shared_ohm: the
    plate's potential with 1 A in at all cells' sources and out at the source port.
    """
    cells = pick_cells(netlist, numbers)
    _, plate = bypass_plate(netlist)
    _require_ports(netlist, [SOURCE_NET] + [f"{kind}{n}" for n in numbers for kind in "DG"])
    network = Network(netlist.resistors)

    figures: Dict[str, float] = {}
    for cell in cells:
        figures[f"fingers{cell.number}"] = float(len(cell.fingers))
    for cell in cells:
        figures[f"d{cell.number}_ohm"] = network.effective_resistance(
            cell.drains, [cell.drain_net], f"drains of cell {cell.number}", cell.drain_net)
    for cell in cells:
        figures[f"g{cell.number}_ohm"] = network.effective_resistance(
            cell.gates, [cell.gate_net], f"gates of cell {cell.number}", cell.gate_net)
    for cell in cells:
        figures[f"s{cell.number}_ohm"] = network.effective_resistance(
            cell.sources, [SOURCE_NET], f"sources of cell {cell.number}", SOURCE_NET)

    all_sources = frozenset().union(*(cell.sources for cell in cells))
    figures["shared_ohm"] = network.transfer_resistance(
        all_sources, [SOURCE_NET], plate, ("sources of all cells", SOURCE_NET, f"{BYPASS_NET} bypass plate"))
    return figures
