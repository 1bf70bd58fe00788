"""Tests of the state-wire load bench."""

import os
import pathlib
import re
import subprocess
import sys

import pytest

from demo import block, rings
# the block flow in a temporary folder, as tests/test_flow.py runs it
from test_flow import good_block, views

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "swcap"
SCRIPT = ROOT / "benches" / "swcap.py"
TECH_LEF = ROOT / "lef" / "jw_tech.lef"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
LARGEST = re.compile(r"^swcap: the largest wire alone is (\S+), \S+ fF; the largest with its stages' pins is (\S+), ",
                     re.M)

# the stand-in stages' pins in fF, from stages.spice
PIN_FF = {("jw_gasp64_e", "pred"): 1, ("jw_gasp64_e", "succ"): 2, ("jw_gasp64_f", "pred"): 4,
          ("jw_gasp64_f", "succ"): 8, ("jw_gasp91_hl", "pred"): 3, ("jw_gasp91_hl", "succ"): 5,
          ("jw_gasp91_lh", "pred"): 6, ("jw_gasp91_lh", "succ"): 7}
PIN = re.compile(r"^swcap: (jw_\w+) (pred|succ): (\S+) fF rising, (\S+) fF falling$", re.M)
WIRE = re.compile(r"^swcap: (\w+): wire (\S+) fF, (.*), total (\S+) fF$", re.M)


def run_swcap(spef, folder, netlist="stages.spice", environment=None):
    """Run the bench as signoff runs it, on a SPEF and the stand-in stages; (exit status, printed text)."""
    given = {"SIGNOFF_NETLIST": str(CASES / netlist), "SIGNOFF_HEADER": str(CASES / "header.spice"),
             "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "25",
             "SIGNOFF_VDD": "1.2"}
    run = subprocess.run([sys.executable, str(SCRIPT), "--spef", str(spef)], cwd=ROOT, capture_output=True,
                         text=True, env=environment or dict(os.environ, **given))
    text = run.stdout + run.stderr
    print(text[-2000:])
    return run.returncode, text


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def stand_in_total(wire, wire_ff):
    """A wire's load with the stand-in pins of its two stages, found from demo/rings.py's wiring."""
    ends = [(cell, pin) for ring in rings.all_rings() for _, cell, pins in rings.stages(ring)
            for pin in ("pred", "succ") if pins[pin] == wire]
    assert len(ends) == 2
    return wire_ff + sum(PIN_FF[end] for end in ends)


# Figures of the cases -------------------------------------------------------------------------
# case: the largest wire alone and its fF, the largest with its stand-in pins and their fF. The sums:
# full1_sw9 joins full1_stage9/succ (e, 2 fF) and full1_stage0/pred (f, 4 fF); every empty1 wire
# but sw0 and sw9 joins an f succ (8 fF) and an f pred (4 fF); ring91_full1_sw3 joins
# ring91_full1_stage3/succ (hl, 5 fF) and ring91_full1_stage4/pred (lh, 6 fF), the heaviest ring91
# wire in the rings case at 0.33 + 11 = 11.33 fF, under empty1_sw5's 12.95 fF
FIGURES = {
    "rings": ("full1_sw9", 1.9, "empty1_sw5", 0.95 + 12),
    "ring91_pair": ("ring91_full1_sw3", 9.5, "ring91_full1_sw3", 9.5 + 11),
    "just_past": ("full1_sw9", 10.001, "full1_sw9", 10.001 + 6),
    "just_under": ("full1_sw9", 9.999, "full1_sw9", 9.999 + 6),
    "larger_first": ("empty1_sw3", 7.5, "empty1_sw3", 7.5 + 12),
    "larger_second": ("empty1_sw4", 7.5, "empty1_sw4", 7.5 + 12),
}


@pytest.mark.parametrize("case", sorted(FIGURES))
def test_largest_state_wire_and_load(tmp_path, case):
    status, text = run_swcap(CASES / f"{case}_spef.txt", tmp_path)
    assert status == 0
    widest, max_ff, heaviest, total_ff = FIGURES[case]
    found = figures(text)
    assert found["max_ff"] == pytest.approx(max_ff, abs=1e-9)
    assert found["total_max_ff"] == pytest.approx(total_ff, abs=1e-4)
    assert found["total_max_ff"] == pytest.approx(stand_in_total(heaviest, found[f"{heaviest}_ff"]), abs=1e-4)
    assert LARGEST.search(text).groups() == (widest, heaviest)


def test_max_ff_prints_the_wire_past_the_limit_as_it_stands(tmp_path):
    status, text = run_swcap(CASES / "just_past_spef.txt", tmp_path)
    assert status == 0
    assert re.search(r"^max_ff = 10\.001$", text, re.M)


def test_only_the_rings_state_wires_count(tmp_path):
    status, text = run_swcap(CASES / "rings_spef.txt", tmp_path)
    assert status == 0
    per_wire = sorted(name[:-3] for name in figures(text) if name not in ("max_ff", "total_max_ff"))
    expected = sorted(rings.state_wire(ring, i) for ring in rings.all_rings() for i in range(rings.STAGES))
    print(f"per-wire figures: {' '.join(per_wire)}")
    assert per_wire == expected and len(per_wire) == 30
    assert {f"ring91_full1_sw{i}" for i in range(10)} <= set(per_wire)
    assert not {"full1_sw10", "mc_buffered", "ring91_full1_fire3"} & set(per_wire)
    assert re.search(r"^swcap: 34 nets in .*; 30 state wires of the rings full1, empty1, ring91_full1$", text, re.M)


def test_each_stand_in_pin_measures_its_own_capacitor(tmp_path):
    status, text = run_swcap(CASES / "rings_spef.txt", tmp_path)
    assert status == 0
    measured = {(cell, pin): max(float(rise), float(fall)) for cell, pin, rise, fall in PIN.findall(text)}
    assert sorted(measured) == sorted(PIN_FF)
    for key, load in PIN_FF.items():
        assert measured[key] == pytest.approx(load, abs=2e-4), key


def test_each_wire_total_holds_its_own_stages_pins(tmp_path):
    status, text = run_swcap(CASES / "ring91_pair_spef.txt", tmp_path)
    assert status == 0
    lines = WIRE.findall(text)
    assert len(lines) == 30
    for wire, wire_ff, _, total_ff in lines:
        assert float(total_ff) == pytest.approx(stand_in_total(wire, float(wire_ff)), abs=2e-4), wire

    # check the pair's pins: hl's succ 5 fF and lh's pred 6 fF
    pins = {wire: ends for wire, _, ends, _ in lines}
    assert pins["ring91_full1_sw3"] == "ring91_full1_stage3/succ 5.0000, ring91_full1_stage4/pred 6.0000"


# Inputs that give no load ---------------------------------------------------------------------
REFUSED = {
    "absent": "no .*absent_spef.txt",
    "no_name_map": r"no \*NAME_MAP$",
    "d_net_without_number": r"'\*D_NET \*16' has no total capacitance",
    "units_ff": r"\*C_UNIT 1 FF, not 1 PF",
    "pin_cap": r'\*DESIGN_FLOW lacks "PIN_CAP NONE"',
    "missing_wire": "the SPEF lacks 1 of 30 state wires: empty1_sw7",
    "missing_ring91_wire": "the SPEF lacks 1 of 30 state wires: ring91_full1_sw3$",
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_bad_spef_fails(tmp_path, case):
    status, text = run_swcap(CASES / f"{case}_spef.txt", tmp_path)
    assert status != 0
    assert re.search(rf"^swcap: FAIL: .*{REFUSED[case]}", text, re.M)
    assert not FIGURE.search(text)


@pytest.mark.parametrize("netlist, error", [
    ("stages_broken.spice", r"jw_gasp64_f_\w+\.sp: ngspice exited 1"),
    ("stages_broken_lh.spice", r"jw_gasp91_lh_\w+\.sp: ngspice exited 1"),
    ("stage_e_only.spice", "holds no subcircuit jw_gasp64_f$"),
    ("stages_without_lh.spice", "holds no subcircuit jw_gasp91_lh$"),
])
def test_failed_pin_simulation_fails(tmp_path, netlist, error):
    status, text = run_swcap(CASES / "rings_spef.txt", tmp_path, netlist=netlist)
    assert status != 0
    assert re.search(rf"^swcap: FAIL: .*{error}", text, re.M)
    assert not FIGURE.search(text)


def test_bench_outside_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    status, text = run_swcap(CASES / "rings_spef.txt", tmp_path, environment=environment)
    assert status != 0
    assert re.search(r"^swcap: FAIL: no \$SIGNOFF_NETLIST, ", text, re.M)


# Hand check on the routed block -------------------------------------------------------------------
def lef_pf_per_um(text):
    """{layer: pF per um} of a lone wire of the layer's width: width x CPERSQDIST + 2 x EDGECAPACITANCE."""
    found = {}
    for name, body in re.findall(r"^LAYER (\S+)\n(.*?)^END \1$", text, re.M | re.S):
        values = [re.search(rf"^\s*{key} (\S+) ;", body, re.M) for key in ("WIDTH", "CAPACITANCE CPERSQDIST",
                                                                           "EDGECAPACITANCE")]
        if all(values):
            width, area, edge = (float(value.group(1)) for value in values)
            found[name] = width * area + 2 * edge
    return found


def def_lengths(text, net):
    """{layer: um} of the routed segments of one net in a DEF; vias and patches left out."""
    units = int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M).group(1))
    routes = re.search(rf"^\s*- {re.escape(net)} \(.*?;$", text, re.M | re.S)
    assert routes, f"no net {net} in the DEF"
    lengths = {}
    for layer, rest in re.findall(r"(?:ROUTED|NEW) (\S+) ([^\n]*)", routes.group(0)):
        points = re.findall(r"\( (\S+) (\S+)(?: \S+)? \)", rest.split("RECT")[0])
        x, y = None, None
        for n, (px, py) in enumerate(points):
            px, py = (x if px == "*" else int(px)), (y if py == "*" else int(py))
            if n:
                lengths[layer] = lengths.get(layer, 0) + (abs(px - x) + abs(py - y)) / units
            x, y = px, py
    return lengths


def spef_parts(text, net):
    """(total, to ground, coupling) capacitance in pF of one net's *D_NET."""
    index = next(key for key, name in re.findall(r"^(\*\d+) (\S+)$", text, re.M) if name == net)
    found = re.search(rf"^\*D_NET {re.escape(index)} (\S+)\n(.*?)^\*END$", text, re.M | re.S)
    caps = found.group(2).split("*CAP\n")[1].split("*RES")[0].split("\n")
    ground = sum(float(line.split()[2]) for line in caps if len(line.split()) == 3)
    coupling = sum(float(line.split()[3]) for line in caps if len(line.split()) == 4)
    return float(found.group(1)), ground, coupling


@pytest.mark.openroad
def test_largest_routed_state_wire_matches_its_length_and_the_lef(good_block, tmp_path):
    """The largest state wire's capacitance to ground within 40% of its routed length by the
    technology LEF's capacitance per um, and its total that ground and the coupling."""
    folder, status, flow_text = good_block
    assert status == 0, flow_text[-3000:]
    spef = folder / "build" / "block" / f"{block.DESIGN}.spef"
    status, text = run_swcap(spef, tmp_path)
    assert status == 0
    wire, _ = LARGEST.search(text).groups()
    max_ff = figures(text)["max_ff"]

    total, ground, coupling = spef_parts(spef.read_text(), wire)
    lengths = def_lengths((folder / "build" / "block" / f"{block.DESIGN}.def").read_text(), wire)
    per_um = lef_pf_per_um(TECH_LEF.read_text())
    estimate = sum(length * per_um[layer] for layer, length in lengths.items())
    print(f"{wire}: routed {', '.join(f'{layer} {length:g} um' for layer, length in sorted(lengths.items()))}; "
          f"LEF {estimate * 1000:.4f} fF; SPEF to ground {ground * 1000:.4f} fF, coupling {coupling * 1000:.4f} fF, "
          f"total {total * 1000:.4f} fF; max_ff {max_ff}")
    assert max_ff == pytest.approx(total * 1000, rel=1e-5)
    # the SPEF prints six digits of the total and of each part
    assert total == pytest.approx(ground + coupling, rel=1e-5)
    assert estimate > 0 and 1 / 1.4 < ground / estimate < 1.4
