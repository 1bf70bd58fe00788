"""Boolean functions of the cells, for arcs and states."""

import itertools
import re

_TOKEN = re.compile(r"\s*(?:(?P<constant>1'b[01])(?![A-Za-z0-9_'])|(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<operator>[~&|^()]))")


def _tokens(expression):
    """(kind, text) of each token: constant (1'b0, 1'b1), name or operator; anything else raises."""
    found, position = [], 0
    while expression[position:].strip():
        match = _TOKEN.match(expression, position)
        if not match:
            raise ValueError(f"{expression!r}: only names, the constants 1'b0 and 1'b1, ~ & | ^ and brackets "
                             f"are read, not {expression[position:].strip()!r}")
        found.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()
    if not found:
        raise ValueError(f"{expression!r}: an empty expression")
    return found


def variables(expression):
    """The names of a Verilog expression, in order of first use."""
    found = []
    for kind, text in _tokens(expression):
        if kind == "name" and text not in found:
            found.append(text)
    return found


def constant(expression):
    """0 or 1 for an expression without names, such as a tie's 1'b1; None where it has names."""
    if variables(expression):
        return None
    return evaluate(expression, {})


def evaluate(expression, values):
    """The value, 0 or 1, of a Verilog expression under values (name to 0 or 1)."""
    names = variables(expression)
    missing = [name for name in names if name not in values]
    if missing:
        raise KeyError(f"{expression!r}: no value for {', '.join(missing)}")
    parts = []
    for kind, text in _tokens(expression):
        if kind == "constant":
            parts.append(f"({text[-1]})")
        elif kind == "name":
            parts.append(f"({int(values[text]) & 1})")
        else:
            parts.append(text)
    try:
        return eval(" ".join(parts), {"__builtins__": {}}) & 1
    except SyntaxError:
        raise ValueError(f"{expression!r} is no well-formed expression") from None


def liberty(expression):
    """The same function in Liberty's syntax: ! for ~, and 1 and 0 for the constants."""
    evaluate(expression, {name: 0 for name in variables(expression)})
    words = []
    for kind, text in _tokens(expression):
        words.append(text[-1] if kind == "constant" else "!" if text == "~" else text)
    return " ".join(words).replace("! ", "!").replace("( ", "(").replace(" )", ")")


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


def sense_under(expression, pin, state):
    """positive_unate or negative_unate of the output in the pin with the other names held at state;
    a state under which the pin does not move the output raises."""
    low, high = (evaluate(expression, {**state, pin: level}) for level in (0, 1))
    if low == high:
        raise ValueError(f"{expression!r} does not move with {pin} under {when(state) or 'no other name'}")
    return "positive_unate" if high else "negative_unate"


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
