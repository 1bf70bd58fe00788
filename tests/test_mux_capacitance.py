"""Mux data-input capacitance, selected and deselected."""

import pathlib

import pytest

from extracted import signoff_extract

from jetway import build, kitlib
from jetway.char import decks, grids, sim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("jw_mux2_1", "jw_mux2_2")
CORNERS = ("tt", "ss")

# bound a pin capacitance against a fresh run as the sign-off does
FACTOR = 1.35

# hold the other data input LO
STATES = {
    "A0": {"selected": {"S": 0, "A1": 0}, "deselected": {"S": 1, "A1": 0}},
    "A1": {"selected": {"S": 1, "A0": 0}, "deselected": {"S": 0, "A0": 0}},
}
CASES = [(corner, cell, pin, state) for corner in CORNERS for cell in CELLS for pin in STATES
         for state in ("selected", "deselected")]


def charge_deck(folder, netlist, corner, cell, pin, side):
    """The characteriser's capacitance deck of the pin at the given side state."""
    circuit = build.circuits()[cell]
    ports = sim.subcircuit_ports(netlist, cell)
    output_loads = {output: grids.loads(cell, output)[1] for output in circuit.outputs}
    point = decks.Point(grids.CAPACITANCE_SLEW_NS, min(output_loads.values()))
    text, names = decks.capacitance(cell, ports, netlist, corner, pin, side, output_loads, point)
    name = "_".join([corner["name"], cell, pin] + [f"{key}{level}" for key, level in side.items()])
    deck = folder / name / f"{name}.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text(text)
    return deck, names


@pytest.fixture(scope="module")
def charges(tmp_path_factory):
    """Charge over swing into each data input in pF, the mean of its rising and falling edges."""
    netlists = signoff_extract(CELLS, tmp_path_factory.mktemp("extracted"))
    folder = tmp_path_factory.mktemp("runs")
    corners = sim.corners()
    jobs = [charge_deck(folder, netlists / f"{cell}.spice", corners[corner], cell, pin, STATES[pin][state])
            for corner, cell, pin, state in CASES]
    print(f"running {len(jobs)} capacitance decks")
    found = {}
    for case, values in zip(CASES, sim.run_all(jobs)):
        vdd = corners[case[0]]["vdd"]
        rise = -values["q1"] / vdd / decks.PF
        fall = values["q2"] / vdd / decks.PF
        found[case] = (rise + fall) / 2
    return found


@pytest.mark.slow
@pytest.mark.parametrize("corner, cell, pin, state", CASES)
def test_liberty_capacitance_near_the_charge(charges, corner, cell, pin, state):
    liberty = kitlib.read(ROOT / "lib" / f"jw_stage_{corner}.lib", cell).capacitance(pin) / decks.PF
    charge = charges[(corner, cell, pin, state)]
    ratio = charge / liberty
    print(f"{corner} {cell} {pin} {state}: charge {charge * 1000:.3f} fF, Liberty {liberty * 1000:.3f} fF, "
          f"ratio {ratio:.3f}")
    assert 1 / FACTOR <= ratio <= FACTOR, \
        f"{cell} {pin} {state} at {corner}: charge {charge * 1000:.3f} fF against Liberty's {liberty * 1000:.3f} fF"
