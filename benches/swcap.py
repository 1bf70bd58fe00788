"""State-wire load of jw_demo."""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from demo import block, rings
from jetway import build, spef
from jetway.char import decks, grids, logic, sim
from jetway.char.sim import CharacterisationError

SPEF = ROOT / "build" / "block" / f"{block.DESIGN}.spef"  # written by make block
STATE_PINS = ("succ", "pred")
FF_PER_PF = 1000
SIGNOFF = ("NETLIST", "HEADER", "DIR", "CORNER", "PROCESS", "TEMP", "VDD")

class SwcapError(RuntimeError):
    """A SPEF, a netlist or a simulation that gives no load."""


# The routed wires --------------------------------------------------------------------------------
def state_wires():
    """{wire: [(instance, cell, pin)]} of every state wire of the rings, as demo/rings.py joins them."""
    found = {}
    for ring in rings.all_rings():
        stages = rings.stages(ring)
        for pin in STATE_PINS:
            for instance, cell, pins in stages:
                found.setdefault(pins[pin], []).append((instance, cell, pin))
    for wire, ends in found.items():
        if sorted(pin for _, _, pin in ends) != sorted(STATE_PINS):
            raise SwcapError(f"{wire} joins {', '.join(f'{i}/{p}' for i, _, p in ends)}, not one succ and one pred")
    return found


def wire_loads(nets, wires):
    """{wire: routed capacitance in fF} of each state wire; a wire that the SPEF lacks raises."""
    missing = [wire for wire in wires if wire not in nets]
    if missing:
        raise SwcapError(f"the SPEF lacks {len(missing)} of {len(wires)} state wires: {', '.join(missing)}")
    return {wire: nets[wire] * FF_PER_PF for wire in wires}


# The stages' pins --------------------------------------------------------------------------------
def signoff_environment():
    missing = [name for name in SIGNOFF if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SwcapError(f"no ${', $'.join(f'SIGNOFF_{name}' for name in missing)}: run it as signoff's bench swcap")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in SIGNOFF}


def capacitance_job(cell, pin, given):
    """The characteriser's deck of the charge into one pin with the cell's drivers off, on the
    netlist and models that signoff gives; (deck, names)."""
    circuit = build.circuits()[cell]
    vdd = float(given["vdd"])
    ports = sim.subcircuit_ports(given["netlist"], cell)
    side = {}
    for expression in circuit.function.values():
        quiet = logic.quiet_state(expression, pin, circuit.inputs)
        if quiet is None:
            raise SwcapError(f"{cell}: no state holds {expression} still while {pin} moves")
        side.update(quiet)
    for name in list(circuit.inputs) + list(circuit.inouts):
        if name != pin:
            side.setdefault(name, 0)
    output_loads = {output: grids.loads(cell, output)[1] for output in circuit.outputs}
    point = decks.Point(grids.CAPACITANCE_SLEW_NS, min(output_loads.values()))
    corner = {"name": given["corner"], "process": given["process"], "temp": given["temp"], "vdd": vdd}
    text, names = decks.capacitance(cell, ports, given["netlist"], corner, pin, side, output_loads, point)

    # swap the characteriser's own model lines for signoff's header
    lines = text.splitlines()
    start = lines.index(decks.instance(cell, ports))
    lines = [lines[0], f".include {given['header']}", f".include {given['netlist']}"] + lines[start:]
    deck = pathlib.Path(given["dir"]) / f"{cell}_{pin}" / f"{cell}_{pin}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    print(f"swcap: {cell} {pin}: held {' '.join(f'{name}={level}' for name, level in side.items())}; deck {deck}")
    return deck, names


def pin_loads(cells, given):
    """{(cell, pin): capacitance in fF}, the larger of the rising and the falling edge's charge."""
    vdd = float(given["vdd"])
    keys = [(cell, pin) for cell in sorted(cells) for pin in STATE_PINS]
    jobs = [capacitance_job(cell, pin, given) for cell, pin in keys]
    found = {}
    for (cell, pin), (deck, _), values in zip(keys, jobs, sim.run_all(jobs)):
        rise = -values["q1"] / vdd / decks.PF * FF_PER_PF
        fall = values["q2"] / vdd / decks.PF * FF_PER_PF
        if rise <= 0 or fall <= 0:
            raise SwcapError(f"{deck}: charge into {pin} is {rise:.4g} and {fall:.4g} fF of swing")
        print(f"swcap: {cell} {pin}: {rise:.4f} fF rising, {fall:.4f} fF falling")
        found[(cell, pin)] = max(rise, fall)
    return found


# Figures ----------------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/swcap.py")
    parser.add_argument("--spef", default=str(SPEF))
    arguments = parser.parse_args(argv)
    try:
        given = signoff_environment()
        wires = state_wires()
        nets = spef.read(arguments.spef, block.DESIGN)
        print(f"swcap: {len(nets)} nets in {arguments.spef}; {len(wires)} state wires of the rings "
              f"{', '.join(rings.all_rings())}")
        wire_ff = wire_loads(nets, wires)
        pin_ff = pin_loads({cell for ends in wires.values() for _, cell, _ in ends}, given)
    except (SwcapError, spef.SpefError, CharacterisationError, OSError) as error:
        sys.exit(f"swcap: FAIL: {error}")

    total_ff = {}
    for wire, ends in wires.items():
        total_ff[wire] = wire_ff[wire] + sum(pin_ff[(cell, pin)] for _, cell, pin in ends)
        pins = ", ".join(f"{instance}/{pin} {pin_ff[(cell, pin)]:.4f}" for instance, cell, pin in ends)
        print(f"swcap: {wire}: wire {wire_ff[wire]:.4f} fF, {pins}, total {total_ff[wire]:.4f} fF")
    for wire, load in wire_ff.items():
        print(f"{wire}_ff = {load:.6g}")
    widest = max(wire_ff, key=wire_ff.get)
    heaviest = max(total_ff, key=total_ff.get)
    print(f"max_ff = {wire_ff[widest]:.6g}")
    print(f"total_max_ff = {total_ff[heaviest]:.6g}")
    print(f"swcap: the largest wire alone is {widest}, {wire_ff[widest]:.6g} fF; the largest with its "
          f"stages' pins is {heaviest}, {total_ff[heaviest]:.6g} fF")


if __name__ == "__main__":
    main()
