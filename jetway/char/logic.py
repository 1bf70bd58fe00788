"""Boolean functions of the cells, for arcs and states."""

import itertools
import re

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_ALLOWED = re.compile(r"^[A-Za-z0-9_\s~&|^()]*$")


def variables(expression):
    """The names of a Verilog expression, in order of first use."""
    if not _ALLOWED.match(expression):
        raise ValueError(f"{expression!r}: only names, ~ & | ^ and brackets are read")
    found = []
    for name in _NAME.findall(expression):
        if name not in found:
            found.append(name)
    return found


def evaluate(expression, values):
    """The value, 0 or 1, of a Verilog expression under values (name to 0 or 1)."""
    names = variables(expression)
    missing = [name for name in names if name not in values]
    if missing:
        raise KeyError(f"{expression!r}: no value for {', '.join(missing)}")
    text = _NAME.sub(lambda match: f"({int(values[match.group(0)]) & 1})", expression)
    return eval(text, {"__builtins__": {}}) & 1


def liberty(expression):
    """The same function in Liberty's syntax."""
    variables(expression)
    return " ".join(expression.replace("~", "!").split())


def states(names):
    """Every assignment of 0 and 1 to names, the first name slowest."""
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def side_states(expression, pin):
    """The states of the other names under which the pin moves the output."""
    others = [name for name in variables(expression) if name != pin]
    found = []
    for state in states(others):
        if evaluate(expression, {**state, pin: 0}) != evaluate(expression, {**state, pin: 1}):
            found.append(state)
    return found


def sense(expression, pin):
    """positive_unate, negative_unate or non_unate of the output in the pin."""
    rises = set()
    for state in side_states(expression, pin):
        rises.add(evaluate(expression, {**state, pin: 1}))
    if not rises:
        raise ValueError(f"{expression!r} does not depend on {pin}")
    if rises == {1}:
        return "positive_unate"
    if rises == {0}:
        return "negative_unate"
    return "non_unate"


def quiet_state(expression, pin, inputs):
    """A state of the other names under which the pin cannot move the output: the fewest
    plain inputs HI, then the fewest names HI. None where every state lets it move."""
    others = [name for name in variables(expression) if name != pin]
    quiet = [state for state in states(others)
             if evaluate(expression, {**state, pin: 0}) == evaluate(expression, {**state, pin: 1})]
    if not quiet:
        return None
    return min(quiet, key=lambda state: (sum(state[name] for name in state if name in inputs),
                                         sum(state.values())))


def when(state):
    """A Liberty condition for a state."""
    return " & ".join(name if value else f"!{name}" for name, value in state.items())
