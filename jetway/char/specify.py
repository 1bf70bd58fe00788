"""Verilog specify paths from Liberty."""

from jetway import kitlib

from . import grids, logic


def latch_paths(liberty, circuit):
    """specify lines of a latch: data and enable to output, setup and hold to the enable's fall, and
    the enable's least HI pulse."""
    cell = kitlib.read(liberty, circuit.name)
    enable, data, output = (circuit.latch[key] for key in ("enable", "data", "output"))
    load = grids.SPECIFY_LOAD_PF[grids.PIN_CLASS[(circuit.name, output)]] * grids.PF
    slew = grids.SPECIFY_SLEW_NS * grids.NS
    delays = {}
    for related in (data, enable):
        delays[related] = [cell.table(related, output, f"cell_{edge}")(slew, load) / grids.NS for edge in ("rise", "fall")]
    setup, hold = (max(cell.constraint(data, kind)) / grids.NS for kind in ("setup_falling", "hold_falling"))
    width = max(cell.constraint(enable, "min_pulse_width")) / grids.NS
    return [f"({data} => {output}) = ({delays[data][0]:.3f}, {delays[data][1]:.3f});",
            f"(posedge {enable} => ({output} +: {data})) = ({delays[enable][0]:.3f}, {delays[enable][1]:.3f});",
            f"$setuphold(negedge {enable}, {data}, {setup:.3f}, {hold:.3f}, notifier);",
            f"$width(posedge {enable}, {width:.3f}, 0, notifier);"]


def paths(liberty, circuit):
    """specify lines of one cell: each arc's rise and fall delay in ns, read from the Liberty
    file at the stated slew and its output class's load."""
    if circuit.latch:
        return latch_paths(liberty, circuit)
    if not circuit.function:
        return []
    cell = kitlib.read(liberty, circuit.name)
    found = []
    for output, expression in circuit.function.items():
        load = grids.SPECIFY_LOAD_PF[grids.PIN_CLASS[(circuit.name, output)]] * grids.PF
        slew = grids.SPECIFY_SLEW_NS * grids.NS
        for related in logic.variables(expression):
            rise = cell.table(related, output, "cell_rise")(slew, load) / grids.NS
            fall = cell.table(related, output, "cell_fall")(slew, load) / grids.NS
            found.append(f"({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    return found


def _arcs(liberty, circuit):
    """{input: (rise, fall)} of the arcs to a cell's one output, in ns at the stated slew and load."""
    (output, expression), = circuit.function.items()
    cell = kitlib.read(liberty, circuit.name)
    load = grids.SPECIFY_LOAD_PF[grids.PIN_CLASS[(circuit.name, output)]] * grids.PF
    slew = grids.SPECIFY_SLEW_NS * grids.NS
    return {related: tuple(cell.table(related, output, f"cell_{edge}")(slew, load) / grids.NS
                           for edge in ("rise", "fall"))
            for related in logic.variables(expression)}


def _positive(expression, name):
    """True where the output follows name: the output rises at some state as name rises."""
    others = [other for other in logic.variables(expression) if other != name]
    for state in logic.states(others):
        if logic.evaluate(expression, {**state, name: 0}) < logic.evaluate(expression, {**state, name: 1}):
            return True
    return False


def stage_delays(liberty, circuit):
    """Delays of a stage's Verilog model, in ns, all from the Liberty arcs to fire. fire follows
    its inputs after the fastest arc; each input is held back by its arc's excess over the fastest,
    so that each arc is the Liberty's. A state-wire drive follows its enable through its chain of
    gates, each taking the delay of the inverter between the stage's slow and fast inputs."""
    arcs = _arcs(liberty, circuit)
    (_, expression), = circuit.function.items()
    base = tuple(min(arc[edge] for arc in arcs.values()) for edge in (0, 1))
    inputs = {}
    for name, (rise, fall) in arcs.items():
        excess = (rise - base[0], fall - base[1])
        inputs[name] = excess if _positive(expression, name) else excess[::-1]

    # one inverter: the slow input's arc less the fast one's, by the edge the inverter makes
    slow, fast = arcs[circuit.stage.slow], arcs[circuit.stage.fast]
    gate = {0: slow[0] - fast[0], 1: slow[1] - fast[1]}
    if min(gate.values()) <= 0:
        raise ValueError(f"{circuit.name}: the arcs from {circuit.stage.slow} and {circuit.stage.fast} "
                         f"give a gate delay of {gate[0]:.4f} ns falling and {gate[1]:.4f} ns rising")
    # a drive stops as its enable falls, a gate early for P: with the Liberty's unequal gate delays
    # a later stop can overlap the neighbour's opposite drive, and a fight leaves the wire x
    drives = {}
    for drive in circuit.stage.drives:
        edges = [(drive.level + k) % 2 for k in range(drive.gates)]
        drives[drive] = (sum(gate[edge] for edge in edges), 0.0)
    return {"inputs": inputs, "output": base, "drives": drives}
