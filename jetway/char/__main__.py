"""Liberty of the jetway library at its corners."""

import argparse
import pathlib
import sys
import time

from jetway import build
from jetway.template import T

from . import grids, liberty, sim
from .characterise import CharacterisationError, Library

GENERATOR = "jetway/char (python -m jetway.char)"


def area(circuit):
    return circuit.sites * T.site_w * T.row_h


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jetway.char")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    grids.check()

    known = sim.corners()
    circuits = build.circuits()
    cells = list(circuits)
    netlists = {cell: pathlib.Path(arguments.netlists) / f"{cell}.spice" for cell in cells}
    areas = {cell: area(circuits[cell]) for cell in cells}
    total = 0.0
    for name in arguments.corners:
        if name not in known:
            sys.exit(f"char: no corner {name} in {sim.LIMITS}")
        print(f"char: {name}: {len(cells)} cells, {len(grids.SLEWS_NS)} slews by up to 5 loads", flush=True)
        before, started = sim.child_cpu_seconds(), time.monotonic()
        library = Library(known[name], circuits, areas, netlists, pathlib.Path(arguments.runs) / name)
        try:
            found = library.run(cells, arguments.workers)
        except CharacterisationError as error:
            sys.exit(f"char: FAIL at {name}: {error}")
        out = pathlib.Path(arguments.out) / f"jw_stage_{name}.lib"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(liberty.write(f"jw_stage_{name}", known[name], found, GENERATOR))
        cpu = sim.child_cpu_seconds() - before
        total += cpu
        print(f"char: {name}: wrote {out}; ngspice CPU time {cpu / 60:.2f} min, "
              f"wall {time.monotonic() - started:.0f} s", flush=True)
    verdict = "within" if total <= grids.CPU_LIMIT_MINUTES * 60 else "PAST"
    print(f"char: CPU time {total / 60:.2f} min for {', '.join(arguments.corners)}; "
          f"{verdict} the limit of {grids.CPU_LIMIT_MINUTES} min for the library at both corners")


if __name__ == "__main__":
    main()
