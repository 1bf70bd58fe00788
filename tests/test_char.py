"""Tests of the characteriser."""

import pathlib
import re
import shutil

import pytest

import schematic

from jetway import build, kitlib
from jetway.char import bisection, characterise, decks, grids, liberty, logic, sim, specify
from jetway.char.sim import CharacterisationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
LIBERTY_TT = ROOT / "lib" / "jw_stage_tt.lib"
CELLS = ("jw_inv_1", "jw_gasp64_e", "jw_gasp64_f")
GENERATOR = "tests/test_char.py"


# Grids and bounds -------------------------------------------------------------------------------
@pytest.mark.parametrize("cell, pin", [("jw_inv_1", "Y"), ("jw_gasp64_e", "fire")])
def test_refuse_load_past_max_capacitance(cell, pin):
    loads = grids.loads(cell, pin)
    limit = grids.max_capacitance(cell, pin)
    step = limit * loads[-1] / loads[-2]
    print(f"{cell} {pin}: max_capacitance {limit:g} pF, one grid step past it {step:g} pF")
    grids.refuse_load(cell, pin, limit)
    for load in (step, limit * (1 + 1e-6)):
        with pytest.raises(ValueError, match="past max_capacitance"):
            grids.refuse_load(cell, pin, load)
        print(f"  refused {load:g} pF")


@pytest.mark.parametrize("cell, pin", [("jw_inv_1", "A"), ("jw_tap", "Y"), ("nocell", "fire")])
def test_refuse_load_unlisted_pin(cell, pin):
    print(f"{cell} {pin}: no pin class")
    with pytest.raises(KeyError, match="no pin class"):
        grids.refuse_load(cell, pin, 0.001)


def test_check_grids(monkeypatch):
    print("grids as committed")
    grids.check()

    print("six slews")
    with monkeypatch.context() as patch:
        patch.setattr(grids, "SLEWS_NS", grids.SLEWS_NS + (1.0,))
        with pytest.raises(ValueError, match="slews"):
            grids.check()

    print("falling loads of drive1")
    with monkeypatch.context() as patch:
        patch.setitem(grids.LOADS_PF, "drive1", tuple(reversed(grids.LOADS_PF["drive1"])))
        with pytest.raises(ValueError, match="loads of drive1"):
            grids.check()


# Bisection --------------------------------------------------------------------------------------
def counted(works):
    calls = []

    def wrapped(x):
        calls.append(x)
        return works(x)
    return wrapped, calls


LOW, HIGH = 1.0, 2.0
TINY = 1e-6


@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("true_edge", [LOW + TINY, HIGH - TINY])
def test_edge_found_on_working_side(side, true_edge):
    steps = grids.BISECTION_STEPS
    if side == "above":
        works, calls = counted(lambda x: x >= true_edge)
    else:
        works, calls = counted(lambda x: x <= true_edge)
    found = bisection.edge(works, LOW, HIGH, steps)
    count = len(calls)
    resolution = (HIGH - LOW) / 2**steps
    print(f"works {side} {true_edge:g}: found {found:.6g} in {count} calls, resolution {resolution:g}")
    assert works(found)
    assert abs(found - true_edge) <= resolution
    assert count <= steps + 2


@pytest.mark.parametrize("side, true_edge", [("above", HIGH + TINY), ("above", LOW - TINY),
                                             ("below", HIGH + TINY), ("below", LOW - TINY)])
def test_edge_outside_bracket_fails(side, true_edge):
    works = (lambda x: x >= true_edge) if side == "above" else (lambda x: x <= true_edge)
    print(f"works {side} {true_edge:g}, bracket {LOW:g} to {HIGH:g}")
    with pytest.raises(CharacterisationError, match="no edge"):
        bisection.edge(works, LOW, HIGH)


@pytest.mark.parametrize("low, high", [(HIGH, LOW), (LOW, LOW)])
def test_edge_bracket_out_of_order_fails(low, high):
    print(f"bracket {low:g} to {high:g}")
    with pytest.raises(CharacterisationError, match="not in rising order"):
        bisection.edge(lambda x: x >= 1.5, low, high)


def test_edge_steps_past_limit_fail():
    print(f"{grids.BISECTION_STEPS + 1} steps against a limit of {grids.BISECTION_STEPS}")
    with pytest.raises(CharacterisationError, match="past the limit"):
        bisection.edge(lambda x: x >= 1.5, LOW, HIGH, grids.BISECTION_STEPS + 1)


# Slowest side state -----------------------------------------------------------------------------
def test_slowest():
    fast = ({"succ": 0}, {"delay": 0.020})
    slow = ({"succ": 1}, {"delay": 0.031})
    for candidates in ([fast, slow], [slow, fast]):
        chosen = characterise.slowest(candidates)
        print(f"{[state for state, _ in candidates]}: picks {chosen[0]}")
        assert chosen is slow

    twin = ({"succ": 1}, {"delay": 0.020})
    chosen = characterise.slowest([fast, twin])
    print(f"equal delays: picks {chosen[0]}")
    assert chosen in (fast, twin)

    print("no candidates")
    with pytest.raises(CharacterisationError, match="no side state"):
        characterise.slowest([])


# Reading ngspice's output -----------------------------------------------------------------------
DECK = pathlib.Path("runs/jw_inv_1/arc_A_Y_0/arc_A_Y_0.sp")


def test_parse_good():
    text = "Circuit: * jw_inv_1\n@@ d1 1.5E-11\nd1 = 1.5e-11 targ=2e-10\n@@ s1 2.25E-11\n"
    values = sim.parse(text, ["s1", "d1"], DECK)
    print(f"s1, d1: {values}")
    assert values == [2.25e-11, 1.5e-11]


@pytest.mark.parametrize("text", [
    "@@ d1 abc\n@@ s1 2e-11\n",
    "@@ d1 \n@@ s1 2e-11\n",
    "@@ s1 2e-11\n",
    "Error: measure  d1  trig(TARG) : out of interval\n@@ d1 1e-11\n@@ s1 2e-11\n",
    " meas tran d1 trig v(a) val=0.6 rise=1 targ v(y) val=5 fall=1 failed!\n@@ d1 1e-11\n@@ s1 2e-11\n",
], ids=["garbled", "empty", "missing", "error", "failed"])
def test_parse_refuses(text):
    print(f"{text.splitlines()[0]!r}")
    with pytest.raises(CharacterisationError, match=re.escape(str(DECK))):
        sim.parse(text, ["d1", "s1"], DECK)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_parse_refuses_non_finite(value):
    print(f"@@ s1 {value}")
    with pytest.raises(CharacterisationError, match=re.escape(str(DECK))):
        sim.parse(f"@@ d1 1e-11\n@@ s1 {value}\n", ["d1", "s1"], DECK)


# Subcircuit ports -------------------------------------------------------------------------------
def test_subcircuit_ports():
    ports = sim.subcircuit_ports(CASES / "inv_ports.spice", "jw_inv_1")
    print(f"inv_ports.spice: jw_inv_1 {ports}")
    assert ports == ["A", "Y", "VDD", "VSS"]

    print("no_inv.spice")
    with pytest.raises(CharacterisationError, match="no subcircuit jw_inv_1"):
        sim.subcircuit_ports(CASES / "no_inv.spice", "jw_inv_1")

    print("a netlist that does not exist")
    with pytest.raises(CharacterisationError, match="signoff extract"):
        sim.subcircuit_ports(CASES / "absent.spice", "jw_inv_1")


def test_subcircuit_ports_continued():
    ports = sim.subcircuit_ports(CASES / "continued_ports.spice", "jw_gasp64_e")
    print(f"continued_ports.spice: jw_gasp64_e {ports}")
    assert ports == ["mc", "fire", "pred", "succ", "VDD", "VSS"]


# One arc by ngspice -----------------------------------------------------------------------------
def test_arc_by_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = sim.kit()
    print(f"kit {kit}")
    netlist = schematic.netlist("jw_inv_1", tmp_path, GENERATOR)
    corner = sim.corners()["tt"]
    expression = build.circuits()["jw_inv_1"].function["Y"]
    sense = logic.sense(expression, "A")
    side = logic.side_states(expression, "A")[0]
    point = decks.Point(grids.SPECIFY_SLEW_NS, grids.SPECIFY_LOAD_PF["drive1"])
    ports = sim.subcircuit_ports(netlist, "jw_inv_1")
    text, names = decks.arc("jw_inv_1", ports, netlist, corner, "A", "Y", side, sense, [point])

    deck = tmp_path / "good" / "arc.sp"
    deck.parent.mkdir()
    deck.write_text(text)
    values = sim.run(deck, names)
    figures = characterise.point_figures(values, 0, point, corner["vdd"], sense, deck)
    for edge, figure in figures.items():
        print(f"Y {edge} at {point.slew_ns} ns, {point.load_pf} pF: delay {figure['delay']:.4f} ns, "
              f"slew {figure['slew']:.4f} ns, energy {figure['energy']:.3g} pJ")
        assert figure["delay"] > 0 and figure["slew"] > 0

    # spoil the falling output's delay threshold
    half = f"{corner['vdd'] * grids.DELAY_THRESHOLD:g}"
    spoiled_text = text.replace(f"targ v(y) val={half} fall=1", "targ v(y) val=5 fall=1", 1)
    assert spoiled_text != text
    spoiled = tmp_path / "spoiled" / "arc.sp"
    spoiled.parent.mkdir()
    spoiled.write_text(spoiled_text)
    with pytest.raises(CharacterisationError, match=re.escape(str(spoiled))) as error:
        sim.run(spoiled, names)
    print(f"spoiled deck: {error.value}")


# Figures of one point ---------------------------------------------------------------------------
def hand_values(vdd, fall_end, rise_end):
    """Echoed values of one point of a negative-unate arc: output edge 1 falls, edge 2 rises."""
    values = {}
    for e in (1, 2):
        values.update({f"d{e}_0": 20e-12, f"s{e}_0": 15e-12, f"q{e}_0": -30e-15,
                       f"a{e}_0": -1e-10, f"b{e}_0": -1e-10})
    values["v1_0"] = fall_end * vdd
    values["v2_0"] = rise_end * vdd
    return values


@pytest.mark.parametrize("fall_end, rise_end, settled", [
    (0.0, 1.0, True),
    (0.0, 1 - grids.SETTLED + 0.001, True),
    (0.0, 1 - grids.SETTLED - 0.001, False),
    (0.0, 0.9, False),
    (grids.SETTLED - 0.001, 1.0, True),
    (grids.SETTLED + 0.001, 1.0, False),
])
def test_point_figures_settling(fall_end, rise_end, settled):
    vdd = 1.2
    point = decks.Point(0.03, 0.004)
    values = hand_values(vdd, fall_end, rise_end)
    print(f"output ends at {fall_end:.3f} after falling, {rise_end:.3f} after rising: "
          f"{'settled' if settled else 'not settled'}")
    if settled:
        figures = characterise.point_figures(values, 0, point, vdd, "negative_unate", DECK)
        assert figures["rise"]["delay"] == pytest.approx(0.020)
        assert figures["fall"]["slew"] == pytest.approx(0.015)
    else:
        with pytest.raises(CharacterisationError, match="not settled"):
            characterise.point_figures(values, 0, point, vdd, "negative_unate", DECK)


# Boolean functions ------------------------------------------------------------------------------
STAGE = "pred & ~succ & ~mc"


def test_sense():
    for expression, pin, sense in [("~A", "A", "negative_unate"), (STAGE, "pred", "positive_unate"),
                                   (STAGE, "succ", "negative_unate"), (STAGE, "mc", "negative_unate"),
                                   ("A ^ B", "A", "non_unate")]:
        print(f"{expression} in {pin}: {sense}")
        assert logic.sense(expression, pin) == sense

    print("decks.edges of non_unate")
    with pytest.raises(ValueError, match="no single output edge"):
        decks.edges(logic.sense("A ^ B", "A"))


def test_side_states():
    states = logic.side_states(STAGE, "pred")
    print(f"{STAGE}, pred moves fire under {states}")
    assert states == [{"succ": 0, "mc": 0}]


@pytest.mark.parametrize("expression", [STAGE, "pred & ~mc & ~succ"])
def test_quiet_state(expression):
    for inputs, quiet in [(("mc",), {"succ": 1, "mc": 0}), (("succ",), {"succ": 0, "mc": 1})]:
        state = logic.quiet_state(expression, "pred", inputs)
        print(f"{expression}, plain inputs {inputs}: pred held quiet by {state}")
        assert state == quiet


@pytest.mark.parametrize("expression", ["A + B", "A & $B", "A && !B"])
def test_bad_character(expression):
    print(f"{expression!r}")
    with pytest.raises(ValueError, match="only names"):
        logic.sense(expression, "A")


# Verilog specify lines --------------------------------------------------------------------------
def index(line):
    return [float(value) for value in re.search(r'\("([^"]*)"\)', line).group(1).split(",")]


def set_table_value(text, cell, kind, slew, load, value):
    """The Liberty text with one entry of a cell's first table of a kind changed."""
    lines = text.splitlines()
    start = lines.index(f"  cell ({cell}) {{")
    at = next(n for n in range(start, len(lines)) if lines[n].strip().startswith(f"{kind} ("))
    assert "index_1" in lines[at + 1] and "index_2" in lines[at + 2] and "values" in lines[at + 3]
    i, j = index(lines[at + 1]).index(slew), index(lines[at + 2]).index(load)
    head, row, tail = re.match(r'^(\s*")([^"]*)(".*)$', lines[at + 4 + i]).groups()
    entries = row.split(", ")
    entries[j] = f"{value:g}"
    lines[at + 4 + i] = head + ", ".join(entries) + tail
    return "\n".join(lines) + "\n"


def specify_delays(path, cell):
    lines = specify.paths(path, cell)
    assert len(lines) == 1, lines
    return re.match(r"^\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);$", lines[0]).groups()


def test_specify_follows_liberty(tmp_path):
    cell = build.circuits()["jw_inv_1"]
    slew, load = grids.SPECIFY_SLEW_NS, grids.SPECIFY_LOAD_PF["drive1"]
    original = tmp_path / "original.lib"
    shutil.copy(LIBERTY_TT, original)
    rise, fall = specify_delays(original, cell)
    print(f"committed Liberty at {slew} ns, {load} pF: rise {rise}, fall {fall}")

    changed = tmp_path / "changed.lib"
    changed.write_text(set_table_value(original.read_text(), "jw_inv_1", "cell_rise", slew, load,
                                       2 * float(rise)))
    new_rise, new_fall = specify_delays(changed, cell)
    print(f"cell_rise doubled: rise {new_rise}, fall {new_fall}")
    assert new_rise != rise
    assert float(new_rise) == pytest.approx(2 * float(rise), abs=0.001)
    assert new_fall == fall

    print("a Liberty file that does not exist")
    with pytest.raises(OSError):
        specify.paths(tmp_path / "absent.lib", cell)


# Liberty ----------------------------------------------------------------------------------------
def numbers(attribute):
    return [float(value) for part in attribute[0] for value in part.split(",") if value.strip()]


@pytest.mark.parametrize("cell", CELLS)
def test_liberty_tables_end_at_max_capacitance(cell):
    found = kitlib.read(LIBERTY_TT, cell)
    outputs = [pin for pin in found.group.subgroups("pin") if pin.attributes.get("direction") == ["output"]]
    assert outputs
    for pin in outputs:
        name = pin.arguments[0]
        limit_pf = float(pin.attribute("max_capacitance", f"{cell} {name}"))
        assert limit_pf == pytest.approx(grids.max_capacitance(cell, name))
        timings = pin.subgroups("timing")
        assert timings
        for timing in timings:
            related = timing.attributes["related_pin"][0]
            for kind in kitlib.TABLES:
                table = found.table(related, name, kind)
                assert len(table.slews) <= 5 and len(table.loads) <= 5
                assert table.loads[-1] == pytest.approx(limit_pf * found.capacitance_unit)
            print(f"{cell} {related} to {name}: {len(table.slews)} by {len(table.loads)}, "
                  f"last load {table.loads[-1] / grids.PF:g} pF = max_capacitance")

        powers = [group for power in pin.subgroups("internal_power") for group in power.groups]
        assert len(powers) == 2 * len(timings)
        for group in powers:
            assert len(numbers(group.attributes["index_1"])) <= 5
            loads = numbers(group.attributes["index_2"])
            assert len(loads) <= 5 and len(group.attributes["values"][0]) <= 5
            assert loads[-1] == pytest.approx(limit_pf)
        print(f"{cell} {name}: {len(powers)} power tables end at max_capacitance")


def test_liberty_write_round_trip(tmp_path):
    limit = grids.max_capacitance("jw_inv_1", "Y")
    arc = characterise.Arc("A", "Y", "negative_unate", {}, grids.SLEWS_NS, grids.LOADS_PF["drive1"])
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
    for n, kind in enumerate(kinds):
        arc.tables[kind] = [[0.01 * (i + 1) + 0.001 * (j + 1) + 0.0001 * n for j in range(len(arc.loads))]
                            for i in range(len(arc.slews))]
    pins = [characterise.Pin("A", "input", 0.0031, 0.0032),
            characterise.Pin("Y", "output", function="!A", max_capacitance_pf=limit)]
    cell = characterise.Cell("jw_inv_1", 4.8384, pins, [arc], [({"A": 0}, 0.04), ({"A": 1}, 0.08)])
    path = tmp_path / "round_trip.lib"
    path.write_text(liberty.write("round_trip", sim.corners()["tt"], [cell], GENERATOR))
    print(f"wrote {path.name}: {len(path.read_text().splitlines())} lines")

    found = kitlib.read(path, "jw_inv_1")
    assert found.capacitance("A", "rise") == pytest.approx(0.0031 * grids.PF)
    assert found.capacitance("A", "fall") == pytest.approx(0.0032 * grids.PF)
    for kind in kitlib.TABLES:
        table = found.table("A", "Y", kind)
        assert table.loads[-1] == pytest.approx(limit * grids.PF)
        assert [[value / grids.NS for value in row] for row in table.values] == \
            [pytest.approx(row, rel=1e-6) for row in arc.tables[kind]]
        print(f"  {kind}: {len(table.slews)} by {len(table.loads)} read back")
