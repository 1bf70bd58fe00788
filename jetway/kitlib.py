"""One cell's timing from a Liberty file."""

import bisect
import math
import pathlib
import re

# estimate and simulation agree within this share of the simulation
AGREEMENT = 25 / 100

SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
TIME_UNITS = {"1ns": 10**-9, "100ps": 10**-10, "10ps": 10**-11, "1ps": 10**-12}
CAPACITANCE_UNITS = {"pf": 10**-12, "ff": 10**-15}

_TOKEN = re.compile(r'''(?P<skip>\s+|/\*.*?\*/|//[^\n]*|\\\r?\n)
                        |(?P<token>"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\/]+(?:/(?![/*])[^\s(){}:;,"\\/]*)*)
                        |(?P<bad>/\*|"|.)''', re.S | re.X)


class LibertyError(ValueError):
    """A Liberty file that cannot serve: garbled, or without the cell, pin or table asked for."""


class Group:
    """A Liberty group: its kind, arguments, attributes (name to a list of values) and subgroups."""

    def __init__(self, kind, arguments, line):
        self.kind = kind
        self.arguments = arguments
        self.line = line
        self.attributes = {}
        self.groups = []

    def attribute(self, name, where):
        values = self.attributes.get(name)
        if values is None:
            raise LibertyError(f"{where}: no attribute {name}")
        if len(values) != 1:
            raise LibertyError(f"{where}: attribute {name} given {len(values)} times")
        return values[0]

    def subgroups(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == [name])]


def _tokens(text, path):
    line = 1
    tokens = []
    for match in _TOKEN.finditer(text):
        if match.group("bad") is not None:
            what = {"/*": "an unterminated comment", '"': "an unterminated string"}.get(
                match.group("bad"), f"the character {match.group('bad')!r}")
            raise LibertyError(f"{path}:{line}: {what}")
        if match.group("token") is not None:
            tokens.append((match.group("token"), line))
        line += match.group(0).count("\n")
    return tokens


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text, path="<text>"):
    """The top group of a Liberty text. Raises LibertyError on anything it cannot read."""
    tokens = _tokens(text, path)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{path}: ends inside a statement")
        token, line = tokens[position]
        if expected is not None and token != expected:
            raise LibertyError(f"{path}:{line}: {expected!r} expected, {token!r} found")
        position += 1
        return token, line

    def arguments():
        values = []
        take("(")
        while True:
            token, line = take()
            if token == ")":
                return values
            if token == ",":
                continue
            if token in "(){}:;":
                raise LibertyError(f"{path}:{line}: {token!r} inside an argument list")
            values.append(_unquote(token))

    def statement(group):
        name, line = take()
        if name in "(){}:;,":
            raise LibertyError(f"{path}:{line}: {name!r} where a name belongs")
        token = peek()
        if token == ":":
            take(":")
            value, value_line = take()
            if value in "(){}:;,":
                raise LibertyError(f"{path}:{value_line}: {value!r} where the value of {name} belongs")
            take(";")
            group.attributes.setdefault(name, []).append(_unquote(value))
            return
        if token != "(":
            raise LibertyError(f"{path}:{line}: ':' or '(' expected after {name}, {token!r} found")
        values = arguments()
        token, _ = take()
        if token == ";":
            group.attributes.setdefault(name, []).append(values)
        elif token == "{":
            child = Group(name, values, line)
            body(child)
            group.groups.append(child)
        else:
            raise LibertyError(f"{path}:{line}: ';' or '{{' expected after {name}(...), {token!r} found")

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def body(group):
        while True:
            token = peek()
            if token is None:
                raise LibertyError(f"{path}: group {group.kind} from line {group.line} is not closed")
            if token == "}":
                take("}")
                return
            statement(group)

    top = Group("file", [], 1)
    while position < len(tokens):
        statement(top)
    libraries = top.subgroups("library")
    if len(libraries) != 1 or len(top.groups) != 1 or top.attributes:
        raise LibertyError(f"{path}: not one library group alone")
    return libraries[0]


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {text!r} is no finite number")
    return value


def _numbers(values, where):
    if isinstance(values, str):
        values = [values]
    numbers = []
    for value in values:
        numbers += [_number(part, where) for part in value.split(",") if part.strip()]
    return numbers


class Table:
    """A delay or slew table over input slew (s) and load (F), in seconds."""

    def __init__(self, slews, loads, values, where):
        for name, index in (("slew", slews), ("load", loads)):
            if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"{where}: {name} index {index} is not rising with two points or more")
        if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
            raise LibertyError(f"{where}: values are not {len(slews)} rows of {len(loads)}")
        self.slews, self.loads, self.values, self.where = slews, loads, values, where

    def __call__(self, slew, load):
        """Bilinear interpolation; a point off the grid raises."""
        i, u = self._place(self.slews, slew, "slew")
        j, v = self._place(self.loads, load, "load")
        rows = self.values
        return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
                + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])

    def _place(self, index, value, name):
        if not (index[0] <= value <= index[-1]):
            raise LibertyError(f"{self.where}: {name} {value:.4g} lies outside {index[0]:.4g} to {index[-1]:.4g}")
        i = min(bisect.bisect_right(index, value) - 1, len(index) - 2)
        return i, (value - index[i]) / (index[i + 1] - index[i])


class Cell:
    """One cell of a Liberty file: pin capacitances, arcs and the library's thresholds, in SI units."""

    def __init__(self, library, group, path):
        self.name = group.arguments[0]
        self.path = path
        self.group = group
        self.templates = {template.arguments[0]: template for template in library.subgroups("lu_table_template")
                          if template.arguments}
        time = library.attribute("time_unit", path)
        if time not in TIME_UNITS:
            raise LibertyError(f"{path}: time_unit {time!r} is none of {', '.join(TIME_UNITS)}")
        self.time = TIME_UNITS[time]
        capacitance = library.attributes.get("capacitive_load_unit")
        if not capacitance or len(capacitance[0]) != 2 or capacitance[0][1].lower() not in CAPACITANCE_UNITS:
            raise LibertyError(f"{path}: capacitive_load_unit missing or not (N, pf|ff)")
        self.capacitance_unit = (_number(capacitance[0][0], f"{path}: capacitive_load_unit")
                                 * CAPACITANCE_UNITS[capacitance[0][1].lower()])
        self.thresholds = {name: _number(library.attribute(name, path), f"{path}: {name}") / 100
                           for name in THRESHOLDS}
        derate = library.attributes.get("slew_derate_from_library", ["1"])
        self.derate = _number(derate[0], f"{path}: slew_derate_from_library")
        if not 0 < self.derate <= 1:
            raise LibertyError(f"{path}: slew_derate_from_library {self.derate} outside (0, 1]")

    def _where(self, *parts):
        return f"{self.path}: cell {self.name}" + "".join(f", {part}" for part in parts)

    def pin(self, name):
        pins = self.group.subgroups("pin", name)
        if len(pins) != 1:
            raise LibertyError(self._where(f"{len(pins)} pins named {name}"))
        return pins[0]

    def capacitance(self, pin, edge=None):
        """Input capacitance of a pin in F; edge "rise" or "fall" takes rise_ or fall_capacitance."""
        name = "capacitance" if edge is None else f"{edge}_capacitance"
        where = self._where(f"pin {pin}")
        return _number(self.pin(pin).attribute(name, where), where) * self.capacitance_unit

    def arc(self, related, output, timing_type=None):
        """The one timing group from related to output of the timing_type; by default the one that
        is no three-state enable or disable."""
        where = self._where(f"pin {output}", f"arc from {related}" + (f", {timing_type}" if timing_type else ""))
        arcs = []
        for timing in self.pin(output).subgroups("timing"):
            kind = timing.attributes.get("timing_type", ["combinational"])
            if len(kind) != 1:
                raise LibertyError(f"{where}: timing group at line {timing.line} has timing_type {kind}")
            if timing.attributes.get("related_pin") != [related]:
                continue
            if kind[0] == timing_type or (timing_type is None and kind[0] not in THREE_STATE_TYPES):
                arcs.append(timing)
        if len(arcs) != 1:
            raise LibertyError(f"{where}: {len(arcs)} timing groups")
        return arcs[0], where

    def input_edge(self, related, output, output_edge):
        """The input edge that moves the output this way, by the arc's timing_sense."""
        arc, where = self.arc(related, output)
        if output_edge not in ("rise", "fall"):
            raise ValueError(f"edge {output_edge!r} is neither rise nor fall")
        sense = arc.attribute("timing_sense", where)
        other = "fall" if output_edge == "rise" else "rise"
        if sense == "negative_unate":
            return other
        if sense == "positive_unate":
            return output_edge
        raise LibertyError(f"{where}: timing_sense {sense} has no single input edge")

    def constraint(self, pin, timing_type):
        """The values of a pin's one constraint group of this timing_type, rise and fall, in seconds."""
        where = self._where(f"pin {pin}", timing_type)
        groups = [timing for timing in self.pin(pin).subgroups("timing")
                  if timing.attributes.get("timing_type") == [timing_type]]
        if len(groups) != 1:
            raise LibertyError(f"{where}: {len(groups)} timing groups")
        values = []
        for kind in ("rise_constraint", "fall_constraint"):
            for table in groups[0].subgroups(kind):
                values += _numbers(table.attribute("values", where), where)
        if not values:
            raise LibertyError(f"{where}: no constraint values")
        return [value * self.time for value in values]

    def table(self, related, output, kind, timing_type=None):
        """One table (cell_rise, cell_fall, rise_transition, fall_transition) as a Table in seconds,
        of the arc that timing_type picks as arc() does."""
        if kind not in TABLES:
            raise LibertyError(f"{kind} is none of {', '.join(TABLES)}")
        arc, where = self.arc(related, output, timing_type)
        groups = arc.subgroups(kind)
        where = f"{where}, {kind}"
        if len(groups) != 1:
            raise LibertyError(f"{where}: {len(groups)} tables")
        return self._table(groups[0], where)

    def _table(self, group, where):
        template = self.templates.get(group.arguments[0]) if group.arguments else None
        if template is None:
            raise LibertyError(f"{where}: no lu_table_template {group.arguments}")
        variables = [template.attributes.get(f"variable_{n}", [None])[0] for n in (1, 2)]
        if sorted(map(str, variables)) != sorted([SLEW, LOAD]):
            raise LibertyError(f"{where}: variables {variables} are not {SLEW} and {LOAD}")
        indices = []
        for n in (1, 2):
            source = group if f"index_{n}" in group.attributes else template
            values = source.attributes.get(f"index_{n}")
            if not values or len(values) != 1:
                raise LibertyError(f"{where}: no single index_{n}")
            indices.append(_numbers(values[0], where))
        values = group.attributes.get("values")
        if not values or len(values) != 1:
            raise LibertyError(f"{where}: no single values")
        rows = [_numbers(row, where) for row in values[0]]
        if len({len(row) for row in rows}) > 1:
            raise LibertyError(f"{where}: rows of values differ in length")

        # turn a load-first table round, so that rows run over slew
        if variables[0] == LOAD:
            indices.reverse()
            rows = [list(column) for column in zip(*rows)]
        slews = [value * self.time for value in indices[0]]
        loads = [value * self.capacitance_unit for value in indices[1]]
        return Table(slews, loads, [[value * self.time for value in row] for row in rows], where)

    def check(self):
        """Read every pin capacitance and every delay and slew table of the cell once; raises where one is garbled."""
        for pin in self.group.subgroups("pin"):
            if not pin.arguments:
                raise LibertyError(self._where(f"pin without a name at line {pin.line}"))
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if name in pin.attributes:
                    self.capacitance(pin.arguments[0], None if name == "capacitance" else name.split("_")[0])
            for timing in pin.subgroups("timing"):
                for group in timing.groups:
                    if group.kind in TABLES:
                        self._table(group, self._where(f"pin {pin.arguments[0]}", f"{group.kind} at line {group.line}"))

    def index_slew(self, measured, edge):
        """The table's slew for an edge measured between the library's slew thresholds (s)."""
        if not measured > 0:
            raise LibertyError(f"{self._where()}: measured {edge} slew {measured} is not positive")
        return measured / self.derate

    def delay(self, related, output, output_edge, measured_slew, load):
        """Delay (s) of the output edge, from the input slew measured between the thresholds and the load (F)."""
        input_edge = self.input_edge(related, output, output_edge)
        return self.table(related, output, f"cell_{output_edge}")(self.index_slew(measured_slew, input_edge), load)


def read(path, cell):
    """The named cell of a Liberty file; raises LibertyError or OSError where it cannot."""
    path = pathlib.Path(path)
    library = parse(path.read_text(encoding="utf-8"), str(path))
    groups = library.subgroups("cell", cell)
    if len(groups) != 1:
        raise LibertyError(f"{path}: {len(groups)} cells named {cell}")
    found = Cell(library, groups[0], str(path))
    found.check()
    return found


def relative_error(estimate, simulated):
    """(estimate - simulated) / simulated; a simulated value that is not positive raises."""
    if not (simulated > 0 and math.isfinite(simulated) and math.isfinite(estimate)):
        raise ValueError(f"cannot compare estimate {estimate} with simulated {simulated}")
    return (estimate - simulated) / simulated


def agree(estimate, simulated, tolerance=AGREEMENT):
    """True when the estimate lies within the tolerance of the simulated value."""
    return abs(relative_error(estimate, simulated)) <= tolerance
