"""Verilog specify paths from Liberty."""

from jetway import kitlib

from . import grids, logic


def paths(liberty, circuit):
    """specify lines of one cell: each arc's rise and fall delay in ns, read from the Liberty
    file at the stated slew and its output class's load."""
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
