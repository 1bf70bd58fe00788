"""Decks and constraints of a level-sensitive latch."""

import dataclasses

from . import bisection, decks, grids
from .decks import NS, PF, _number, instance, supplies
from .sim import CharacterisationError, header, run


@dataclasses.dataclass(frozen=True)
class Constraint:
    """One constraint of the data pin to the enable, or of the enable's pulse, found by bisection."""
    kind: str        # setup, hold or pulse
    edge: str        # the data's edge to be stored (setup, pulse) or kept from the store (hold)

    @property
    def name(self):
        return f"{self.kind}_{self.edge}"

    @property
    def bracket(self):
        return grids.BRACKETS_NS[self.kind]


CONSTRAINTS = tuple(Constraint(kind, edge) for kind in ("setup", "hold", "pulse") for edge in ("rise", "fall"))


def _pwl(name, points):
    """A PWL source from (time in ns, level in V) points."""
    text = " ".join(f"{_number(t * NS)} {v:g}" for t, v in points)
    return f"v{name.lower()} {name.lower()} 0 pwl({text})"


def enable_arc(cell, ports, netlist, corner, latch, points):
    """Deck text and names of the enable's rising edge to the output over the points: the latch
    stores the old level, the data moves to the new one, then the enable opens."""
    vdd = corner["vdd"]
    enable, data, output = (latch[key].lower() for key in ("enable", "data", "output"))
    fast = decks.ramp_ns(grids.CONSTRAINT_SLEW_NS)
    close = decks.START_NS
    move = close + grids.LATCH_STEP_NS
    lines = header(corner, netlist, f"{cell} {enable} to {output} at {corner['name']}")
    lines.append(instance(cell, ports))
    lines += supplies()
    lines.append(decks.driven(enable))
    lines.append(decks.driven(data))
    lines.append(f"cload {output} 0 1e-15")
    lines.append(".control")
    names = []
    for k, point in enumerate(points):
        if point.start < move + fast:
            raise CharacterisationError(f"{cell}: the {enable} edge at {point.start} ns comes before the data settles")
        for e, edge in enumerate(("rise", "fall"), 1):
            old, new = (0, vdd) if edge == "rise" else (vdd, 0)
            lines += [decks.pwl(enable, [(0, vdd), (close, vdd), (close + fast, 0), (point.start, 0),
                                         (point.start + point.ramp, vdd)]),
                      decks.pwl(data, [(0, old), (move, old), (move + fast, new)]),
                      f"alter cload = {_number(point.load_pf * PF)}", decks.run_line(point)]
            lines += decks.edge_measures(names, e, k, point, vdd, enable, "rise", output, edge)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def states(latch):
    """States at rest: (data, enable, stored) with the stored level free only while closed."""
    return [(d, e, q) for d in (0, 1) for e in (0, 1) for q in (0, 1) if e == 0 or q == d]


def leakage(cell, ports, netlist, corner, latch, watched, stored_level):
    """Deck text, states and names for the currents of the supply and the watched sources in each
    state at rest that stores the given level; a nodeset on the inner nodes picks the stored level,
    as a closed latch has two operating points and one on the output alone does not choose."""
    vdd = corner["vdd"]
    enable, data, output = (latch[key].lower() for key in ("enable", "data", "output"))
    chosen = [state for state in states(latch) if state[2] == stored_level]
    lines = header(corner, netlist, f"{cell} leakage storing {stored_level} at {corner['name']}")
    lines.append(instance(cell, ports))
    lines += supplies()
    lines += [f"v{enable} {enable} 0 0", f"v{data} {data} 0 0"]
    levels = {"same": stored_level, "inverted": 1 - stored_level}
    lines.append(".nodeset " + " ".join(f"v(xdut.{node})={levels[sense] * vdd:g}"
                                        for node, sense in latch["nodes"].items()))
    lines.append(".control")
    names = []
    for k, (d, e, q) in enumerate(chosen):
        lines += [f"alter v{data} dc={d * vdd:g}", f"alter v{enable} dc={e * vdd:g}"]
        lines += decks.rest_measures(names, k, watched)
        lines.append(f"let o_{k} = v({output})")
        lines.append(f'echo "@@ o_{k} $&o_{k}"')
        names.append(f"o_{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", chosen, names


def constraint_deck(cell, ports, netlist, corner, latch, constraint, value_ns, deadline_ns=None):
    """Deck text, names, the level the output must end at, and the time of the input edge that the
    output answers, for a constraint tried at one value. Setup and pulse read the output at the
    deadline where one is given, and else the time it crosses 50%; hold reads its farthest excursion."""
    vdd = corner["vdd"]
    enable, data, output = (latch[key].lower() for key in ("enable", "data", "output"))
    fast = decks.ramp_ns(grids.CONSTRAINT_SLEW_NS)
    half = fast / 2
    close = decks.START_NS + 2 * grids.LATCH_STEP_NS
    rising = constraint.edge == "rise"
    old, new = (0, vdd) if rising else (vdd, 0)
    if constraint.kind == "setup":
        # the data moves to the level to be stored value_ns before the enable's 50% fall
        enable_points = [(0, vdd), (close - half, vdd), (close + half, 0)]
        data_points = [(0, old), (close - value_ns - half, old), (close - value_ns + half, new)]
        edge = close - value_ns
        end = close + grids.LATCH_REST_NS
    elif constraint.kind == "hold":
        # the data leaves the stored level value_ns after the enable's 50% fall
        enable_points = [(0, vdd), (close - half, vdd), (close + half, 0)]
        data_points = [(0, old), (close + value_ns - half, old), (close + value_ns + half, new)]
        edge = close + value_ns
        end = close + max(value_ns, 0) + grids.LATCH_REST_NS
    elif constraint.kind == "pulse":
        # store the other level, move the data, then open for value_ns between 50% points
        store = decks.START_NS
        move = store + grids.LATCH_STEP_NS
        open_at = move + grids.LATCH_STEP_NS
        if value_ns <= fast:
            raise CharacterisationError(f"{cell}: a pulse of {value_ns} ns is not longer than its ramps")
        enable_points = [(0, vdd), (store, vdd), (store + fast, 0), (open_at - half, 0), (open_at + half, vdd),
                         (open_at + value_ns - half, vdd), (open_at + value_ns + half, 0)]
        data_points = [(0, old), (move, old), (move + fast, new)]
        edge = open_at
        end = open_at + value_ns + grids.LATCH_REST_NS
    else:
        raise ValueError(f"no constraint kind {constraint.kind}")
    if min(t for t, _ in data_points[1:]) <= 0:
        raise CharacterisationError(f"{cell}: {constraint.name} at {value_ns} ns moves the data before the run")
    target = old if constraint.kind == "hold" else new
    measures = {"level": f"find v({output}) at={_number(end * NS)}"}
    if constraint.kind == "hold":
        measures["peak"] = f"{'max' if target == 0 else 'min'} v({output}) from=0 to={_number(end * NS)}"
    elif deadline_ns is None:
        measures["cross"] = (f"when v({output})={vdd * grids.DELAY_THRESHOLD:g} "
                             f"{'rise' if new else 'fall'}=1 td={_number(edge * NS)}")
    else:
        measures["late"] = f"find v({output}) at={_number((edge + deadline_ns) * NS)}"
        end = max(end, edge + deadline_ns)
    lines = header(corner, netlist, f"{cell} {constraint.name} at {value_ns:.4f} ns at {corner['name']}")
    lines.append(instance(cell, ports))
    lines += supplies()
    lines.append(_pwl(enable, enable_points))
    lines.append(_pwl(data, data_points))
    lines.append(f"cload {output} 0 {_number(grids.LOADS_PF['drive1'][1] * PF)}")
    step = _number(min(grids.STEP_MAX_NS, fast * grids.STEP_SHARE) * NS)
    lines += [".control", f"tran {step} {_number((end + grids.END_MARGIN_NS) * NS)} 0 {step}"]
    for name, measure in measures.items():
        lines += [f"meas tran {name} {measure}", f'echo "@@ {name} $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", list(measures), target, edge


def stored(level, target, vdd):
    """True where the output ends within the settled share of the swing from the target rail."""
    return abs(level - target) <= grids.SETTLED * vdd


def passed(level, target, vdd):
    """True where the output has crossed its 50% level on its way to the target rail."""
    return level >= vdd * grids.DELAY_THRESHOLD if target else level <= vdd * grids.DELAY_THRESHOLD


def kept(peak, target, vdd):
    """True where the output's farthest excursion stays within the glitch share of the swing."""
    return abs(peak - target) <= grids.GLITCH * vdd


def find(cell, ports, netlist, corner, latch, constraint, folder):
    """The constraint's edge by bisection over its bracket, each try a deck of its own. The cell
    works where the output ends at the right level and, for setup and pulse width, crosses 50% no
    later than the push-out share of its delay at the bracket's safe end; for hold, where the
    output never strays past the glitch share of the swing."""
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    low, high = constraint.bracket
    bisection.check(low, high, what=f"{folder}")
    tries = []

    def simulate(value_ns, deadline_ns=None):
        text, names, target, edge = constraint_deck(cell, ports, netlist, corner, latch, constraint, value_ns,
                                                    deadline_ns)
        deck = folder / f"try{len(tries)}" / f"{constraint.name}.sp"
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(text)
        values = run(deck, names)
        tries.append((value_ns, values))
        return values, target, edge, deck

    deadline = None
    if constraint.kind != "hold":
        values, target, edge, deck = simulate(high)
        if not stored(values["level"], target, vdd):
            raise CharacterisationError(f"{deck}: the cell fails at the bracket's safe end {high:g} ns")
        deadline = grids.PUSH_OUT * (values["cross"] / NS - edge)

    def works(value_ns):
        values, target, _, _ = simulate(value_ns, deadline)
        if not stored(values["level"], target, vdd):
            return False
        if constraint.kind == "hold":
            return kept(values["peak"], target, vdd)
        return passed(values["late"], target, vdd)

    try:
        return bisection.edge(works, low, high, what=f"{folder}")
    except CharacterisationError as error:
        raise CharacterisationError(f"{error}; decks under {folder}") from None
