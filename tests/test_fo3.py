"""FO3 of the kit's inverter against its Liberty, and the Liberty reader."""

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from jetway import kitlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "fo3"
BENCH = ROOT / "benches" / "fo3.sp"
KIT_CELL = "sg13g2_inv_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{KIT_CELL}.spice"
FANOUT = 3

# the bench's kit stage 3: its input and output nets
STAGE_IN, STAGE_OUT = "k2", "k3"

CORNERS = {
    "tt": {"process": "mos_tt", "vdd": 1.2, "temp": 25, "liberty": "sg13g2_stdcell_typ_1p20V_25C.lib"},
    "ss": {"process": "mos_ss", "vdd": 1.08, "temp": 125, "liberty": "sg13g2_stdcell_slow_1p08V_125C.lib"},
}


# The kit chain against the Liberty --------------------------------------------------------------
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return pathlib.Path(root) / "ihp-sg13g2"


@pytest.fixture(scope="module")
def kit_netlist():
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    print(f"extracting {KIT_CELL} with signoff extract")
    run = subprocess.run([signoff, "extract", "signoff/jetway.toml", KIT_CELL], cwd=ROOT,
                         capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout + run.stderr
    netlist = EXTRACTED.read_text()

    # the bench wires the kit cell in this port order
    assert f".subckt {KIT_CELL} Y A VDD VSS" in netlist, netlist
    return netlist


def kit_chain(bench):
    """The bench's supply, input source and sg13g2_inv_1 instances, as (lines, instances)."""
    lines, instances = [], []
    for line in bench.splitlines():
        words = line.split()
        if words and words[0][0] in "Vv":
            lines.append(line)
        elif words and words[0][0] in "Xx" and words[-1] == KIT_CELL:
            assert len(words) == 6, f"not Xname Y A VDD VSS {KIT_CELL}: {line}"
            lines.append(line)
            instances.append(words[1:5])
    return lines, instances


def wiring_on(netlist, port):
    """The extracted wiring capacitance (F) from a port of the cell to any other net."""
    total = 0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and port in words[1:3]:
            total += float(words[3])
    return total


def simulate(corner, cell, chain_lines, tmp_path):
    """Delays and input slews (s) of the kit's stage 3 by ngspice, at the Liberty's thresholds."""
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    level = {name: vdd * value for name, value in cell.thresholds.items()}
    deck = [f"* fo3 kit chain at {corner}",
            f".lib {kit()}/libs.tech/ngspice/models/cornerMOSlv.lib {settings['process']}",
            f".temp {settings['temp']}",
            f".param vdd={vdd}",
            f".include {EXTRACTED}",
            *chain_lines,
            ".control",
            "set num_threads=1",
            "tran 0.5p 2.2n 0 1p",
            f"meas tran delay_fall trig v({STAGE_IN}) val={level['input_threshold_pct_rise']} rise=1"
            f" targ v({STAGE_OUT}) val={level['output_threshold_pct_fall']} fall=1",
            f"meas tran delay_rise trig v({STAGE_IN}) val={level['input_threshold_pct_fall']} fall=1"
            f" targ v({STAGE_OUT}) val={level['output_threshold_pct_rise']} rise=1",
            f"meas tran slew_rise trig v({STAGE_IN}) val={level['slew_lower_threshold_pct_rise']} rise=1"
            f" targ v({STAGE_IN}) val={level['slew_upper_threshold_pct_rise']} rise=1",
            f"meas tran slew_fall trig v({STAGE_IN}) val={level['slew_upper_threshold_pct_fall']} fall=1"
            f" targ v({STAGE_IN}) val={level['slew_lower_threshold_pct_fall']} fall=1",
            *[f'echo "result {name} = $&{name}"' for name in ("delay_rise", "delay_fall", "slew_rise", "slew_fall")],
            ".endc",
            ".end"]
    (tmp_path / "fo3_kit.sp").write_text("\n".join(deck) + "\n")

    # load the kit's compact models as signoff does, from a start-up file of our own
    osdi = sorted((kit() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    assert osdi, f"no compiled models under {kit()}"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi) + "set num_threads=1\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", "fo3_kit.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    log = run.stdout + run.stderr
    errors = [line for line in log.splitlines() if re.search(r"^\s*error|failed|interrupted", line, re.I)]
    assert run.returncode == 0 and not errors, log[-3000:]
    results = dict(re.findall(r"^result (\w+) = (\S+)$", run.stdout, re.M))
    assert sorted(results) == ["delay_fall", "delay_rise", "slew_fall", "slew_rise"], log[-3000:]
    values = {name: float(text) for name, text in results.items()}
    assert all(math.isfinite(value) and value > 0 for value in values.values()), values
    return values


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_kit_chain_against_liberty(corner, kit_netlist, tmp_path):
    cell = kitlib.read(kit() / "libs.ref" / "sg13g2_stdcell" / "lib" / CORNERS[corner]["liberty"], KIT_CELL)
    chain_lines, instances = kit_chain(BENCH.read_text())
    loads = [instance for instance in instances if instance[1] == STAGE_OUT]
    assert len(loads) == FANOUT, f"stage 3 of the kit chain drives {len(loads)} inverters"
    assert [STAGE_OUT, STAGE_IN] in [instance[:2] for instance in instances], "no kit stage from k2 to k3"
    print(f"{corner}: kit chain of {len(instances)} {KIT_CELL} from {BENCH.name}")

    simulated = simulate(corner, cell, chain_lines, tmp_path)

    # the load: the Liberty's pin capacitance and the extracted wiring on A of each of three loads
    pin = cell.capacitance("A")
    wiring = wiring_on(kit_netlist, "A")
    assert wiring > 0, "no extracted wiring on A"
    load = FANOUT * (pin + wiring)
    print(f"{corner}: load {FANOUT} x ({pin * 1e15:.3f} fF pin + {wiring * 1e15:.3f} fF wiring) "
          f"= {load * 1e15:.3f} fF")

    estimate = {}
    for edge in ("rise", "fall"):
        slew = simulated[f"slew_{cell.input_edge('A', 'Y', edge)}"]
        estimate[edge] = cell.delay("A", "Y", edge, slew, load)
        print(f"{corner}: output {edge}: input slew {slew * 1e12:.2f} ps, ngspice {simulated['delay_' + edge] * 1e12:.2f} ps, "
              f"Liberty {estimate[edge] * 1e12:.2f} ps, "
              f"{100 * kitlib.relative_error(estimate[edge], simulated['delay_' + edge]):+.1f}%")
    mean_simulated = (simulated["delay_rise"] + simulated["delay_fall"]) / 2
    mean_estimate = (estimate["rise"] + estimate["fall"]) / 2
    print(f"{corner}: fo3_kit: ngspice {mean_simulated * 1e12:.2f} ps, Liberty {mean_estimate * 1e12:.2f} ps, "
          f"{100 * kitlib.relative_error(mean_estimate, mean_simulated):+.1f}%")

    for edge in ("rise", "fall"):
        assert kitlib.agree(estimate[edge], simulated[f"delay_{edge}"]), f"output {edge} disagrees with the Liberty"
    assert kitlib.agree(mean_estimate, mean_simulated)


def test_kit_chain_is_read_from_the_bench():
    lines, instances = kit_chain(BENCH.read_text())
    print(f"{len(instances)} kit instances, {len(lines) - len(instances)} sources")
    assert len(instances) == 16
    assert any(line.split()[0].lower() == "vin" for line in lines)


def test_wiring_on_sums_every_capacitor_of_the_port():
    netlist = "X0 Y A VSS VSS nmos\nCw0 A VDD 1e-16\nCw1 VSS A 2e-16\nCw2 VDD Y 4e-16\n"
    assert wiring_on(netlist, "A") == pytest.approx(3e-16)


# The comparison's limits ------------------------------------------------------------------------
@pytest.mark.parametrize("factor, agrees", [
    (1 + kitlib.AGREEMENT - 1e-3, True),
    (1 + kitlib.AGREEMENT + 1e-3, False),
    (1 - kitlib.AGREEMENT + 1e-3, True),
    (1 - kitlib.AGREEMENT - 1e-3, False),
])
def test_agreement_limits(factor, agrees):
    simulated = 50e-12
    print(f"estimate {factor:.3f} x simulated: {'agrees' if agrees else 'disagrees'}")
    assert kitlib.agree(factor * simulated, simulated) is agrees


def test_factor_two_and_swapped_sign_disagree():
    assert not kitlib.agree(100e-12, 50e-12)
    assert not kitlib.agree(25e-12, 50e-12)
    assert not kitlib.agree(-50e-12, 50e-12)


@pytest.mark.parametrize("simulated", [0, -50e-12, math.nan, math.inf])
def test_comparison_refuses_a_bad_simulation(simulated):
    with pytest.raises(ValueError):
        kitlib.agree(50e-12, simulated)


def test_comparison_refuses_a_bad_estimate():
    with pytest.raises(ValueError):
        kitlib.agree(math.nan, 50e-12)


# The Liberty reader ----------------------------------------------------------------------------
def test_interpolation_against_hand_values():
    cell = kitlib.read(CASES / "small.lib", "case_inv")
    # derate 0.5: a 15 ps edge between the thresholds is 30 ps in the table; 6 fF is halfway
    # between 1 and 11 fF, so the value is the mean of 10, 30, 20 and 50 ps
    print("case_inv rise at 15 ps, 6 fF; at 62.5 ps, 21 fF; on the last grid point")
    assert cell.delay("A", "Y", "rise", 15e-12, 6e-15) == pytest.approx(27.5e-12)
    assert cell.delay("A", "Y", "rise", 62.5e-12, 21e-15) == pytest.approx(100e-12)
    assert cell.delay("A", "Y", "rise", 100e-12, 31e-15) == pytest.approx(160e-12)
    # a quarter of the way in slew (20 ps in the table) and on a load grid point (11 fF): 30 + (50 - 30) / 4
    assert cell.delay("A", "Y", "rise", 10e-12, 11e-15) == pytest.approx(35e-12)
    assert cell.delay("A", "Y", "fall", 15e-12, 6e-15) == pytest.approx((12 + 24 + 22 + 40) / 4 * 1e-12)


def test_load_first_table_is_turned():
    cell = kitlib.read(CASES / "small.lib", "case_inv_turned")
    assert cell.delay("A", "Y", "rise", 15e-12, 6e-15) == pytest.approx(27.5e-12)
    assert cell.delay("A", "Y", "rise", 10e-12, 11e-15) == pytest.approx(35e-12)


def test_units_of_ps_and_ff():
    cell = kitlib.read(CASES / "small_ff.lib", "case_inv")
    assert cell.delay("A", "Y", "rise", 15e-12, 6e-15) == pytest.approx(27.5e-12)
    assert cell.capacitance("A") == pytest.approx(2e-15)


def test_capacitance_and_thresholds():
    cell = kitlib.read(CASES / "small.lib", "case_inv")
    assert cell.capacitance("A") == pytest.approx(2e-15)
    assert cell.capacitance("A", "rise") == pytest.approx(2.1e-15)
    assert cell.capacitance("A", "fall") == pytest.approx(1.9e-15)
    assert cell.thresholds["slew_lower_threshold_pct_rise"] == pytest.approx(0.3)
    assert cell.thresholds["slew_upper_threshold_pct_fall"] == pytest.approx(0.7)
    assert cell.derate == pytest.approx(0.5)


def test_input_edge_follows_the_sense():
    assert kitlib.read(CASES / "small.lib", "case_inv").input_edge("A", "Y", "rise") == "fall"
    assert kitlib.read(CASES / "small.lib", "case_inv").input_edge("A", "Y", "fall") == "rise"
    assert kitlib.read(CASES / "small.lib", "case_buf").input_edge("A", "Y", "rise") == "rise"
    with pytest.raises(kitlib.LibertyError, match="non_unate"):
        kitlib.read(CASES / "small.lib", "case_xor").input_edge("A", "Y", "rise")


@pytest.mark.parametrize("slew, load", [(4e-12, 6e-15), (101e-12, 6e-15), (15e-12, 0.9e-15), (15e-12, 32e-15)])
def test_off_the_grid_raises(slew, load):
    cell = kitlib.read(CASES / "small.lib", "case_inv")
    with pytest.raises(kitlib.LibertyError, match="outside"):
        cell.delay("A", "Y", "rise", slew, load)


def test_missing_cell_raises():
    with pytest.raises(kitlib.LibertyError, match="0 cells named case_nand"):
        kitlib.read(CASES / "small.lib", "case_nand")


def test_missing_pin_raises():
    cell = kitlib.read(CASES / "small.lib", "case_inv")
    with pytest.raises(kitlib.LibertyError, match="0 pins named B"):
        cell.capacitance("B")
    with pytest.raises(kitlib.LibertyError, match="no attribute rise_capacitance"):
        kitlib.read(CASES / "small.lib", "case_buf").capacitance("A", "rise")


def test_missing_table_raises():
    cell = kitlib.read(CASES / "small.lib", "case_buf")
    with pytest.raises(kitlib.LibertyError, match="cell_fall: 0 tables"):
        cell.delay("A", "Y", "fall", 15e-12, 6e-15)
    with pytest.raises(kitlib.LibertyError, match="0 timing groups"):
        kitlib.read(CASES / "small.lib", "case_xor").table("B", "Y", "cell_rise")


def test_missing_file_raises():
    with pytest.raises(OSError):
        kitlib.read(CASES / "no_such.lib", "case_inv")


@pytest.mark.parametrize("case, message", [
    ("unclosed.lib", "is not closed"),
    ("bad_number.lib", "is no number"),
    ("short_row.lib", "differ in length"),
    ("no_semicolon.lib", "';' expected"),
    ("no_threshold.lib", "no attribute slew_upper_threshold_pct_fall"),
])
def test_garbled_liberty_raises(case, message):
    print(f"reading {case}")
    with pytest.raises(kitlib.LibertyError, match=message):
        kitlib.read(CASES / case, "case_inv")


@pytest.mark.parametrize("text, message", [
    ('library (x) { a : "open ; }', "unterminated string"),
    ("library (x) { /* open }", "unterminated comment"),
    ("library (x) { a : 1; } }", "where a name belongs"),
    ("library (x) { a : 1; } library (y) { }", "not one library group"),
    ("", "not one library group"),
])
def test_garbled_text_raises(text, message):
    with pytest.raises(kitlib.LibertyError, match=message):
        kitlib.parse(text)
