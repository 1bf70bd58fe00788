"""Gate-count check of the GasP loops."""

import dataclasses
import pathlib
import re
import sys

import networkx as nx

from . import rules as r
from .template import LOOP_COUNTS, is_keeper

RAILS = ("VDD", "VSS")
STATE_WIRES = ("pred", "succ")
KINDS = {r.NMOS: "nmos", r.PMOS: "pmos"}
SENSE = {"VDD": "pmos", "VSS": "nmos"}

# inline comments as ngspice reads them: `;` or `//` anywhere, `$` after a blank or a comma
COMMENT = re.compile(r";|//|(?:^|[\s,])\$")

# channel paths followed from one gate output, at most: a bound on a badly built netlist
MAX_PATH_STEPS = 100000

# SPICE scale suffixes as powers of ten
SCALE = {"": 0, "t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)

# a piece of a net, as signoff extract names it with parasitics = "rc"
PIECE = re.compile(r"(.+?)__.+")


class LoopError(Exception):
    """A netlist that the check cannot read or classify; the message names the file and line."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    d: str
    g: str
    s: str
    w: float   # um, times the multiplier m
    l: float   # um
    line: int

    @property
    def weak(self):
        return is_keeper(self.w, self.l)


@dataclasses.dataclass(frozen=True)
class Resistor:
    name: str
    a: str
    b: str
    line: int


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    path: str
    line: int
    resistors: int = 0


@dataclasses.dataclass(frozen=True)
class Gate:
    devices: tuple     # device names in netlist order
    inputs: tuple      # gate nets that drive an output
    outputs: tuple
    keepers: tuple     # devices only on keeper paths: they drive no edge

    @property
    def name(self):
        return "+".join(self.devices)


# Reading -----------------------------------------------------------------------------------------
def _number(text, where):
    """A SPICE number with its scale suffix."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise LoopError(f"{where}: cannot read the number {text!r}")
    value, suffix = found.groups()
    return float(value) * 10 ** SCALE[(suffix or "").lower()]


def _um(text, where):
    """A SPICE length in um, rounded clear of the float error of the scaling."""
    return round(_number(text, where) * 10 ** 6, 9)


def lines(path):
    """Logical lines of a netlist as (number of the first line, text), comments cut and
    continuations joined."""
    joined = []
    for number, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        text = raw.strip()
        if text.startswith("*"):
            continue
        text = COMMENT.split(text, maxsplit=1)[0].strip()

        # join a + line across comment and blank lines, as ngspice does
        if text.startswith("+"):
            if not joined:
                raise LoopError(f"{path}:{number}: continuation line with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        elif text:
            joined.append((number, text))
    return joined


def _net(name):
    """A net name read case-insensitively, as SPICE reads it; the rails keep their upper case."""
    upper = name.upper()
    return upper if upper in RAILS else name.lower()


def _device(words, path, line):
    """One transistor line (M or X): name d g s b model key=value ..."""
    where = f"{path}:{line}"
    if len(words) < 6:
        raise LoopError(f"{where}: cannot read the device line {' '.join(words)!r}")
    name, model = words[0], words[5]
    d, g, s = (_net(net) for net in words[1:4])
    if model.lower() not in KINDS:
        raise LoopError(f"{where}: cannot classify {name}: {model} is not {' or '.join(KINDS)}")

    # ngspice reads a comma between a device's parameters as a blank, but refuses one between a
    # subcircuit call's parameters, or drops the parameter after ` ,`
    parameters = " ".join(words[6:])
    if "," in parameters and name[0] in "xX":
        raise LoopError(f"{where}: cannot read the commas in {name}: ngspice refuses them between the "
                        f"parameters of a subcircuit call")
    values = {}
    for word in parameters.replace(",", " ").split():
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise LoopError(f"{where}: cannot read {word!r} in device {name}")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise LoopError(f"{where}: device {name} has no {key}")
    w, l = _um(values["w"], where) * _number(values.get("m", "1"), where), _um(values["l"], where)
    if w <= 0 or l <= 0:
        raise LoopError(f"{where}: device {name} has w = {w} um, l = {l} um")
    return Device(name, KINDS[model.lower()], d, g, s, w, l, line)


def _channel(device, path):
    """Refuse a device whose channel serves no gate, once its nets are joined."""
    where = f"{path}:{device.line}"
    if device.d == device.s and device.d not in RAILS:
        raise LoopError(f"{where}: cannot classify {device.name}: its drain and source are both {device.d}")
    if device.d in RAILS and device.s in RAILS:
        raise LoopError(f"{where}: cannot classify {device.name}: its channel joins {device.d} and {device.s} only")


def _resistor(words, path, line):
    """One resistor line: name a b value."""
    where = f"{path}:{line}"
    if len(words) != 4:
        raise LoopError(f"{where}: cannot read the resistor line {' '.join(words)!r}")
    ohms = _number(words[3], where)
    if ohms <= 0:
        raise LoopError(f"{where}: resistor {words[0]} has {words[3]} ohms")
    return Resistor(words[0], _net(words[1]), _net(words[2]), line)


def _owner(net):
    """The net that a piece NET__* belongs to; any other name is its own."""
    found = PIECE.fullmatch(net)
    return _net(found.group(1)) if found else net


def _join(devices, resistors, path):
    """The devices with each resistor-joined group of pieces as one net, named by its piece that
    is no NET__* piece."""
    group = {}

    def root(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    # join each net's pieces; a resistor between two nets is a device that no gate holds
    for resistor in resistors:
        owners = _owner(resistor.a), _owner(resistor.b)
        if owners[0] != owners[1]:
            raise LoopError(f"{path}:{resistor.line}: resistor {resistor.name} joins two nets, "
                            f"{resistor.a} and {resistor.b}")
        group[root(resistor.a)] = root(resistor.b)

    # name each group by its net, else by its least piece
    members = {}
    for net in list(group):
        members.setdefault(root(net), []).append(net)
    name = {}
    for nets in members.values():
        plain = [net for net in nets if not PIECE.fullmatch(net)]
        for net in nets:
            name[net] = plain[0] if plain else min(nets)

    def joined(net):
        return name.get(net, net)

    return [dataclasses.replace(device, d=joined(device.d), g=joined(device.g), s=joined(device.s))
            for device in devices]


def read(path):
    """Every subcircuit of a CDL or extracted netlist, as Cells."""
    cells, current = [], None
    for number, text in lines(path):
        where = f"{path}:{number}"
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise LoopError(f"{where}: cannot read {text!r}")
            ports = tuple(_net(port) for port in words[2:])
            current = {"name": words[1], "ports": ports, "devices": [], "resistors": [], "line": number}
        elif head == ".ends":
            if not current:
                raise LoopError(f"{where}: .ends without .subckt")
            devices = _join(current["devices"], current["resistors"], path)
            for device in devices:
                _channel(device, path)
            cells.append(Cell(current["name"], current["ports"], tuple(devices), str(path), current["line"],
                              len(current["resistors"])))
            current = None
        elif head == ".end" and not current:
            continue
        elif current and head[0] in "mx":
            current["devices"].append(_device(words, path, number))
        elif current and head[0] == "r":
            current["resistors"].append(_resistor(words, path, number))
        elif current and head[0] == "c" and len(words) == 4:
            _number(words[3], where)
        else:
            raise LoopError(f"{where}: cannot read {text!r}")
    if current:
        raise LoopError(f"{path}:{current['line']}: .subckt {current['name']} has no .ends")
    if not cells:
        raise LoopError(f"{path}: no .subckt")
    for cell in cells:
        seen = set()
        for device in cell.devices:
            if device.name.lower() in seen:
                raise LoopError(f"{path}:{device.line}: device {device.name} appears twice in {cell.name}")
            seen.add(device.name.lower())
    return cells


# Gates -------------------------------------------------------------------------------------------
def _paths_to_rails(start, devices, where):
    """Every simple channel path from a net to a rail that passes through no other rail, as
    (rail, devices)."""
    touching = {}
    for device in devices:
        for net in {device.d, device.s}:
            touching.setdefault(net, []).append(device)
    found, steps = [], 0
    stack = [(start, (start,), ())]
    while stack:
        net, seen, path = stack.pop()
        for device in touching.get(net, ()):
            if device in path:
                continue
            steps += 1
            if steps > MAX_PATH_STEPS:
                raise LoopError(f"{where}: more than {MAX_PATH_STEPS} channel paths from {start}")
            other = device.s if device.d == net else device.d
            if other in RAILS:
                found.append((other, path + (device,)))
            elif other not in seen:
                stack.append((other, seen + (other,), path + (device,)))
    return found


def _judge_rails(cell, name, output, paths, where):
    """Refuse an output that a gate cannot drive both ways: a rail it has no path to, a path through
    a device of the wrong kind, or a rail it reaches through a keeper alone."""
    wrong = {device for rail, devices in paths for device in devices if device.kind != SENSE[rail]}
    if wrong:
        device = min(wrong, key=lambda device: device.line)
        rail = next(rail for rail, devices in paths if device in devices)
        raise LoopError(f"{cell.path}:{device.line}: gate {name}: the channel path from {output} to {rail} "
                        f"has {device.kind} {device.name}")
    for rail in RAILS:
        if not any(end == rail for end, _ in paths):
            raise LoopError(f"{where}: gate {name}: {output} has no channel path to {rail}")

    # a state wire may reach one rail through its keeper alone, as the neighbour drives it that way
    weak = [rail for rail in RAILS
            if all(any(device.weak for device in devices) for end, devices in paths if end == rail)]
    if len(weak) > (1 if output in STATE_WIRES else 0):
        raise LoopError(f"{where}: gate {name}: {output} reaches {' and '.join(weak)} through keepers only")


def _analyse(cell):
    """The cell's gates and its edges (input net, output net, gate name)."""
    group = {}

    def root(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    # join the channel nets, cut at the rails
    for device in cell.devices:
        ends = [net for net in (device.d, device.s) if net not in RAILS]
        for net in ends:
            root(net)
        if len(ends) == 2:
            group[root(ends[0])] = root(ends[1])
    members = {}
    for device in cell.devices:
        net = device.d if device.d not in RAILS else device.s
        members.setdefault(root(net), []).append(device)

    # an output is a channel net that a transistor gate reads or a port: an internal series node
    # of a stack is neither, so a stack's inputs drive only the net that the stack serves
    read_nets = {device.g for device in cell.devices} | set(cell.ports)
    found, edges = [], []
    for devices in members.values():
        name = "+".join(device.name for device in devices)
        nets = {net for device in devices for net in (device.d, device.s) if net not in RAILS}
        outputs = sorted(net for net in nets if net in read_nets)
        where = f"{cell.path}:{devices[0].line}"
        if not outputs:
            raise LoopError(f"{where}: cannot classify the gate {name}: it drives no net that is read or a port")
        inputs, driving = set(), set()
        for output in outputs:
            paths = _paths_to_rails(output, devices, where)
            _judge_rails(cell, name, output, paths, where)
            for _, path in paths:
                # a series path with one weak device is a keeper, whatever the others are
                if any(device.weak for device in path):
                    continue
                for device in path:
                    driving.add(device.name)
                    if device.g not in RAILS:
                        inputs.add(device.g)
                        edges.append((device.g, output, name))
        found.append(Gate(devices=tuple(device.name for device in devices),
                          inputs=tuple(sorted(inputs)), outputs=tuple(outputs),
                          keepers=tuple(device.name for device in devices if device.name not in driving)))
    return found, edges


def gates(cell):
    """The cell's gates: channel-connected components, cut at the rails."""
    return _analyse(cell)[0]


def graph(cell):
    """Directed graph of the cell: a gate's input net to each output net it drives."""
    found, edges = _analyse(cell)
    digraph = nx.DiGraph()
    for gate in found:
        digraph.add_nodes_from(gate.outputs)
    for source, target, name in edges:
        digraph.add_edge(source, target, gate=name)
    return digraph


# Counts ------------------------------------------------------------------------------------------
def shortest_loop(digraph, wire):
    """The shortest cycle through a net as a list of nets from it back to it, or None."""
    if wire not in digraph:
        return None
    reach = nx.single_source_shortest_path(digraph, wire)
    ends = [net for net in digraph.predecessors(wire) if net in reach]
    if not ends:
        return None
    end = min(ends, key=lambda net: (len(reach[net]), net))
    return reach[end] + [wire]


def shortest_path(digraph, source, target):
    """The shortest path as a list of nets, or None."""
    try:
        return nx.shortest_path(digraph, source, target)
    except (nx.NetworkXNoPath, nx.NodeNotFound):
        return None


def kind(cell):
    """The LOOP_COUNTS entry of the cell's kind of stage, from its name."""
    for prefix, counts in LOOP_COUNTS.items():
        if cell.name.lower().startswith(prefix + "_"):
            return counts
    known = ", ".join(f"{prefix}_*" for prefix in LOOP_COUNTS)
    raise LoopError(f"{cell.path}:{cell.line}: no loop counts for {cell.name}; the check knows {known}")


def check(cell):
    """Print the cell's loops and counts; return the (passed, text) lines."""
    counts = kind(cell)
    for wire in STATE_WIRES:
        if wire not in cell.ports:
            raise LoopError(f"{cell.path}:{cell.line}: state wire {wire} is missing from {cell.name}")
    digraph = graph(cell)
    results = []

    def judge(label, what, path, want):
        if path is None:
            print(f"  {label}: none")
            results.append((False, f"{cell.name}: there is no {what}; it must have {want} gates"))
            return
        count = len(path) - 1
        print(f"  {label}: {count} gates: {' -> '.join(path)}")
        text = f"{cell.name}: the shortest {what} has {count} gates"
        results.append((count == want, text if count == want else f"{text}, not {want}"))

    pred, succ = STATE_WIRES
    for wire in STATE_WIRES:
        judge(f"loop through {wire}", f"loop through {wire}", shortest_loop(digraph, wire), counts["loop"])
    judge(f"forward, {pred} to {succ}", f"forward path from {pred} to {succ}", shortest_path(digraph, pred, succ),
          counts["forward"])
    judge(f"reverse, {succ} to {pred}", f"reverse path from {succ} to {pred}", shortest_path(digraph, succ, pred),
          counts["reverse"])
    return results


def main(paths):
    """Check every cell of every netlist; return the exit status."""
    if not paths:
        print("usage: python -m jetway.loops NETLIST [NETLIST ...]")
        return 2
    failed = checked = 0
    for path in paths:
        try:
            cells = read(path)
        except (LoopError, OSError, UnicodeDecodeError) as error:
            print(f"FAIL {error}")
            failed += 1
            continue
        for cell in cells:
            joined = f", {cell.resistors} resistors joined" if cell.resistors else ""
            print(f"{path}: {cell.name}, {len(cell.devices)} transistors{joined}")
            try:
                results = check(cell)
            except LoopError as error:
                print(f"FAIL {error}")
                failed += 1
                continue
            for passed, text in results:
                print(f"{'PASS' if passed else 'FAIL'} {text}")
                failed += not passed
            checked += 1
    print(f"loops: cells checked {checked}, failures {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
