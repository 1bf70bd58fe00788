"""Simulation netlists from the cells' schematics."""

from jetway import build, circuit


def netlist(cell, folder, generator):
    """A cell's CDL, written to folder, with its devices called from X lines."""
    text = circuit.cdl(build.circuits()[cell], generator)

    # call the kit's devices from X lines: sg13_lv_nmos and sg13_lv_pmos are subcircuits,
    # and ngspice finds no model for the CDL's M lines
    lines = [f"X{line[1:]}" if line[:1] in "Mm" else line for line in text.splitlines()]
    if not any(line.startswith("X") for line in lines):
        raise ValueError(f"{cell}'s CDL has no device")
    path = folder / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path
