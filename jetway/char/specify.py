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
    if circuit.stage:
        return stage_paths(liberty, circuit)
    three_state = circuit.three_state or {}
    timed = {output: expression for output, expression in circuit.function.items()
             if logic.variables(expression) or output in three_state}
    if not timed:
        return []
    cell = kitlib.read(liberty, circuit.name)
    found = []
    for output, expression in timed.items():
        floats = three_state.get(output)
        load = grids.SPECIFY_LOAD_PF[grids.PIN_CLASS[(circuit.name, output)]] * grids.PF
        slew = grids.SPECIFY_SLEW_NS * grids.NS

        def delay(related, kind, timing_type=None):
            return cell.table(related, output, kind, timing_type)(slew, load) / grids.NS

        for related in logic.variables(expression):
            found.append(f"({related} => {output}) = ({delay(related, 'cell_rise'):.3f}, "
                         f"{delay(related, 'cell_fall'):.3f});")

        # an enable's six delays: 0 to 1 and 1 to 0 never follow it, and take its enable's
        for related in logic.variables(floats) if floats else []:
            to_1, to_0 = (delay(related, kind, "three_state_enable") for kind in ("cell_rise", "cell_fall"))
            from_0, from_1 = (delay(related, kind, "three_state_disable") for kind in ("cell_rise", "cell_fall"))
            found.append(f"({related} => {output}) = ({to_1:.3f}, {to_0:.3f}, {from_0:.3f}, {to_1:.3f}, "
                         f"{from_1:.3f}, {to_0:.3f});")
    return found


def _arcs(liberty, circuit):
    """{input: (rise, fall)} of the arcs to a stage's one output, in ns at the ring point: the input
    edge that moves fire at its state-wire slew, and fire on one latch's pin."""
    (output, expression), = circuit.function.items()
    cell = kitlib.read(liberty, circuit.name)
    load_cell, load_pin = grids.RING_LOAD_PIN
    load = kitlib.read(liberty, load_cell).capacitance(load_pin)
    found = {}
    for related in logic.variables(expression):
        found[related] = tuple(
            cell.table(related, output, f"cell_{edge}")(
                grids.RING_SLEW_NS[cell.input_edge(related, output, edge)] * grids.NS, load) / grids.NS
            for edge in ("rise", "fall"))
    return found


def stage_paths(liberty, circuit):
    """specify lines of a stage at the ring point. A state wire's paths are edge-sensitive, so a
    neighbour that lets go of the wire, a change of strength alone, does not start a path again."""
    (output, _), = circuit.function.items()
    found = []
    for related, (rise, fall) in _arcs(liberty, circuit).items():
        sense = "+" if _positive(circuit.function[output], related) else "-"
        if related in circuit.inouts:
            found += [f"({edge} {related} => ({output} {sense}: {related})) = ({rise:.3f}, {fall:.3f});"
                      for edge in ("posedge", "negedge")]
        else:
            found.append(f"({related} => {output}) = ({rise:.3f}, {fall:.3f});")
    return found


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
    gates, each taking the mean gate delay of the path from the stage's gate_input to fire. A drive
    that go enables starts from the moment the AND acts, go_gates before fire."""
    arcs = _arcs(liberty, circuit)
    (_, expression), = circuit.function.items()
    base = tuple(min(arc[edge] for arc in arcs.values()) for edge in (0, 1))
    inputs = {}
    for name, (rise, fall) in arcs.items():
        excess = (rise - base[0], fall - base[1])
        inputs[name] = excess if _positive(expression, name) else excess[::-1]

    # one gate: the mean of both edges of the gate input's path, over its gates
    rise, fall = arcs[circuit.stage.gate_input]
    if circuit.stage.gate_count < 1 or min(rise, fall) <= 0:
        raise ValueError(f"{circuit.name}: the arcs from {circuit.stage.gate_input}, {rise:.4f} ns rising and "
                         f"{fall:.4f} ns falling, over {circuit.stage.gate_count} gates give no gate delay")
    gate = (rise + fall) / 2 / circuit.stage.gate_count

    # a drive stops as its enable falls: a later stop can overlap the neighbour's opposite drive,
    # and a fight leaves the wire x
    # go, the AND, leads fire by the stage's go_gates
    go = base[0] - circuit.stage.go_gates * gate
    if go < 0:
        raise ValueError(f"{circuit.name}: go would lead its inputs, {circuit.stage.go_gates} gates of "
                         f"{gate:.4f} ns before a fastest arc of {base[0]:.4f} ns")
    drives = {drive: (drive.gates * gate + (go if drive.enable == "go" else 0.0), 0.0)
              for drive in circuit.stage.drives}
    return {"inputs": inputs, "output": base, "drives": drives, "release": grids.MODEL_RELEASE_NS}
