"""Rewrite of Magic's netlists with resistance."""

import dataclasses
import math
import pathlib
import re
import sys

from jetway import loops
from jetway.char import grids

RAILS = ("VDD", "VSS")
BODY = 3

# a piece of one of Magic's nets: NET.t0 at a device terminal, NET.n0 inside the net
MAGIC_PIECE = re.compile(r"(.+)\.([tn]\d+)")

# inline comments as ngspice reads them: `;` or `//` anywhere, `$` after a blank or a comma

SCALE = {"": 0, "t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class RcError(Exception):
    """A netlist that cannot be read or rewritten; the message names the file and line."""


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    nets: tuple       # d, g, s, b
    model: str
    parameters: tuple  # (key, value) as written
    line: int


@dataclasses.dataclass(frozen=True)
class Element:
    name: str
    a: str
    b: str
    value: str
    line: int


@dataclasses.dataclass(frozen=True)
class Netlist:
    path: str
    name: str
    ports: tuple
    devices: tuple
    resistors: tuple
    capacitors: tuple
    line: int


# Reading -----------------------------------------------------------------------------------------
def number(text, where):
    """A SPICE number with its scale suffix."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise RcError(f"{where}: cannot read the number {text!r}")
    value, suffix = found.groups()
    return float(value) * 10 ** SCALE[(suffix or "").lower()]


def _lines(path):
    """Logical lines as (number of the first line, text), read as the loop check reads them."""
    try:
        return loops.lines(path)
    except (OSError, UnicodeDecodeError) as error:
        raise RcError(f"{path}: cannot read it: {error}") from None
    except loops.LoopError as error:
        raise RcError(str(error)) from None


def _device(words, where):
    """X name d g s b model key=value ..."""
    if len(words) < 7:
        raise RcError(f"{where}: cannot read the device line {' '.join(words)!r}")
    parameters = []
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise RcError(f"{where}: cannot read {word!r} in device {words[0]}")
        number(value, where)
        parameters.append((key.lower(), value))
    keys = [key for key, _ in parameters]
    for key in ("w", "l"):
        if key not in keys:
            raise RcError(f"{where}: device {words[0]} has no {key}")
    if len(set(keys)) != len(keys):
        raise RcError(f"{where}: device {words[0]} gives a parameter twice")
    return tuple(words[1:5]), words[5], tuple(parameters)


def _element(words, where, kind, line):
    """A resistor or capacitor line: name a b value."""
    if len(words) != 4:
        raise RcError(f"{where}: cannot read the {kind} line {' '.join(words)!r}")
    number(words[3], where)
    return Element(words[0], words[1], words[2], words[3], line)


def read(path):
    """The one subcircuit of a netlist of transistors, resistors and capacitors."""
    found, current = [], None
    for line, text in _lines(path):
        where = f"{path}:{line}"
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 3:
                raise RcError(f"{where}: cannot read {text!r}")
            current = {"name": words[1], "ports": tuple(words[2:]), "devices": [], "resistors": [],
                       "capacitors": [], "line": line}
        elif head == ".ends":
            if not current or len(words) > 2 or (len(words) == 2 and words[1] != current["name"]):
                raise RcError(f"{where}: cannot read {text!r}")
            found.append(Netlist(str(path), current["name"], current["ports"], tuple(current["devices"]),
                                 tuple(current["resistors"]), tuple(current["capacitors"]), current["line"]))
            current = None
        elif head == ".end" and not current:
            continue
        elif current and head[0] == "x":
            nets, model, parameters = _device(words, where)
            current["devices"].append(Device(words[0], nets, model, parameters, line))
        elif current and head[0] in "rc":
            kind = "resistor" if head[0] == "r" else "capacitor"
            current[f"{kind}s"].append(_element(words, where, kind, line))
        else:
            raise RcError(f"{where}: cannot read {text!r}")
    if current:
        raise RcError(f"{path}:{current['line']}: .subckt {current['name']} has no .ends")
    if len(found) != 1:
        raise RcError(f"{path}: {len(found)} subcircuits, not one")
    return found[0]


# Matching ----------------------------------------------------------------------------------------
def _check_devices(magic, capacitance):
    """Refuse two extractions whose devices differ in count, model or size, device by device."""
    if len(magic.devices) != len(capacitance.devices):
        raise RcError(f"{magic.path}: {len(magic.devices)} devices, but {capacitance.path} has "
                      f"{len(capacitance.devices)}")
    for ours, theirs in zip(magic.devices, capacitance.devices):
        where = f"{magic.path}:{ours.line}"
        if ours.model.lower() != theirs.model.lower():
            raise RcError(f"{where}: device {ours.name} is {ours.model}, but {theirs.name} of "
                          f"{capacitance.path}:{theirs.line} is {theirs.model}")
        given = dict(theirs.parameters)
        for key, value in ours.parameters:
            if key not in given:
                raise RcError(f"{where}: device {ours.name} has {key}, but {theirs.name} of "
                              f"{capacitance.path}:{theirs.line} has none")
            if not math.isclose(number(value, where), number(given[key], where), rel_tol=grids.SAME_SIZE, abs_tol=0):
                raise RcError(f"{where}: device {ours.name} has {key}={value}, but {theirs.name} of "
                              f"{capacitance.path}:{theirs.line} has {key}={given[key]}")


def _groups(magic):
    """{net or piece: the least name of its resistor-joined group}."""
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for device in magic.devices:
        for net in device.nets:
            root(net)
    for port in magic.ports:
        root(port)
    for resistor in magic.resistors:
        a, b = root(resistor.a), root(resistor.b)
        parent[max(a, b)] = min(a, b)
    return {net: root(net) for net in list(parent)}


def _owner(net):
    found = MAGIC_PIECE.fullmatch(net)
    return (found.group(1), found.group(2)) if found else (net.removesuffix("#"), None)


def _targets(magic, capacitance, group):
    """{group: net of the capacitance netlist} from the devices' terminals, one to one, and the
    groups that hold body terminals alone."""
    target, where_seen, used = {}, {}, {}
    for ours, theirs in zip(magic.devices, capacitance.devices):
        for terminal, (net, other) in enumerate(zip(ours.nets, theirs.nets)):
            key = group[net]
            if target.setdefault(key, other) != other:
                raise RcError(f"{magic.path}:{ours.line}: {net} of {ours.name} is {other} in "
                              f"{capacitance.path}:{theirs.line}, but {target[key]} at "
                              f"{magic.path}:{where_seen[key]}")
            where_seen.setdefault(key, ours.line)
            used.setdefault(key, set()).add(terminal)
    for port in magic.ports:
        key = group[port]
        if target.setdefault(key, port) != port:
            raise RcError(f"{magic.path}:{magic.line}: port {port} is {target[key]} in {capacitance.path}")
        used.setdefault(key, set()).add("port")

    # a well or the substrate reaches body terminals alone, and the row's taps tie it to its rail
    ties = {key for key, terminals in used.items() if terminals == {BODY}}
    for key in ties:
        if target[key] not in RAILS:
            raise RcError(f"{magic.path}: {key} holds only bodies, but is {target[key]} in {capacitance.path}")
    owners = {}
    for key, net in target.items():
        if key not in ties:
            owners.setdefault(net, []).append(key)
    for net, keys in owners.items():
        if len(keys) > 1:
            raise RcError(f"{magic.path}: {' and '.join(sorted(keys))} are separate nets, but both are {net} "
                          f"in {capacitance.path}")
    return target, ties


def _names(magic, capacitance, group, target, ties):
    """{Magic's net or piece: its name in the rewrite}: a net's named piece takes its name in the
    capacitance netlist, its other pieces NET__PIECE; a tie's pieces all take the rail's name."""
    members = {}
    for net, key in group.items():
        members.setdefault(key, []).append(net)
    known = {net.lower() for device in capacitance.devices for net in device.nets} | {
        port.lower() for port in capacitance.ports}
    names = {}
    for key, nets in members.items():
        if key not in target:
            raise RcError(f"{magic.path}: {', '.join(sorted(nets))} reach no device and no port")
        net = target[key]
        if key in ties:
            names.update({piece: net for piece in nets})
            continue
        owners = {_owner(piece)[0] for piece in nets}
        if len(owners) != 1:
            raise RcError(f"{magic.path}: resistors join pieces of {' and '.join(sorted(owners))}")

        # without a piece of the plain name, the least piece carries the net's name and capacitors
        plain = [piece for piece in nets if _owner(piece)[1] is None]
        named = plain[0] if plain else min(nets, key=lambda piece: (_owner(piece)[1][0],
                                                                     int(_owner(piece)[1][1:])))
        for piece in nets:
            names[piece] = net if piece == named else f"{net}__{_owner(piece)[1]}"
            if piece != named and names[piece].lower() in known:
                raise RcError(f"{magic.path}: piece {piece} would take the name {names[piece]} of a net")
    return names


def rewrite(magic_path, capacitance_path, out_path, generator="jetway/rc.py"):
    """Write Magic's netlist with resistance in the form of signoff's capacitance netlist of the
    same cell: its port order, its net names and devices, each net's other pieces as NET__PIECE
    joined by Magic's resistors, and its capacitors. Return the rewritten Netlist."""
    magic, capacitance = read(magic_path), read(capacitance_path)
    if magic.name != capacitance.name:
        raise RcError(f"{magic_path}: cell {magic.name}, but {capacitance_path} holds {capacitance.name}")
    if sorted(magic.ports) != sorted(capacitance.ports):
        raise RcError(f"{magic_path}:{magic.line}: ports {' '.join(magic.ports)}, but {capacitance_path} "
                      f"has {' '.join(capacitance.ports)}")
    _check_devices(magic, capacitance)
    group = _groups(magic)
    target, ties = _targets(magic, capacitance, group)
    names = _names(magic, capacitance, group, target, ties)

    lines = [f"* {magic.name}, extracted by Magic with resistance",
             f"* Generated by {generator} from {magic_path} and {capacitance_path}; do not edit.",
             f".subckt {capacitance.name} {' '.join(capacitance.ports)}"]
    for ours, theirs in zip(magic.devices, capacitance.devices):
        nets = " ".join(names[net] for net in ours.nets)
        parameters = " ".join(f"{key}={value}" for key, value in theirs.parameters)
        lines.append(f"{theirs.name} {nets} {theirs.model} {parameters}")

    # drop the resistors inside a tie, which the rail shorts
    for resistor in magic.resistors:
        if group[resistor.a] in ties:
            continue
        where = f"{magic_path}:{resistor.line}"
        if number(resistor.value, where) <= 0:
            raise RcError(f"{where}: resistor {resistor.name} has {resistor.value} ohms")
        lines.append(f"{resistor.name} {names[resistor.a]} {names[resistor.b]} {resistor.value}")

    # take the capacitors of the capacitance netlist: extresist adds each coupling capacitor again
    # from both its nets to the substrate
    written = set(names.values())
    for capacitor in capacitance.capacitors:
        for net in (capacitor.a, capacitor.b):
            if net not in written:
                raise RcError(f"{capacitance_path}:{capacitor.line}: capacitor {capacitor.name} holds {net}, "
                              f"which no device or port of {magic_path} reaches")
        lines.append(f"{capacitor.name} {capacitor.a} {capacitor.b} {capacitor.value}")
    lines.append(f".ends {capacitance.name}")
    pathlib.Path(out_path).write_text("\n".join(lines) + "\n")
    return read(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python -m jetway.rc MAGIC_NETLIST CAPACITANCE_NETLIST OUT")
    try:
        found = rewrite(*sys.argv[1:])
    except RcError as error:
        sys.exit(f"rc: {error}")
    print(f"rc: wrote {sys.argv[3]}: {found.name}, {len(found.devices)} devices, {len(found.resistors)} resistors")
