"""Characteriser of the latch."""

import dataclasses
import os
import re

import pytest

import schematic

from jetway import build, kitlib
from jetway.char import characterise, decks, grids, latch, liberty, sim, specify
from jetway.char.sim import CharacterisationError

CELL = "jw_latch_1"
GENERATOR = "tests/test_char_latch.py"
CORNER = "tt"

# narrow brackets about a found edge, in ns: the low end this far inside or outside it, the high
# end this far past it
NEAR_NS = 0.003
WIDE_NS = 0.04

# move a measure this far past the run's end, in ns
PAST_END_NS = 1.0

# just past a limit, as a share of it
SHARE = 1e-6


def setting(folder):
    """Netlist, ports, corner and latch dict of one run."""
    netlist = schematic.netlist(CELL, folder, GENERATOR)
    return netlist, sim.subcircuit_ports(netlist, CELL), sim.corners()[CORNER], build.circuits()[CELL].latch


def find(folder, constraint, name):
    netlist, ports, corner, names = setting(folder)
    return latch.find(CELL, ports, netlist, corner, names, constraint, folder / name)


def resolution(bracket):
    low, high = bracket
    return (high - low) / 2**grids.BISECTION_STEPS


# Bisection by ngspice ---------------------------------------------------------------------------
def test_setup_found_again_in_narrow_bracket(tmp_path, monkeypatch):
    constraint = latch.Constraint("setup", "rise")
    bracket = constraint.bracket
    found = find(tmp_path, constraint, "full")
    print(f"{constraint.name} at {CORNER}: {found * 1000:.3f} ps in {bracket[0]:g} to {bracket[1]:g} ns, "
          f"resolution {resolution(bracket) * 1000:.3f} ps")
    assert bracket[0] <= found <= bracket[1]

    # put the low end just inside the edge
    inside = (found - NEAR_NS, found + WIDE_NS)
    monkeypatch.setitem(grids.BRACKETS_NS, "setup", inside)
    again = find(tmp_path, constraint, "inside")
    print(f"bracket {inside[0]:.6f} to {inside[1]:.6f} ns: {again * 1000:.3f} ps, "
          f"{(again - found) * 1000:+.3f} ps from the first")
    assert inside[0] <= again <= inside[1]
    assert abs(again - found) < resolution(bracket)

    # put the low end just outside it: the cell works at both ends
    outside = (found + NEAR_NS, found + WIDE_NS)
    monkeypatch.setitem(grids.BRACKETS_NS, "setup", outside)
    folder = tmp_path / "outside"
    print(f"bracket {outside[0]:.6f} to {outside[1]:.6f} ns")
    with pytest.raises(CharacterisationError, match="no edge") as error:
        find(tmp_path, constraint, "outside")
    print(f"  {error.value}")
    assert str(folder) in str(error.value)
    assert "works at both ends" in str(error.value)


@pytest.mark.parametrize("kind", ["setup", "hold", "pulse"])
def test_bracket_out_of_order(tmp_path, monkeypatch, kind):
    reversed_bracket = tuple(reversed(grids.BRACKETS_NS[kind]))
    monkeypatch.setitem(grids.BRACKETS_NS, kind, reversed_bracket)
    print(f"{kind} bracket {reversed_bracket[0]:g} to {reversed_bracket[1]:g} ns")
    with pytest.raises(CharacterisationError, match="not in rising order") as error:
        find(tmp_path, latch.Constraint(kind, "rise"), kind)
    print(f"  {error.value}")
    assert str(tmp_path / kind) in str(error.value)
    assert not list((tmp_path / kind).rglob("*.sp"))


def measure_elsewhere(text, node=None, later_ns=0.0):
    """A constraint deck's text with its measure on another node or at a later time."""
    pattern = re.compile(r"^(meas tran level find v\()(\w+)(\) at=)(\S+)$", re.M)
    match = pattern.search(text)
    assert match, "no level measure in the deck"
    at = float(match.group(4)) + later_ns * grids.NS
    changed = pattern.sub(lambda m: f"{m.group(1)}{node or m.group(2)}{m.group(3)}{at:.6g}", text)
    assert changed != text
    return changed


@pytest.mark.parametrize("node, later_ns", [("nonode", 0.0), (None, PAST_END_NS)],
                         ids=["missing_node", "past_end"])
def test_failed_measure_fails_find(tmp_path, monkeypatch, node, later_ns):
    real = latch.constraint_deck

    def broken(*arguments):
        text, names, target, edge = real(*arguments)
        return measure_elsewhere(text, node, later_ns), names, target, edge

    monkeypatch.setattr(latch, "constraint_deck", broken)
    constraint = latch.Constraint("setup", "rise")
    deck = tmp_path / constraint.name / "try0" / f"{constraint.name}.sp"
    print(f"{constraint.name}, measure on {node or 'q'} {later_ns:g} ns later")
    with pytest.raises(CharacterisationError, match=re.escape(str(deck))) as error:
        find(tmp_path, constraint, constraint.name)
    print(f"  {error.value}")


# Settled levels ---------------------------------------------------------------------------------
def test_stored_at_both_rails():
    vdd = sim.corners()[CORNER]["vdd"]
    band = grids.SETTLED * vdd
    for target, toward in ((0.0, 1), (vdd, -1)):
        inside = target + toward * band * (1 - SHARE)
        past = target + toward * band * (1 + SHARE)
        print(f"target {target:g} V: {inside:.9f} V stored {latch.stored(inside, target, vdd)}, "
              f"{past:.9f} V stored {latch.stored(past, target, vdd)}")
        assert latch.stored(inside, target, vdd)
        assert not latch.stored(past, target, vdd)


# States and leakage -----------------------------------------------------------------------------
def test_leakage_holds_stored_level(tmp_path):
    netlist, ports, corner, names = setting(tmp_path)
    vdd = corner["vdd"]
    found = latch.states(names)
    print(f"states (D, fire, Q): {found}")
    assert sorted(found) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (1, 1, 1)]

    for level in (0, 1):
        text, chosen, measured = latch.leakage(CELL, ports, netlist, corner, names, ["D", "fire"], level)
        assert chosen == [state for state in found if state[2] == level]
        deck = tmp_path / f"leakage_{level}" / f"leakage_{level}.sp"
        deck.parent.mkdir()
        deck.write_text(text)
        print(f"running {deck.name} at {CORNER}")
        values = sim.run(deck, measured)
        for k, (d, e, q) in enumerate(chosen):
            output = values[f"o_{k}"]
            print(f"  D {d} fire {e} stored {q}: Q {output:.6f} V, supply {values[f'l_{k}'] * 1e12:.3f} pA")
            assert latch.stored(output, q * vdd, vdd)


def test_passed_and_kept_at_both_rails():
    vdd = sim.corners()[CORNER]["vdd"]
    half = vdd * grids.DELAY_THRESHOLD
    tiny = vdd * 1e-6
    print(f"50% level {half:g} V; glitch band {grids.GLITCH * vdd:g} V")
    assert latch.passed(half + tiny, vdd, vdd) and not latch.passed(half - tiny, vdd, vdd)
    assert latch.passed(half - tiny, 0, vdd) and not latch.passed(half + tiny, 0, vdd)
    band = grids.GLITCH * vdd
    assert latch.kept(band - tiny, 0, vdd) and not latch.kept(band + tiny, 0, vdd)
    assert latch.kept(vdd - band + tiny, vdd, vdd) and not latch.kept(vdd - band - tiny, vdd, vdd)


# Pulse-width deck -------------------------------------------------------------------------------
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pulse_not_longer_than_ramps(tmp_path, edge):
    netlist, ports, corner, names = setting(tmp_path)
    constraint = latch.Constraint("pulse", edge)
    ramps = decks.ramp_ns(grids.CONSTRAINT_SLEW_NS)
    for value in (ramps / 2, ramps):
        print(f"{constraint.name} at {value:g} ns, ramps {ramps:g} ns")
        with pytest.raises(CharacterisationError, match="not longer than its ramps"):
            latch.constraint_deck(CELL, ports, netlist, corner, names, constraint, value)
    value = ramps * (1 + SHARE)
    text, measured, _, _ = latch.constraint_deck(CELL, ports, netlist, corner, names, constraint, value)
    print(f"{constraint.name} at {value:.7g} ns: a deck of {len(text.splitlines())} lines")
    assert measured == ["level", "cross"]


# Liberty and specify ----------------------------------------------------------------------------
def scalar(group, kind):
    """The one value of a scalar constraint table."""
    (table,) = group.subgroups(kind)
    (values,) = table.attributes["values"]
    (value,) = values
    return float(value)


def timings(pin):
    """A pin's timing groups by timing_type; two of one type fail."""
    found = {timing.attribute("timing_type", pin.arguments[0]): timing for timing in pin.subgroups("timing")}
    assert len(found) == len(pin.subgroups("timing")), f"pin {pin.arguments[0]}: timing types repeat"
    return found


def swapped(cell):
    """The cell with rise and fall of each constraint exchanged."""
    other = {"rise": "fall", "fall": "rise"}
    constraints = {}
    for name, value in cell.constraints.items():
        kind, edge = name.split("_")
        constraints[f"{kind}_{other[edge]}"] = value
    return dataclasses.replace(cell, constraints=constraints)


def specify_lines(folder, name, corner, cell):
    path = folder / f"{name}.lib"
    path.write_text(liberty.write(name, corner, [cell], GENERATOR))
    lines = specify.paths(path, build.circuits()[CELL])
    print(f"{name}.lib:")
    for line in lines:
        print(f"  {line}")
    return path, lines


def test_liberty_and_specify(tmp_path):
    corner = sim.corners()[CORNER]
    circuits = {CELL: build.circuits()[CELL]}
    netlists = {CELL: schematic.netlist(CELL, tmp_path, GENERATOR)}
    library = characterise.Library(corner, circuits, {CELL: 1.0}, netlists, tmp_path)
    print(f"characterising {CELL} at {CORNER} on {os.cpu_count()} workers")
    (cell,) = library.run([CELL], workers=os.cpu_count())
    constraints = cell.constraints
    for name in sorted(constraints):
        print(f"  {name}: {constraints[name] * 1000:.3f} ps")

    # read the written Liberty
    path, lines = specify_lines(tmp_path, "latch", corner, cell)
    top = kitlib.parse(path.read_text(), str(path))
    (group,) = top.subgroups("cell", CELL)
    (storage,) = group.subgroups("latch")
    assert storage.attribute("enable", CELL) == "fire"
    assert storage.attribute("data_in", CELL) == "D"

    (data,) = group.subgroups("pin", "D")
    checks = timings(data)
    assert sorted(checks) == ["hold_falling", "setup_falling"]
    for kind in ("setup", "hold"):
        check = checks[f"{kind}_falling"]
        assert check.attribute("related_pin", CELL) == "fire"
        for edge in ("rise", "fall"):
            value = scalar(check, f"{edge}_constraint")
            print(f"D {kind}_falling {edge}_constraint {value:g} ns")
            assert value == pytest.approx(constraints[f"{kind}_{edge}"], rel=1e-5)

    (enable,) = group.subgroups("pin", "fire")
    (width,) = timings(enable).values()
    assert width.attribute("timing_type", CELL) == "min_pulse_width"
    pulse = scalar(width, "rise_constraint")
    print(f"fire min_pulse_width {pulse:g} ns")
    assert pulse == pytest.approx(max(constraints["pulse_rise"], constraints["pulse_fall"]), rel=1e-5)

    (output,) = group.subgroups("pin", "Q")
    arcs = {timing.attribute("related_pin", CELL): timing.attribute("timing_type", CELL)
            for timing in output.subgroups("timing")}
    print(f"Q arcs: {arcs}")
    assert arcs == {"D": "combinational", "fire": "rising_edge"}

    # read setup and hold from specify, in both orders of rise and fall
    assert len(lines) == 4
    _, exchanged = specify_lines(tmp_path, "swapped", corner, swapped(cell))
    assert [line for line in exchanged if line.startswith("$width")] == \
        [line for line in lines if line.startswith("$width")]
    for name, written in (("latch", lines), ("swapped", exchanged)):
        (line,) = [line for line in written if line.startswith("$setuphold")]
        setup, hold = (float(value) for value in
                       re.fullmatch(r"\$setuphold\(negedge fire, D, (-?[0-9.]+), (-?[0-9.]+), notifier\);", line).groups())
        largest = max(constraints["setup_rise"], constraints["setup_fall"])
        smallest = min(constraints["setup_rise"], constraints["setup_fall"])
        print(f"{name}: setup {setup:.3f} ns of {largest:.4f} and {smallest:.4f}, hold {hold:.3f} ns")
        assert setup == pytest.approx(largest, abs=5e-4)
        assert abs(setup - smallest) > 5e-4
        assert hold == pytest.approx(max(constraints["hold_rise"], constraints["hold_fall"]), abs=5e-4)
