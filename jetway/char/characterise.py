"""Characterisation of the library at one corner."""

import concurrent.futures
import dataclasses
import os
import pathlib

from . import decks, grids, latch, logic, sim
from .sim import CharacterisationError


@dataclasses.dataclass
class Arc:
    related: str
    output: str
    sense: str
    side: dict
    slews: tuple
    loads: tuple
    timing_type: str = "combinational"
    # tables by kind (cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power), ns and pJ
    tables: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    rise_pf: float = 0.0
    fall_pf: float = 0.0
    function: str = ""
    max_capacitance_pf: float = 0.0
    three_state: str = ""     # Liberty's condition under which the output floats


@dataclasses.dataclass
class Cell:
    name: str
    area: float
    pins: list
    arcs: list
    leakage: list            # (state, nW)
    what: str = ""
    latch: dict = None
    constraints: dict = dataclasses.field(default_factory=dict)   # Constraint name: ns


def slowest(candidates):
    """Of (state, figures) at one point, the one with the greatest delay; figures["delay"] in ns."""
    if not candidates:
        raise CharacterisationError("no side state to pick the slowest from")
    return max(candidates, key=lambda candidate: candidate[1]["delay"])


def energy(values, e, k, point, vdd, output_edge):
    """Energy of one edge in pJ: the supply's charge over the window, less its static current
    before the output's 50% crossing and after it, less the load's CV2 where the output rises."""
    start = point.start * decks.NS
    end = point.end * decks.NS
    crossing = start + (point.ramp / 2) * decks.NS + values[f"d{e}_{k}"]
    charge = -values[f"q{e}_{k}"]
    before, after = -values[f"a{e}_{k}"], -values[f"b{e}_{k}"]
    if not start < crossing < end:
        raise CharacterisationError(f"output crossing at {crossing:.4g} s lies outside its window")
    joules = vdd * (charge - before * (crossing - start) - after * (end - crossing))
    if output_edge == "rise":
        joules -= point.load_pf * decks.PF * vdd * vdd
    return joules / decks.PF


def point_figures(values, k, point, vdd, sense, deck):
    """Delay, slew and energy of the two output edges at one point, by output edge."""
    figures = {}
    edges = ("rise", "fall") if sense == "non_unate" else decks.edges(sense)
    for e, output_edge in enumerate(edges, 1):
        settled = values[f"v{e}_{k}"] / vdd
        target = 1 if output_edge == "rise" else 0
        if abs(settled - target) > grids.SETTLED:
            raise CharacterisationError(f"{deck}: point {k}: the output ends at {settled:.3f} of the swing, "
                                        f"not settled {output_edge}")
        delay = values[f"d{e}_{k}"] / decks.NS
        slew = values[f"s{e}_{k}"] / decks.NS
        if delay <= 0 or slew <= 0:
            raise CharacterisationError(f"{deck}: point {k}: delay {delay} ns and slew {slew} ns must be positive")
        figures[output_edge] = {"delay": delay, "slew": slew,
                                "energy": energy(values, e, k, point, vdd, output_edge)}
    return figures


def three_state_figures(values, k, point, vdd, level, deck):
    """The enable's delay, slew and energy and the disable's delay at one point of a three-state
    deck, each by the output edge that names its Liberty table: the enable's by the level reached,
    the disable's rise from LO to Z and fall from HI to Z."""
    target = 1 if level else 0
    for name, when in ((f"v1_{k}", "after the enable"), (f"u2_{k}", "before the disable")):
        settled = values[name] / vdd
        if abs(settled - target) > grids.SETTLED:
            raise CharacterisationError(f"{deck}: point {k}: the output is at {settled:.3f} of the swing {when}, "
                                        f"not driven to {level}")
    enable_edge = "rise" if level else "fall"
    disable_edge = "fall" if level else "rise"
    delay, slew = values[f"d1_{k}"] / decks.NS, values[f"s1_{k}"] / decks.NS
    disable = values[f"d2_{k}"] / decks.NS
    if delay <= 0 or slew <= 0 or disable <= 0:
        raise CharacterisationError(f"{deck}: point {k}: enable delay {delay} ns, slew {slew} ns and disable time "
                                    f"{disable} ns must be positive")
    enable = {enable_edge: {"delay": delay, "slew": slew, "energy": energy(values, 1, k, point, vdd, enable_edge)}}
    return enable, {disable_edge: {"delay": disable}}


def _cell_name_pins(circuit):
    pins = [Pin(name, "input") for name in circuit.inputs]
    pins += [Pin(name, "inout") for name in circuit.inouts]
    for name in circuit.outputs:
        function = "IQ" if circuit.latch and circuit.latch["output"] == name else logic.liberty(circuit.function[name])
        floats = (circuit.three_state or {}).get(name)
        pins.append(Pin(name, "output", function=function, three_state=logic.liberty(floats) if floats else ""))
    return pins


def timed_outputs(circuit):
    """The outputs with arcs: those whose function has a name, and three-state outputs; a tie's has neither."""
    three_state = circuit.three_state or {}
    if circuit.latch:
        return [circuit.latch["output"]]
    return [output for output in circuit.outputs
            if logic.variables(circuit.function[output]) or output in three_state]


def driving_states(circuit, output):
    """The states of the output's three_state names under which it is driven; [{}] for an output
    that never floats. A name in both its function and its three_state, or an output that always
    floats, raises."""
    floats = (circuit.three_state or {}).get(output)
    if not floats:
        return [{}]
    names = logic.variables(floats)
    shared = [name for name in names if name in logic.variables(circuit.function[output])]
    if shared:
        raise CharacterisationError(f"{circuit.name} {output}: {', '.join(shared)} in both its function and three_state")
    found = [state for state in logic.states(names) if not logic.evaluate(floats, state)]
    if not found:
        raise CharacterisationError(f"{circuit.name} {output}: three_state {floats!r} floats it in every state")
    return found


def capacitance_states(circuit, pin):
    """The states of the other signals in which a pin's charge is taken, the rest LO. An input of a
    cell without inouts takes every state of the other inputs of the outputs that it reaches,
    selected and deselected alike. A cell that drives inouts takes one quiet state, in which its
    drivers stay off: a moving state would fight the held inout."""
    signals = list(circuit.inputs) + list(circuit.inouts)
    three_state = circuit.three_state or {}
    if circuit.inouts:
        side = {}
        for expression in circuit.function.values():
            if pin in logic.variables(expression):
                side = logic.quiet_state(expression, pin, circuit.inputs) or logic.side_states(expression, pin)[0]
        found = [side]
    else:
        shared = []
        for output, expression in circuit.function.items():
            names = logic.variables(expression)
            if output in three_state:
                names += logic.variables(three_state[output])
            if pin in names:
                shared += [name for name in names if name != pin and name not in shared]
        found = logic.states(shared)
    return [{**state, **{name: 0 for name in signals if name != pin and name not in state}} for state in found]


class Library:
    """One corner's characterisation of listed cells."""

    def __init__(self, corner, circuits, areas, netlists, folder):
        self.corner = corner
        self.circuits = circuits
        self.areas = areas
        self.netlists = netlists
        self.folder = pathlib.Path(folder)

    def _deck(self, cell, name, text):
        path = self.folder / cell / name / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    def plan(self, cell):
        """The jobs of one cell, with what reads each result."""
        circuit = self.circuits[cell]
        jobs = []
        if circuit.latch:
            return self._latch_plan(cell, circuit)
        if not circuit.function:
            return jobs
        netlist = self.netlists[cell]
        ports = sim.subcircuit_ports(netlist, cell)
        signals = list(circuit.inputs) + list(circuit.inouts)
        three_state = circuit.three_state or {}
        for output in timed_outputs(circuit):
            expression = circuit.function[output]
            loads = grids.loads(cell, output)
            for load in loads:
                grids.refuse_load(cell, output, load)
            settle = grids.settle_ns_per_pf(cell, output)
            points = [decks.Point(slew, load, settle_ns_per_pf=settle) for slew in grids.SLEWS_NS for load in loads]
            driving = driving_states(circuit, output)
            for related in logic.variables(expression):
                sense = logic.sense(expression, related)
                n = 0
                for side in logic.side_states(expression, related):
                    local = logic.sense_under(expression, related, side)
                    for enabled in driving:
                        state = {**side, **enabled}
                        text, names = decks.arc(cell, ports, netlist, self.corner, related, output, state, local, points)
                        deck = self._deck(cell, f"arc_{related}_{output}_{n}", text)
                        jobs.append(("arc", (output, related, sense, local, state, points), deck, names))
                        n += 1

            # each enable pin's two edges at each level of the data
            floats = three_state.get(output)
            for related in logic.variables(floats) if floats else []:
                sense = logic.sense(floats, related)
                n = 0
                for side in logic.side_states(floats, related):
                    for data in logic.states(logic.variables(expression)):
                        level = logic.evaluate(expression, data)
                        state = {**side, **data}
                        text, names = decks.three_state(cell, ports, netlist, self.corner, related, output, state,
                                                        level, sense, points)
                        deck = self._deck(cell, f"three_state_{related}_{output}_{n}", text)
                        jobs.append(("three_state", (output, related, sense, level, state, points), deck, names))
                        n += 1

        # pin capacitance in each of its states
        output_loads = {output: grids.loads(cell, output)[1] for output in timed_outputs(circuit)}
        for pin in signals:
            for n, side in enumerate(capacitance_states(circuit, pin)):
                point = decks.Point(grids.CAPACITANCE_SLEW_NS, min(output_loads.values()))
                text, names = decks.capacitance(cell, ports, netlist, self.corner, pin, side, output_loads, point)
                jobs.append(("capacitance", (pin, point), self._deck(cell, f"capacitance_{pin}_{n}", text), names))

        # a three-state output's capacitance while it floats, the fewest names HI
        for output, floats in three_state.items():
            enables = logic.variables(floats)
            side = min((state for state in logic.states(enables) if logic.evaluate(floats, state)),
                       key=lambda state: sum(state.values()))
            side.update({name: 0 for name in signals if name not in side})
            others = {name: load for name, load in output_loads.items() if name != output}
            point = decks.Point(grids.CAPACITANCE_SLEW_NS, output_loads[output])
            text, names = decks.capacitance(cell, ports, netlist, self.corner, output, side, others, point)
            jobs.append(("capacitance", (output, point), self._deck(cell, f"capacitance_{output}", text), names))

        # supply current in every state at rest
        states = logic.states(signals)
        text, names = decks.leakage(cell, ports, netlist, self.corner, signals, states, signals)
        jobs.append(("leakage", (states, signals, list(circuit.inouts)), self._deck(cell, "leakage", text), names))
        return jobs

    def _latch_plan(self, cell, circuit):
        """Jobs of a latch: data to output while open, enable to output, capacitance and leakage."""
        netlist = self.netlists[cell]
        ports = sim.subcircuit_ports(netlist, cell)
        enable, data, output = (circuit.latch[key] for key in ("enable", "data", "output"))
        loads = grids.loads(cell, output)
        for load in loads:
            grids.refuse_load(cell, output, load)
        jobs = []
        points = [decks.Point(slew, load) for slew in grids.SLEWS_NS for load in loads]
        text, names = decks.arc(cell, ports, netlist, self.corner, data, output, {enable: 1}, "positive_unate", points)
        jobs.append(("arc", (output, data, "positive_unate", "positive_unate", {enable: 1}, points),
                     self._deck(cell, f"arc_{data}_{output}_0", text), names))
        lead = 2 * grids.LATCH_STEP_NS
        points = [decks.Point(slew, load, lead) for slew in grids.SLEWS_NS for load in loads]
        text, names = latch.enable_arc(cell, ports, netlist, self.corner, circuit.latch, points)
        jobs.append(("arc", (output, enable, "non_unate", "non_unate", {}, points),
                     self._deck(cell, f"arc_{enable}_{output}_0", text), names))

        # data with the latch closed, the enable with the data LO
        output_loads = {output: loads[1]}
        point = decks.Point(grids.CAPACITANCE_SLEW_NS, loads[1])
        for pin, side in ((data, {enable: 0}), (enable, {data: 0})):
            text, names = decks.capacitance(cell, ports, netlist, self.corner, pin, side, output_loads, point)
            jobs.append(("capacitance", (pin, point), self._deck(cell, f"capacitance_{pin}", text), names))

        watched = [data, enable]
        for level in (0, 1):
            text, states, names = latch.leakage(cell, ports, netlist, self.corner, circuit.latch, watched, level)
            jobs.append(("latch_leakage", (states, watched), self._deck(cell, f"leakage_{level}", text), names))
        return jobs

    def constraints(self, cell, workers=None):
        """A latch's setup, hold and pulse width by bisection, the searches side by side."""
        circuit = self.circuits[cell]
        if not circuit.latch:
            return {}
        netlist = self.netlists[cell]
        ports = sim.subcircuit_ports(netlist, cell)
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
            futures = {constraint.name: pool.submit(latch.find, cell, ports, netlist, self.corner, circuit.latch,
                                                    constraint, self.folder / cell / constraint.name)
                       for constraint in latch.CONSTRAINTS}
            return {name: future.result() for name, future in futures.items()}

    def read(self, cell, jobs, results):
        """A Cell from the results of its jobs."""
        circuit = self.circuits[cell]
        vdd = self.corner["vdd"]
        pins = {pin.name: pin for pin in _cell_name_pins(circuit)}
        for output in timed_outputs(circuit):
            pins[output].max_capacitance_pf = grids.max_capacitance(cell, output)
        arcs = {}
        leakage = []
        charges = {}
        for (kind, meta, deck, names), values in zip(jobs, results):
            if kind == "arc":
                output, related, sense, local, side, points = meta
                figures = [point_figures(values, k, point, vdd, local, deck) for k, point in enumerate(points)]
                arcs.setdefault((related, output, "combinational", sense), []).append((side, points, figures))
            elif kind == "three_state":
                output, related, sense, level, side, points = meta
                enable, disable = decks.enable_edges(sense)
                found = [three_state_figures(values, k, point, vdd, level, deck) for k, point in enumerate(points)]
                for n, (timing_type, edge) in enumerate((("three_state_enable", enable),
                                                         ("three_state_disable", disable))):
                    unate = "positive_unate" if edge == "rise" else "negative_unate"
                    arcs.setdefault((related, output, timing_type, unate), []).append(
                        (side, points, [figures[n] for figures in found]))
            elif kind == "capacitance":
                pin, point = meta
                rise = -values["q1"] / vdd / decks.PF
                fall = values["q2"] / vdd / decks.PF
                if rise <= 0 or fall <= 0:
                    raise CharacterisationError(f"{deck}: charge into {pin} is {rise:.4g} and {fall:.4g} pF of swing")
                charges.setdefault(pin, []).append((rise, fall))
            elif kind == "leakage":
                states, watched, inouts = meta
                for k, state in enumerate(states):
                    if any(abs(values[f"w{n}_{k}"]) > grids.FIGHT_A for n, pin in enumerate(watched) if pin in inouts):
                        continue
                    # take the power of every source, the supply's and the held inputs'
                    watts = -values[f"l_{k}"] * vdd - sum(state[pin] * vdd * values[f"w{n}_{k}"]
                                                          for n, pin in enumerate(watched))
                    if watts <= 0:
                        raise CharacterisationError(f"{deck}: state {logic.when(state)} draws {watts:.4g} W")
                    leakage.append((state, watts / grids.NW))
                if not leakage:
                    raise CharacterisationError(f"{deck}: no state at rest")
            elif kind == "latch_leakage":
                states, watched = meta
                for k, (d, e, q) in enumerate(states):
                    if not latch.stored(values[f"o_{k}"], q * vdd, vdd):
                        raise CharacterisationError(f"{deck}: state {k} holds {values[f'o_{k}']:.3f} V, not {q}")
                    levels = dict(zip(watched, (d, e)))
                    watts = -values[f"l_{k}"] * vdd - sum(levels[pin] * vdd * values[f"w{n}_{k}"]
                                                          for n, pin in enumerate(watched))
                    if watts <= 0:
                        raise CharacterisationError(f"{deck}: state {k} draws {watts:.4g} W")
                    leakage.append(({watched[0]: d, watched[1]: e, circuit.latch["output"]: q}, watts / grids.NW))

        # take the mean over a pin's states
        for pin, found in charges.items():
            pins[pin].rise_pf = sum(rise for rise, _ in found) / len(found)
            pins[pin].fall_pf = sum(fall for _, fall in found) / len(found)
        found = Cell(cell, self.areas[cell], list(pins.values()), self._tables(arcs), leakage, circuit.what,
                     circuit.latch)
        if circuit.latch:
            for arc in found.arcs:
                if arc.related == circuit.latch["enable"]:
                    arc.timing_type = "rising_edge"
        return found

    def _tables(self, arcs):
        """Arcs from their candidates, (side, points, figures by point), the slowest candidate at
        each point and output edge; an edge that no candidate has raises."""
        found = []
        for (related, output, timing_type, sense), candidates in arcs.items():
            side, points, _ = candidates[0]
            slews = sorted({point.slew_ns for point in points})
            loads = sorted({point.load_pf for point in points})
            arc = Arc(related, output, sense, side if len(candidates) == 1 else {}, tuple(slews), tuple(loads),
                      timing_type)
            kinds = {"cell_{}": "delay", "{}_transition": "slew", "{}_power": "energy"}
            for k, point in enumerate(points):
                i, j = slews.index(point.slew_ns), loads.index(point.load_pf)
                for edge in ("rise", "fall"):
                    chosen = [(side, figures[k][edge]) for side, _, figures in candidates if edge in figures[k]]
                    if not chosen:
                        raise CharacterisationError(f"{related} to {output} {timing_type}: no case moves the output "
                                                    f"{edge}")
                    _, figure = slowest(chosen)
                    for pattern, name in kinds.items():
                        if name in figure:
                            table = arc.tables.setdefault(pattern.format(edge),
                                                          [[0.0] * len(loads) for _ in slews])
                            table[i][j] = figure[name]
            found.append(arc)
        return found

    def run(self, cells, workers=None):
        """Cells characterised, in the order given."""
        plans = {cell: self.plan(cell) for cell in cells}
        jobs = [(deck, names) for cell in cells for (_, _, deck, names) in plans[cell]]
        results = iter(sim.run_all(jobs, workers))
        found = []
        for cell in cells:
            found.append(self.read(cell, plans[cell], [next(results) for _ in plans[cell]]))
        for cell in found:
            cell.constraints = self.constraints(cell.name, workers)
        return found
