"""Tests of the three-state, tie and mux characterisation."""

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

import schematic

from jetway import build, circuit, kitlib
from jetway.char import characterise, decks, grids, liberty, logic, sim, specify
from jetway.char.sim import CharacterisationError
from jetway.circuit import Circuit
from jetway.kitlib import LibertyError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char_tristate"
CASE_LIBERTY = CASES / "tbuf.lib"
GENERATOR = "tests/test_char_tristate.py"
TBUF = "jw_tbuf_2"
MUX = "(S & A1) | (~S & A0)"
DECK = pathlib.Path("runs/jw_tbuf_2/three_state_EN_Z_0/three_state_EN_Z_0.sp")

# restate the library's thresholds and the disable's bench: the second deck takes nothing from the
# characteriser
HALF, LOW, HIGH = 0.5, 0.2, 0.8
MOVE = 0.1
PULL_OHM = 200e3
HOLD_OHM = 10e6

# allow this share between two simulations
TOLERANCE = 0.02

# pick the point of the second deck
DISABLE_SLEW_NS = 0.03
DISABLE_LOAD_PF = 0.008
EDGE_NS = 0.2
STOP_NS = 3.0
STEP_NS = 0.0004

RUN_TIMEOUT_S = 120


# Constants and senses of the logic reader ---------------------------------------------------------
@pytest.mark.parametrize("expression, value, text", [("1'b1", 1, "1"), ("1'b0", 0, "0"), ("~1'b0", 1, "!0")])
def test_constant_expressions(expression, value, text):
    print(f"{expression}: value {logic.constant(expression)}, Liberty {logic.liberty(expression)!r}")
    assert logic.variables(expression) == []
    assert logic.constant(expression) == value
    assert logic.evaluate(expression, {}) == value
    assert logic.liberty(expression) == text


def test_expression_with_names_is_no_constant():
    print(f"{MUX}: names {logic.variables(MUX)}")
    assert logic.constant(MUX) is None
    assert logic.liberty(MUX) == "(S & A1) | (!S & A0)"


@pytest.mark.parametrize("expression", ["1'bx", "2'b11", "1'b10", "A & 1", "A + B", "A1'b1"])
def test_garbled_expression_fails(expression):
    print(f"{expression!r}")
    with pytest.raises(ValueError, match="only names, the constants"):
        logic.variables(expression)


@pytest.mark.parametrize("expression, message", [("", "an empty expression"), ("A &", "no well-formed"),
                                                 ("(A | B", "no well-formed")])
def test_unfinished_expression_fails(expression, message):
    print(f"{expression!r}")
    with pytest.raises(ValueError, match=message):
        logic.liberty(expression)


def test_mux_select_senses_under_each_side_state():
    print(f"{MUX} in S: {logic.sense(MUX, 'S')}, side states {logic.side_states(MUX, 'S')}")
    assert logic.sense(MUX, "S") == "non_unate"
    assert logic.sense_under(MUX, "S", {"A1": 1, "A0": 0}) == "positive_unate"
    assert logic.sense_under(MUX, "S", {"A1": 0, "A0": 1}) == "negative_unate"
    for level in (0, 1):
        with pytest.raises(ValueError, match="does not move with S"):
            logic.sense_under(MUX, "S", {"A1": level, "A0": level})


# The Liberty reader on a three-state output -------------------------------------------------------
def first_value(table):
    return table.values[0][0] / grids.NS


@pytest.mark.parametrize("related, timing_type, kind, value", [
    ("A", None, "cell_rise", 0.1),
    ("A", "combinational", "cell_fall", 0.3),
    ("EN", "three_state_enable", "cell_rise", 0.5),
    ("EN", "three_state_enable", "fall_transition", 0.8),
    ("EN", "three_state_disable", "cell_rise", 0.9),
    ("EN", "three_state_disable", "cell_fall", 1.1),
])
def test_reader_picks_the_arc_of_its_timing_type(related, timing_type, kind, value):
    cell = kitlib.read(CASE_LIBERTY, "case_tbuf")
    found = first_value(cell.table(related, "Z", kind, timing_type))
    print(f"{related} to Z, {timing_type or 'default'}, {kind}: {found:g} ns")
    assert found == pytest.approx(value)
    assert cell.capacitance("Z") == pytest.approx(0.005 * grids.PF)


def test_reader_default_leaves_out_the_three_state_arcs():
    cell = kitlib.read(CASE_LIBERTY, "case_tbuf")
    print("EN to Z with no timing_type")
    with pytest.raises(LibertyError, match="0 timing groups"):
        cell.table("EN", "Z", "cell_rise")
    print("disable's rise_transition, which it has not")
    with pytest.raises(LibertyError, match="0 tables"):
        cell.table("EN", "Z", "rise_transition", "three_state_disable")


def case_text(old, new):
    text = CASE_LIBERTY.read_text()
    assert old in text
    return text.replace(old, new, 1)


def test_reader_refuses_two_disables(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text(case_text("timing_type : three_state_enable;", "timing_type : three_state_disable;"))
    print(f"{path.name}: the enable group relabelled a disable")
    with pytest.raises(LibertyError, match="2 timing groups"):
        kitlib.read(path, "case_tbuf").table("EN", "Z", "cell_rise", "three_state_disable")


def test_reader_refuses_a_garbled_timing_type(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(case_text("timing_type : three_state_disable;",
                              "timing_type : three_state_disable;\n        timing_type : combinational;"))
    print(f"{path.name}: timing_type given twice")
    with pytest.raises(LibertyError, match="has timing_type"):
        kitlib.read(path, "case_tbuf").table("A", "Z", "cell_rise")


def test_reader_refuses_a_garbled_disable_table(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(case_text('values ("0.9, 0.901"', 'values ("0.9, 0.9o1"'))
    print(f"{path.name}: a letter in the disable's values")
    with pytest.raises(LibertyError, match="no number"):
        kitlib.read(path, "case_tbuf")


# Figures of one three-state point -----------------------------------------------------------------
def three_state_values(vdd, level, enabled, driven, enable_ps=60.0, disable_ps=300.0):
    """Echoed values of one point of a three-state deck at a data level: the output's share of the
    swing at the end of the enable and just before the disable."""
    return {"d1_0": enable_ps * 1e-12, "s1_0": 30e-12, "q1_0": -20e-15, "a1_0": -1e-10, "b1_0": -1e-10,
            "v1_0": enabled * vdd, "u2_0": driven * vdd, "d2_0": disable_ps * 1e-12}


@pytest.mark.parametrize("level, enable_edge, disable_edge", [(1, "rise", "fall"), (0, "fall", "rise")])
def test_three_state_figures_name_their_tables(level, enable_edge, disable_edge):
    vdd, point = 1.2, decks.Point(0.03, 0.008)
    enable, disable = characterise.three_state_figures(three_state_values(vdd, level, level, level), 0, point,
                                                       vdd, level, DECK)
    print(f"data {level}: enable fills cell_{list(enable)}, disable fills cell_{list(disable)}")
    assert list(enable) == [enable_edge] and list(disable) == [disable_edge]
    assert enable[enable_edge]["delay"] == pytest.approx(0.060)
    assert disable[disable_edge] == {"delay": pytest.approx(0.300)}


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("which", ["enabled", "driven"])
@pytest.mark.parametrize("past, settled", [(-0.001, True), (0.001, False)])
def test_three_state_figures_refuse_an_output_off_its_rail(level, which, past, settled):
    vdd, point = 1.2, decks.Point(0.03, 0.008)
    off = grids.SETTLED + past
    share = off if level == 0 else 1 - off
    levels = {"enabled": level, "driven": level, which: share}
    values = three_state_values(vdd, level, levels["enabled"], levels["driven"])
    print(f"data {level}: {which} at {share:.3f} of the swing, {'settled' if settled else 'not settled'}")
    if settled:
        characterise.three_state_figures(values, 0, point, vdd, level, DECK)
    else:
        with pytest.raises(CharacterisationError, match="not driven to"):
            characterise.three_state_figures(values, 0, point, vdd, level, DECK)


@pytest.mark.parametrize("name", ["d1_0", "s1_0", "d2_0"])
def test_three_state_figures_refuse_a_time_that_is_not_positive(name):
    vdd, point = 1.2, decks.Point(0.03, 0.008)
    values = three_state_values(vdd, 1, 1, 1)
    values[name] = 0.0
    print(f"{name} = 0")
    with pytest.raises(CharacterisationError, match="must be positive"):
        characterise.three_state_figures(values, 0, point, vdd, 1, DECK)


# The worse of two cases ---------------------------------------------------------------------------
def library(circuits, folder, netlists=None):
    corner = sim.corners()["tt"]
    return characterise.Library(corner, circuits, {name: 1.0 for name in circuits}, netlists or {}, folder)


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_tables_take_the_slower_case_of_each_disable_edge(tmp_path, order):
    points = [decks.Point(0.03, 0.008), decks.Point(0.03, 0.024)]
    slow = ({"A": 1, "B": 0}, points, [{"fall": {"delay": 0.40}}, {"fall": {"delay": 0.75}}])
    fast = ({"A": 1, "B": 1}, points, [{"fall": {"delay": 0.35}}, {"fall": {"delay": 0.80}}])
    rise = ({"A": 0, "B": 0}, points, [{"rise": {"delay": 0.30}}, {"rise": {"delay": 0.60}}])
    cases = [slow, fast, rise] if order == "slow first" else [fast, slow, rise]
    (arc,) = library({}, tmp_path)._tables({("EN", "Z", "three_state_disable", "negative_unate"): cases})
    print(f"{order}: cell_fall {arc.tables['cell_fall']}, cell_rise {arc.tables['cell_rise']}")
    assert arc.timing_type == "three_state_disable" and arc.sense == "negative_unate"
    assert arc.tables["cell_fall"] == [[0.40, 0.80]]
    assert arc.tables["cell_rise"] == [[0.30, 0.60]]
    assert sorted(arc.tables) == ["cell_fall", "cell_rise"]


def test_tables_refuse_an_edge_that_no_case_moves(tmp_path):
    points = [decks.Point(0.03, 0.008)]
    cases = [({"A": 1}, points, [{"fall": {"delay": 0.4}}])]
    print("a disable from HI alone")
    with pytest.raises(CharacterisationError, match="no case moves the output rise"):
        library({}, tmp_path)._tables({("EN", "Z", "three_state_disable", "negative_unate"): cases})


# The plan of a three-state driver, a tie and a mux -----------------------------------------------
def planned(tmp_path, cell):
    circuits = build.circuits()
    netlist = schematic.netlist(cell, tmp_path, GENERATOR)
    return library(circuits, tmp_path / "runs", {cell: netlist}).plan(cell)


def test_plan_of_the_bus_driver(tmp_path):
    jobs = planned(tmp_path, TBUF)
    for kind, meta, deck, _ in jobs:
        print(f"{kind}: {deck.name}: {meta[:5] if kind != 'leakage' else meta[1]}")
    arcs = [meta for kind, meta, _, _ in jobs if kind == "arc"]
    assert [(related, side) for _, related, _, _, side, _ in arcs] == [("A", {"EN": 1})]
    three_state = [meta for kind, meta, _, _ in jobs if kind == "three_state"]
    assert [(related, sense, level, side) for _, related, sense, level, side, _ in three_state] == \
        [("EN", "negative_unate", 0, {"A": 0}), ("EN", "negative_unate", 1, {"A": 1})]
    assert sorted(meta[0] for kind, meta, _, _ in jobs if kind == "capacitance") == ["A", "A", "EN", "EN", "Z"]

    # Z's capacitance with the driver off
    (z_deck,) = [deck for kind, meta, deck, _ in jobs if kind == "capacitance" and meta[0] == "Z"]
    text = z_deck.read_text()
    assert "ven en 0 0" in text and "va a 0 0" in text and "cz " not in text


def test_three_state_deck_holds_then_pulls(tmp_path):
    jobs = planned(tmp_path, TBUF)
    (deck,) = [deck for kind, meta, deck, _ in jobs if kind == "three_state" and meta[3] == 1]
    lines = deck.read_text().splitlines()
    print("\n".join(line for line in lines if "rpull" in line)[:400])
    assert "rpull z 0 1e+07" in lines
    holds = [n for n, line in enumerate(lines) if line == "alter rpull = 1e+07"]
    pulls = [n for n, line in enumerate(lines) if line == "alter rpull = 200000"]
    assert len(holds) == len(pulls) == len(grids.SLEWS_NS) * len(grids.loads(TBUF, "Z"))
    assert all(hold < pull for hold, pull in zip(holds, pulls))


def test_plan_of_a_tie_is_its_leakage_alone(tmp_path):
    jobs = planned(tmp_path, "jw_tiehi")
    print([kind for kind, _, _, _ in jobs])
    assert [kind for kind, _, _, _ in jobs] == ["leakage"]


def test_plan_of_the_mux_takes_both_side_states_of_each_pin(tmp_path):
    jobs = planned(tmp_path, "jw_mux2_1")
    arcs = [meta for kind, meta, _, _ in jobs if kind == "arc"]
    for output, related, sense, local, side, _ in arcs:
        print(f"{related} to {output}: {sense}, {local} under {side}")
    assert len(arcs) == 6
    select = [(local, side) for _, related, _, local, side, _ in arcs if related == "S"]
    assert select == [("negative_unate", {"A1": 0, "A0": 1}), ("positive_unate", {"A1": 1, "A0": 0})]
    assert {sense for _, related, sense, _, _, _ in arcs if related == "S"} == {"non_unate"}


def test_capacitance_states_of_a_mux_data_input_take_both_selects():
    found = characterise.capacitance_states(build.circuits()["jw_mux2_1"], "A0")
    print(f"A0 of jw_mux2_1: {found}")
    assert found == [{"S": 0, "A1": 0}, {"S": 0, "A1": 1}, {"S": 1, "A1": 0}, {"S": 1, "A1": 1}]


def test_capacitance_states_of_the_bus_driver_take_each_enable():
    circuits = build.circuits()
    for pin, states in (("A", [{"EN": 0}, {"EN": 1}]), ("EN", [{"A": 0}, {"A": 1}])):
        found = characterise.capacitance_states(circuits[TBUF], pin)
        print(f"{pin} of {TBUF}: {found}")
        assert found == states


@pytest.mark.parametrize("cell, pin, state", [("jw_gasp64_e", "pred", {"succ": 1, "mc": 0}),
                                               ("jw_gasp64_e", "mc", {"pred": 0, "succ": 0}),
                                               ("jw_gasp91_hl", "pred", {"succ": 0, "mc": 0})])
def test_capacitance_states_of_a_stage_keep_its_drivers_off(cell, pin, state):
    found = characterise.capacitance_states(build.circuits()[cell], pin)
    print(f"{pin} of {cell}: {found}")
    assert found == [state]


def charge_results(jobs, charges_pf):
    """ngspice values of each capacitance job for the given (rise, fall) charges over swing in pF."""
    vdd = sim.corners()["tt"]["vdd"]
    return [{"q1": -rise * vdd * decks.PF, "q2": fall * vdd * decks.PF} for rise, fall in charges_pf]


@pytest.mark.parametrize("order", ["selected first", "deselected first"])
def test_read_takes_the_mean_of_a_pins_states(tmp_path, order):
    jobs = [job for job in planned(tmp_path, "jw_mux2_1") if job[0] == "capacitance"]
    print(f"{len(jobs)} capacitance decks: {[deck.name for _, _, deck, _ in jobs]}")
    assert [meta[0] for _, meta, _, _ in jobs] == ["A0"] * 4 + ["A1"] * 4 + ["S"] * 4
    high, low = (0.0030, 0.0031), (0.0019, 0.0020)
    states = [high, high, low, low] if order == "selected first" else [low, low, high, high]
    cell = library(build.circuits(), tmp_path / "runs").read("jw_mux2_1", jobs, charge_results(jobs, states * 3))
    (pin,) = [pin for pin in cell.pins if pin.name == "A0"]
    print(f"A0: rise {pin.rise_pf * 1000:.3f} fF, fall {pin.fall_pf * 1000:.3f} fF")
    assert pin.rise_pf == pytest.approx(0.00245)
    assert pin.fall_pf == pytest.approx(0.00255)


def test_read_refuses_a_state_with_no_charge(tmp_path):
    jobs = [job for job in planned(tmp_path, "jw_mux2_1") if job[0] == "capacitance"]
    charges = [(0.003, 0.003)] * len(jobs)
    charges[2] = (0.003, -0.0001)
    print("A0's third state draws charge back on its falling edge")
    with pytest.raises(CharacterisationError, match="charge into A0"):
        library(build.circuits(), tmp_path / "runs").read("jw_mux2_1", jobs, charge_results(jobs, charges))


def test_plan_refuses_a_missing_netlist(tmp_path):
    folder = tmp_path / "runs"
    print("no netlist for jw_tbuf_2")
    with pytest.raises(CharacterisationError, match="signoff extract"):
        library(build.circuits(), folder, {TBUF: tmp_path / "absent.spice"}).plan(TBUF)


@pytest.mark.parametrize("function, floats, message", [
    ({"Z": "A & EN"}, {"Z": "~EN"}, "EN in both its function and three_state"),
    ({"Z": "A"}, {"Z": "EN | ~EN"}, "floats it in every state"),
    ({"Z": "A"}, {"Z": "~EN +"}, "only names"),
])
def test_driving_states_refuse(function, floats, message):
    bad = Circuit(name="case_tbuf", inputs=("A", "EN"), outputs=("Z",), function=function, three_state=floats)
    print(f"function {function}, three_state {floats}")
    with pytest.raises((CharacterisationError, ValueError), match=message):
        characterise.driving_states(bad, "Z")


# Leakage of a tie --------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, level", [("jw_tiehi", 1), ("jw_tielo", 0)])
def test_tie_leakage_state_by_ngspice(tmp_path, cell, level):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    circuits = build.circuits()
    netlist = schematic.netlist(cell, tmp_path, GENERATOR)
    runs = library(circuits, tmp_path / "runs", {cell: netlist})
    jobs = runs.plan(cell)
    found = runs.read(cell, jobs, [sim.run(deck, names) for _, _, deck, names in jobs])
    (state, nanowatts), = found.leakage
    print(f"{cell}: one state {state or 'without a condition'}, {nanowatts * 1000:.2f} pW")
    assert state == {} and nanowatts > 0
    (pin,) = found.pins
    assert (pin.function, pin.max_capacitance_pf, found.arcs) == (str(level), 0.0, [])

    text = liberty.write("case_tie", runs.corner, [found], GENERATOR)
    (group,) = kitlib.parse(text).subgroups("cell")
    (leakage,) = group.subgroups("leakage_power")
    print(f"Liberty leakage_power: {leakage.attributes}")
    assert "when" not in leakage.attributes
    assert float(group.attributes["cell_leakage_power"][0]) == pytest.approx(nanowatts, rel=1e-5)
    assert "max_capacitance" not in group.subgroups("pin")[0].attributes


def test_tie_leakage_refuses_a_state_that_draws_nothing(tmp_path):
    runs = library(build.circuits(), tmp_path)
    job = ("leakage", ([{}], [], []), DECK, ["l_0"])
    print("the supply's current is +1 nA: the cell would give power back")
    with pytest.raises(CharacterisationError, match="draws"):
        runs.read("jw_tiehi", [job], [{"l_0": 1e-9}])


# Liberty and Verilog of the bus driver -----------------------------------------------------------
def tbuf_cell():
    """A bus driver's Cell with its own value in each table: enable rise 0.5, enable fall 0.7,
    disable from LO 0.9 and from HI 1.1, A to Z 0.1 and 0.3, plus 0.001 per load step."""
    slews, loads = grids.SLEWS_NS, grids.LOADS_PF["drive2"]

    def table(base):
        return [[base + 0.01 * i + 0.001 * j for j in range(len(loads))] for i in range(len(slews))]

    arcs = [characterise.Arc("A", "Z", "positive_unate", {"EN": 1}, slews, loads),
            characterise.Arc("EN", "Z", "positive_unate", {}, slews, loads, "three_state_enable"),
            characterise.Arc("EN", "Z", "negative_unate", {}, slews, loads, "three_state_disable")]
    for arc, (rise, fall) in zip(arcs, ((0.1, 0.3), (0.5, 0.7), (0.9, 1.1))):
        arc.tables = {"cell_rise": table(rise), "cell_fall": table(fall)}
        if arc.timing_type != "three_state_disable":
            arc.tables.update({"rise_transition": table(rise + 0.05), "fall_transition": table(fall + 0.05),
                               "rise_power": table(0.002), "fall_power": table(0.001)})
    pins = [characterise.Pin("A", "input", 0.0029, 0.0030), characterise.Pin("EN", "input", 0.0044, 0.0045),
            characterise.Pin("Z", "output", 0.0047, 0.0052, function="A", max_capacitance_pf=loads[-1],
                             three_state="!EN")]
    states = [{"A": a, "EN": e} for a in (0, 1) for e in (0, 1)]
    return characterise.Cell(TBUF, 16.128, pins, arcs, [(state, 0.1 + 0.1 * n) for n, state in enumerate(states)])


def test_liberty_of_the_bus_driver_reads_back(tmp_path):
    path = tmp_path / "tbuf.lib"
    path.write_text(liberty.write("case_tbuf", sim.corners()["tt"], [tbuf_cell()], GENERATOR))
    found = kitlib.read(path, TBUF)
    z = found.pin("Z")
    print(f"Z: function {z.attributes['function']}, three_state {z.attributes['three_state']}, "
          f"capacitance {z.attributes['capacitance']}")
    assert z.attributes["three_state"] == ["!EN"] and z.attributes["function"] == ["A"]
    assert found.capacitance("Z") == pytest.approx(0.00495 * grids.PF)
    for timing_type, kind, value in [(None, "cell_rise", 0.1), ("three_state_enable", "cell_fall", 0.7),
                                     ("three_state_enable", "rise_transition", 0.55),
                                     ("three_state_disable", "cell_rise", 0.9),
                                     ("three_state_disable", "cell_fall", 1.1)]:
        related = "A" if timing_type is None else "EN"
        read = first_value(found.table(related, "Z", kind, timing_type))
        print(f"  {related} {timing_type or 'combinational'} {kind}: {read:g} ns")
        assert read == pytest.approx(value)
    disable, _ = found.arc("EN", "Z", "three_state_disable")
    assert [group.kind for group in disable.groups] == ["cell_rise", "cell_fall"]
    assert disable.attributes["timing_sense"] == ["negative_unate"]
    powers = [group.attributes["related_pin"] for group in z.subgroups("internal_power")]
    assert powers == [["A"], ["EN"]]


def test_specify_and_model_of_the_bus_driver(tmp_path):
    path = tmp_path / "tbuf.lib"
    path.write_text(liberty.write("case_tbuf", sim.corners()["tt"], [tbuf_cell()], GENERATOR))
    tbuf = build.circuits()[TBUF]
    lines = specify.paths(path, tbuf)
    print("\n".join(lines))

    # the specify point, drive2 at 0.03 ns and 0.024 pF, is the second slew and third load
    step = 0.01 + 0.002
    assert lines[0] == f"(A => Z) = ({0.1 + step:.3f}, {0.3 + step:.3f});"
    to_1, to_0, from_0, from_1 = (f"{value + step:.3f}" for value in (0.5, 0.7, 0.9, 1.1))
    assert lines[1] == f"(EN => Z) = ({to_1}, {to_0}, {from_0}, {to_1}, {from_1}, {to_0});"

    model = circuit.verilog(tbuf, GENERATOR, lines)
    assert "  bufif1 (Z, A, EN);" in model.splitlines()
    print("bufif1 (Z, A, EN) in the model")


@pytest.mark.parametrize("cell, line", [("jw_tiehi", "  assign H = 1'b1;"), ("jw_tielo", "  assign L = 1'b0;")])
def test_model_of_a_tie(tmp_path, cell, line):
    tie = build.circuits()[cell]
    paths = specify.paths(tmp_path / "absent.lib", tie)
    assert paths == []
    model = circuit.verilog(tie, GENERATOR, paths)
    print(model)
    assert line in model.splitlines() and "specify" not in model


# The disable time against a second deck ----------------------------------------------------------
def models():
    return sim.kit() / "libs.tech" / "ngspice" / "models"


def second_disable(folder, netlist, corner, level):
    """The disable time in ns from a deck of the test's own: EN falls once at EDGE_NS with Z driven
    at the level, the load and the pull on it, at a finer step than the characteriser's."""
    vdd = corner["vdd"]
    ramp = DISABLE_SLEW_NS / (HIGH - LOW)
    tbuf = build.circuits()[TBUF]
    nets = {"A": "data", "EN": "enable", "Z": "bus", "VDD": "supply", "VSS": "0"}
    towards = "0" if level else "supply"
    lines = [f"* {TBUF} disable from {level}, second deck of {GENERATOR}",
             f".lib {models() / 'cornerMOSlv.lib'} mos_{corner['process']}",
             f".temp {corner['temp']}",
             f".include {netlist}",
             f"xdriver {' '.join(nets[port] for port in tbuf.ports)} {TBUF}",
             f"vsupply supply 0 {vdd}",
             f"vdata data 0 {level * vdd}",
             f"venable enable 0 pwl(0 {vdd} {EDGE_NS}n {vdd} {EDGE_NS + ramp:.6f}n 0)",
             f"cload bus 0 {DISABLE_LOAD_PF}p",
             f"rpull bus {towards} {PULL_OHM}",
             ".control",
             f"tran {STEP_NS}n {STOP_NS}n 0 {STEP_NS}n",
             f"meas tran driven find v(bus) at={EDGE_NS}n",
             f"let moved = driven {'-' if level else '+'} {MOVE * vdd}",
             f"meas tran disable trig v(enable) val={HALF * vdd} fall=1 "
             f"targ v(bus) val=$&moved {'fall' if level else 'rise'}=1",
             'echo "disable = $&disable"',
             'echo "driven = $&driven"',
             ".endc",
             ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "disable.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(sim.spiceinit())
    print(f"running the second deck, Z driven at {level}")
    done = subprocess.run(["ngspice", "-b", "disable.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=RUN_TIMEOUT_S, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-3000:]
    assert "failed" not in output and "Error" not in output, output[-3000:]
    found = dict(re.findall(r"^(disable|driven) = (\S+)$", output, re.M))
    assert set(found) == {"disable", "driven"}, output[-3000:]
    return float(found["disable"]) / grids.NS, float(found["driven"])


def characterised_disable(folder, netlist, corner, level):
    """The characteriser's disable time in ns at the second deck's point, from its own deck."""
    ports = sim.subcircuit_ports(netlist, TBUF)
    point = decks.Point(DISABLE_SLEW_NS, DISABLE_LOAD_PF, settle_ns_per_pf=grids.settle_ns_per_pf(TBUF, "Z"))
    text, names = decks.three_state(TBUF, ports, netlist, corner, "EN", "Z", {"A": level}, level,
                                    logic.sense("~EN", "EN"), [point])
    deck = folder / "three_state.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    print(f"running the characteriser's deck, data {level}")
    _, disable = characterise.three_state_figures(sim.run(deck, names), 0, point, corner["vdd"], level, deck)
    (figure,) = disable.values()
    return figure["delay"]


def test_disable_time_against_second_deck(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = sim.corners()["tt"]
    netlist = schematic.netlist(TBUF, tmp_path, GENERATOR)
    assert (grids.THREE_STATE_PULL_OHM, grids.THREE_STATE_HOLD_OHM, grids.THREE_STATE_MOVE) == \
        (PULL_OHM, HOLD_OHM, MOVE)
    ours, theirs = {}, {}
    for level in (0, 1):
        ours[level] = characterised_disable(tmp_path / f"char{level}", netlist, corner, level)
        theirs[level], driven = second_disable(tmp_path / f"second{level}", netlist, corner, level)
        error = abs(ours[level] - theirs[level]) / theirs[level]
        print(f"Z leaving {level} (driven at {driven:.4f} V): characteriser {ours[level] * 1000:.1f} ps, "
              f"second deck {theirs[level] * 1000:.1f} ps, {error:.2%} apart")
        assert error < TOLERANCE

        # the pull alone, on the load without Z's own capacitance, takes this long
        floor = PULL_OHM * DISABLE_LOAD_PF * grids.PF * math.log(1 / (1 - MOVE)) / grids.NS
        print(f"  the pull's share on the load alone: {floor * 1000:.1f} ps")
        assert theirs[level] > floor

    # a swapped edge would show: the two disables lie further apart than the tolerance
    apart = abs(theirs[0] - theirs[1]) / max(theirs.values())
    print(f"second deck: leaving LO and leaving HI {apart:.2%} apart")
    assert apart > 2 * TOLERANCE


def test_disable_that_never_moves_fails(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = sim.corners()["tt"]
    netlist = schematic.netlist(TBUF, tmp_path, GENERATOR)
    ports = sim.subcircuit_ports(netlist, TBUF)
    point = decks.Point(DISABLE_SLEW_NS, DISABLE_LOAD_PF, settle_ns_per_pf=grids.settle_ns_per_pf(TBUF, "Z"))
    text, names = decks.three_state(TBUF, ports, netlist, corner, "EN", "Z", {"A": 1}, 1, "negative_unate", [point])

    # keep the hold resistor in the disable run: Z cannot move 10% within the run
    spoiled = text.replace(f"alter rpull = {decks._number(PULL_OHM)}", f"alter rpull = {decks._number(HOLD_OHM)}")
    assert spoiled != text
    deck = tmp_path / "spoiled" / "three_state.sp"
    deck.parent.mkdir()
    deck.write_text(spoiled)
    with pytest.raises(CharacterisationError, match=re.escape(str(deck))) as error:
        sim.run(deck, names)
    print(f"spoiled deck: {error.value}")
