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
            f"$setuphold(negedge {enable}, {data}, {setup:.3f}, {hold:.3f});",
            f"$width(posedge {enable}, {width:.3f});"]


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
