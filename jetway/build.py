"""Build one view of one cell."""

import importlib
import pathlib
import sys

from . import abstract, circuit
from .char import grids, specify

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAMILIES = ["inv", "tap", "fill", "gasp64", "gasp91", "latch", "fireamp", "mux2", "tbuf", "tie"]
OUT = {"gds": "build/gds/{cell}.gds", "cdl": "build/cdl/{cell}.cdl", "lef": "build/lef/{cell}.lef",
       "v": "build/verilog/{cell}.v"}

# the Liberty whose tables give the Verilog delays
SPECIFY_LIBERTY = f"build/lib/jw_stage_{grids.SPECIFY_CORNER}.lib"


def family_of(cell):
    for family in FAMILIES:
        if cell in importlib.import_module(f"cells.{family}.circuit").CELLS:
            return family
    raise KeyError(f"no family holds the cell {cell}")


def circuits():
    """Every cell's Circuit, by name."""
    found = {}
    for family in FAMILIES:
        found.update(importlib.import_module(f"cells.{family}.circuit").CELLS)
    return found


def cells():
    """Every cell of the library, family by family."""
    return list(circuits())


def build(view, cell):
    family = family_of(cell)
    c = importlib.import_module(f"cells.{family}.circuit").CELLS[cell]
    out = ROOT / OUT[view].format(cell=cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    generator = f"cells/{family}/circuit.py via jetway/build.py"
    if view == "gds":
        importlib.import_module(f"cells.{family}.layout").build(cell).write(out)
    elif view == "cdl":
        out.write_text(circuit.cdl(c, generator))
    elif view == "v":
        liberty = ROOT / SPECIFY_LIBERTY
        if c.logic and not liberty.exists():
            raise FileNotFoundError(f"{liberty} is not built: the Verilog delays come from it")
        paths = specify.paths(liberty, c) if c.logic else None
        delays = specify.stage_delays(liberty, c) if c.stage else None
        out.write_text(circuit.verilog(c, f"{generator}, delays from {SPECIFY_LIBERTY}" if paths else generator,
                                       paths, delays))
    elif view == "lef":
        gds = ROOT / OUT["gds"].format(cell=cell)
        if not gds.exists():
            raise FileNotFoundError(f"{gds} is not built")
        out.write_text(abstract.lef(gds, c, f"jetway/abstract.py via jetway/build.py"))
    return out


if __name__ == "__main__":
    if len(sys.argv) == 2 and sys.argv[1] == "cells":
        print(" ".join(cells()))
    elif len(sys.argv) == 2 and sys.argv[1] == "logic":
        print(" ".join(name for name, c in circuits().items() if c.logic))
    elif len(sys.argv) == 3 and sys.argv[1] in OUT:
        build(sys.argv[1], sys.argv[2])
    else:
        sys.exit(f"usage: python -m jetway.build {{{'|'.join(OUT)}}} CELL, or: python -m jetway.build cells|logic")
