"""Characteriser against hand figures and second decks."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

import schematic

from jetway import build
from jetway.char import characterise, decks, logic, sim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char_hand"
CELL = "jw_inv_1"
GENERATOR = "tests/test_char_hand.py"

EPS_OX = 3.9 * 8.854e-12   # F/m
UM2 = 1e-12                # m2 per um2
NS = 1e-9
PF = 1e-12
NW = 1e-9

# restate the library's thresholds: the second deck takes nothing from the characteriser
HALF, LOW, HIGH = 0.5, 0.2, 0.8

# bands of the ratio characteriser / hand figure, each narrower than a factor of 2 either way
CAPACITANCE_BAND = (0.6, 1.4)
LEAKAGE_BAND = (0.75, 1.5)

# allow this share between two simulations
TOLERANCE = 0.02

# pick the point and edges
DELAY_CORNER = "tt"
DELAY_SLEW_NS = 0.08
DELAY_LOAD_PF = 0.012
FIRST_EDGE_NS = 0.2
SECOND_EDGE_NS = 2.0
STOP_NS = 3.6
STEP_DIVISOR = 10

RUN_TIMEOUT_S = 120


def models():
    return sim.kit() / "libs.tech" / "ngspice" / "models"


def oxide_thickness(parameters, corners, kind, process):
    """TOXO in m of one sg13_lv device kind at one process corner, from the texts of the kit's
    parameter library and MOS corner library."""
    model = f"sg13g2_lv_{kind}_psp"
    block = re.search(rf"^\.model\s+{model}\s(.*?)(?=^\.model\s|\Z)", parameters, re.M | re.S | re.I)
    if not block:
        raise ValueError(f"no .model {model}")
    found = re.search(r"\btoxo\s*=\s*'?([^'\s]+)", block.group(1), re.I)
    if not found:
        raise ValueError(f"{model} has no toxo")
    number, _, factor = found.group(1).partition("*")
    try:
        thickness = float(number)
    except ValueError:
        raise ValueError(f"toxo of {model} is {found.group(1)!r}, no number") from None
    if not factor:
        return thickness

    # scale by the corner's factor, a .param of the corner's section
    section = re.search(rf"^\.lib\s+mos_{process}\s*$(.*?)^\.endl", corners, re.M | re.S | re.I)
    if not section:
        raise ValueError(f"no section mos_{process} in the corner library")
    value = re.search(rf"^\s*\.param\s+{re.escape(factor)}\s*=\s*(\S+)\s*$", section.group(1), re.M | re.I)
    if not value:
        raise ValueError(f"no {factor} in mos_{process}")
    try:
        return thickness * float(value.group(1))
    except ValueError:
        raise ValueError(f"{factor} in mos_{process} is {value.group(1)!r}, no number") from None


def measures(text, names):
    """Values by name from ngspice's output lines 'NAME = VALUE ...'; an error, a failed
    measure, a garbled or a missing value raises."""
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error") or "failed!" in line or "interrupted" in line.lower():
            raise ValueError(f"ngspice said: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} is {value!r}, no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return found


def second_run(folder, name, lines, names):
    """Run a deck of the test's own with ngspice in its own folder; its values by name."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(sim.spiceinit())
    print(f"running {name}.sp with ngspice")
    done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=RUN_TIMEOUT_S, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-3000:]
    return measures(output, names)


def characterised(corner, folder, netlist):
    """jw_inv_1's pins and leakage from the characteriser's own capacitance and leakage decks."""
    inverter = build.circuits()[CELL]

    # leave the area at 0: unread here
    library = characterise.Library(corner, {CELL: inverter}, {CELL: 0.0}, {CELL: netlist}, folder)

    # leave out the arc decks: their 25 points are not read here
    jobs = [job for job in library.plan(CELL) if job[0] != "arc"]
    assert sorted(job[0] for job in jobs) == ["capacitance", "leakage"], [job[0] for job in jobs]
    print(f"running the characteriser's capacitance and leakage decks at {corner['name']}")
    results = [sim.run(deck, names) for _, _, deck, names in jobs]
    return library.read(CELL, jobs, results)


def device(kind):
    (found,) = [mos for mos in build.circuits()[CELL].devices if mos.kind == kind]
    return found


def test_input_capacitance_against_gate_area(tmp_path):
    corner = sim.corners()["tt"]
    cell = characterised(corner, tmp_path / "char", schematic.netlist(CELL, tmp_path, GENERATOR))
    (pin,) = [pin for pin in cell.pins if pin.name == "A"]

    parameters = (models() / "sg13g2_moslv_parm.lib").read_text()
    corners = (models() / "cornerMOSlv.lib").read_text()
    hand = 0.0
    for mos in build.circuits()[CELL].devices:
        thickness = oxide_thickness(parameters, corners, mos.kind, corner["process"])
        gate = EPS_OX / thickness * mos.w * mos.l * UM2
        print(f"{mos.name} {mos.kind}: W {mos.w} um, L {mos.l} um, TOXO {thickness / NS:.4f} nm, "
              f"Cox W L {gate / PF * 1000:.3f} fF")
        hand += gate
    hand_pf = hand / PF
    print(f"hand: {hand_pf * 1000:.3f} fF of gate oxide")

    # the hand figure leaves out overlap (the kit's lov, about 29 nm a side), fringe and the Miller
    # doubling of gate-drain charge as the output swings the other way; it overstates the channel
    # part, as each device is inverted over only part of the swing and poly depletion and the
    # inversion layer's depth thin Cox; the two nearly cancel (ratio 0.93 at tt)
    for edge, value in (("rise", pin.rise_pf), ("fall", pin.fall_pf)):
        ratio = value / hand_pf
        print(f"characteriser {edge}: {value * 1000:.3f} fF, ratio to hand {ratio:.3f}")
        assert CAPACITANCE_BAND[0] < ratio < CAPACITANCE_BAND[1], \
            f"A's {edge} capacitance {value * 1000:.3f} fF is {ratio:.3f} of the gate oxide's {hand_pf * 1000:.3f} fF"


def test_delay_against_finer_deck(tmp_path):
    corner = sim.corners()[DELAY_CORNER]
    vdd = corner["vdd"]
    netlist = schematic.netlist(CELL, tmp_path, GENERATOR)
    inverter = build.circuits()[CELL]
    (related,), (output,) = inverter.inputs, inverter.outputs
    expression = inverter.function[output]
    sense = logic.sense(expression, related)
    (side,) = logic.side_states(expression, related)

    # run the characteriser's arc deck
    point = decks.Point(DELAY_SLEW_NS, DELAY_LOAD_PF)
    ports = sim.subcircuit_ports(netlist, CELL)
    text, names = decks.arc(CELL, ports, netlist, corner, related, output, side, sense, [point])
    deck = tmp_path / "arc" / "arc.sp"
    deck.parent.mkdir()
    deck.write_text(text)
    print(f"running the characteriser's arc deck at slew {DELAY_SLEW_NS} ns, load {DELAY_LOAD_PF} pF, {corner['name']}")
    figures = characterise.point_figures(sim.run(deck, names), 0, point, vdd, sense, deck)

    # run both edges in one second deck
    ramp = DELAY_SLEW_NS / (HIGH - LOW)
    step = point.step / STEP_DIVISOR
    assert SECOND_EDGE_NS - FIRST_EDGE_NS > point.window and STOP_NS - SECOND_EDGE_NS > point.window
    nets = {related: "input", output: "output", "VDD": "supply", "VSS": "0"}
    half, low, high = HALF * vdd, LOW * vdd, HIGH * vdd
    lines = [f"* {CELL} delay at one point, second deck of {GENERATOR}",
             f".lib {models() / 'cornerMOSlv.lib'} mos_{corner['process']}",
             f".temp {corner['temp']}",
             f".include {netlist}",
             f"xinverter {' '.join(nets[port] for port in inverter.ports)} {CELL}",
             f"vsupply supply 0 {vdd}",
             f"vinput input 0 pwl(0 0 {FIRST_EDGE_NS}n 0 {FIRST_EDGE_NS + ramp:.6f}n {vdd} "
             f"{SECOND_EDGE_NS}n {vdd} {SECOND_EDGE_NS + ramp:.6f}n 0)",
             f"cload output 0 {DELAY_LOAD_PF}p",
             f".tran {step:.6g}n {STOP_NS}n 0 {step:.6g}n",
             f".meas tran fall_delay trig v(input) val={half} rise=1 targ v(output) val={half} fall=1",
             f".meas tran rise_delay trig v(input) val={half} fall=1 targ v(output) val={half} rise=1",
             f".meas tran fall_slew trig v(output) val={high} fall=1 targ v(output) val={low} fall=1",
             f".meas tran rise_slew trig v(output) val={low} rise=1 targ v(output) val={high} rise=1",
             ".end"]
    second = second_run(tmp_path / "second", "delay", lines,
                        ["fall_delay", "rise_delay", "fall_slew", "rise_slew"])
    print(f"time step: characteriser {point.step * 1000:g} ps, second deck {step * 1000:g} ps")

    for edge in ("rise", "fall"):
        for figure in ("delay", "slew"):
            ours = figures[edge][figure]
            theirs = second[f"{edge}_{figure}"] / NS
            error = abs(ours - theirs) / theirs
            print(f"output {edge} {figure}: characteriser {ours * 1000:.3f} ps, second deck "
                  f"{theirs * 1000:.3f} ps, {error:.2%} apart")
            assert error < TOLERANCE, f"{edge} {figure}: {ours:.5g} ns against {theirs:.5g} ns"

    # check a swap would show: rise and fall lie further apart than the tolerance
    rise, fall = second["rise_delay"], second["fall_delay"]
    print(f"second deck: rise delay and fall delay {abs(rise - fall) / max(rise, fall):.2%} apart")
    assert abs(rise - fall) > TOLERANCE * max(rise, fall), "rise and fall delays too close to tell a swap"


def test_leakage_against_off_current(tmp_path):
    corner = sim.corners()["ss"]
    vdd = corner["vdd"]
    inverter = build.circuits()[CELL]
    (related,) = inverter.inputs
    cell = characterised(corner, tmp_path / "char", schematic.netlist(CELL, tmp_path, GENERATOR))
    (leakage,) = [nw for state, nw in cell.leakage if state == {related: 0}]

    # bias the nmos off and the pmos on
    nmos, pmos = device("nmos"), device("pmos")
    lines = [f"* {CELL} off current, second deck of {GENERATOR}",
             f".lib {models() / 'cornerMOSlv.lib'} mos_{corner['process']}",
             f".temp {corner['temp']}",
             f"vdrain drain 0 {vdd}",
             "vgate gate 0 0",
             f"vchannel channel 0 {vdd}",
             "vpgate pgate 0 0",
             f"xnmos drain gate 0 0 {nmos.model} w={nmos.w}u l={nmos.l}u",
             f"xpmos channel pgate channel channel {pmos.model} w={pmos.w}u l={pmos.l}u",
             ".control",
             "op",
             "let off_current = -vdrain#branch",
             "let gate_current = vpgate#branch",
             "print off_current gate_current",
             ".endc",
             ".end"]
    second = second_run(tmp_path / "second", "leakage", lines, ["off_current", "gate_current"])
    off_nw = second["off_current"] * vdd / NW
    gate_nw = second["gate_current"] * vdd / NW
    print(f"{corner['name']}, {vdd} V, {corner['temp']} C: nmos W {nmos.w} um L {nmos.l} um I_off "
          f"{second['off_current'] * 1e12:.3f} pA, I_off VDD {off_nw * 1000:.2f} pW")
    print(f"pmos W {pmos.w} um L {pmos.l} um gate current {second['gate_current'] * 1e12:.3f} pA, "
          f"times VDD {gate_nw * 1000:.2f} pW")
    ratio = leakage / off_nw
    print(f"characteriser, state {related}=0: {leakage * 1000:.2f} pW, ratio to I_off VDD {ratio:.3f}")

    # in state A=0 the supply also feeds the on pmos's gate current, channel at VDD and gate at 0,
    # which I_off leaves out (ratio 1.05 at ss)
    assert LEAKAGE_BAND[0] < ratio < LEAKAGE_BAND[1], \
        f"leakage {leakage:.4g} nW is {ratio:.3f} of I_off VDD {off_nw:.4g} nW"
    both = off_nw + gate_nw
    print(f"I_off VDD and the pmos's gate current: {both * 1000:.2f} pW, {abs(leakage - both) / both:.2%} apart")
    assert abs(leakage - both) < TOLERANCE * both


def test_oxide_reader_takes_named_block_and_corner():
    parameters = (CASES / "parm_order.lib").read_text()
    corners = (CASES / "corner_order.lib").read_text()
    found = {(kind, process): oxide_thickness(parameters, corners, kind, process)
             for kind in ("nmos", "pmos") for process in ("tt", "ss")}
    print({key: f"{value / NS:.3f} nm" for key, value in found.items()})
    assert found[("nmos", "tt")] == pytest.approx(2.5e-9 * 0.8)
    assert found[("nmos", "ss")] == pytest.approx(2.5e-9 * 1.2)
    assert found[("pmos", "tt")] == pytest.approx(1.5e-9 * 0.9)
    assert found[("pmos", "ss")] == pytest.approx(1.5e-9 * 1.3)


@pytest.mark.parametrize("parameters, corners, kind, process, message", [
    ("parm_no_toxo.lib", "corner_order.lib", "nmos", "tt", "sg13g2_lv_nmos_psp has no toxo"),
    ("parm_garbled_toxo.lib", "corner_order.lib", "nmos", "tt", "no number"),
    ("parm_order.lib", "corner_no_tt.lib", "nmos", "tt", "no section mos_tt"),
    ("parm_order.lib", "corner_no_tt.lib", "pmos", "ss", "no sg13g2_lv_pmos_toxo in mos_ss"),
    ("parm_garbled_toxo.lib", "corner_order.lib", "pmos", "tt", "no .model sg13g2_lv_pmos_psp"),
])
def test_oxide_reader_refuses(parameters, corners, kind, process, message):
    print(f"{parameters} with {corners}, {kind} at {process}")
    with pytest.raises(ValueError, match=re.escape(message)):
        oxide_thickness((CASES / parameters).read_text(), (CASES / corners).read_text(), kind, process)


def test_measures_read():
    found = measures((CASES / "measures_good.txt").read_text(), ["tdf", "tdr"])
    print(found)
    assert found == {"tdf": 7.074221e-11, "tdr": 7.701810e-11}


@pytest.mark.parametrize("case, names, message", [
    ("measures_failed.txt", ["tdf", "tdr"], "ngspice said: Error: measure  tdf"),
    ("measures_error.txt", ["tdf", "tdr"], "ngspice said: Error on line 5"),
    ("measures_garbled.txt", ["tdf", "tdr"], "tdf is '7.07422le-11', no number"),
    ("measures_good.txt", ["tdf", "tdr", "tsf"], "no value for tsf"),
])
def test_measures_refuse(case, names, message):
    print(f"{case}: {', '.join(names)}")
    with pytest.raises(ValueError, match=re.escape(message)):
        measures((CASES / case).read_text(), names)


def test_measures_refuse_empty_output():
    with pytest.raises(ValueError, match="no value for tdf"):
        measures("", ["tdf"])
