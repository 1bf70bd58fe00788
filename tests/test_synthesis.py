"""Tests of the Liberty for synthesis."""

import json
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from jetway import build, kitlib
from jetway.char import synthesis
from jetway.kitlib import LibertyError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "synthesis"
CHAIN = CASES / "chain.v"
CHAIN_LENGTH = 5
CORNERS = ("tt", "ss")
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}


def full(corner):
    return ROOT / "lib" / f"jw_stage_{corner}.lib"


def synth(corner):
    return ROOT / "lib" / f"jw_stage_synth_{corner}.lib"


def kit(corner):
    path = KIT / KIT_LIBERTY[corner]
    if not path.is_file():
        pytest.fail(f"no kit Liberty {path}: PDK_ROOT is {os.environ.get('PDK_ROOT')!r}")
    return path


def stage_cells():
    """The cells whose circuits have inout pins, from the circuits rather than the Liberty."""
    return sorted(name for name, circuit in build.circuits().items() if circuit.inouts)


# Yosys on the chain ------------------------------------------------------------------------------
def yosys(folder, liberties):
    """Map the chain with abc onto these Liberty files; returns (exit status, printed text, cells by type)."""
    if not shutil.which("yosys"):
        pytest.fail("yosys is not on PATH; the synthesis tests need it")
    mapping = "abc " + " ".join(f'-liberty "{path}"' for path in liberties)
    script = [f'read_verilog "{CHAIN}"', "synth -top chain", mapping,
              "setattr -mod -unset keep_hierarchy", "flatten -noscopeinfo", "tee -q -o stat.json stat -json"]

    # set TERM and a short TMPDIR, since abc hangs where TERM is unset or dumb and TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    run = subprocess.run(["yosys", "-p", "; ".join(script)], cwd=folder, env=environment,
                         capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / "yosys.log").write_text(text)
    print(f"yosys: {mapping}")
    for line in text.splitlines():
        if re.search(r"ERROR|Assertion|cannot be used", line):
            print(f"yosys: {line}")
    cells = None
    if run.returncode == 0:
        cells = json.loads((folder / "stat.json").read_text())["design"]["num_cells_by_type"]
    print(f"yosys: exit status {run.returncode}; cells {cells}")
    return run.returncode, text, cells


def inverters(liberty):
    """The names of the library's cells that are one inverter: an input A and an output of function !A."""
    found = set()
    for cell in kitlib.parse(liberty.read_text(), str(liberty)).subgroups("cell"):
        pins = cell.subgroups("pin")
        inputs = [pin.arguments[0] for pin in pins if pin.attributes.get("direction") == ["input"]]
        outputs = [pin for pin in pins if pin.attributes.get("direction") == ["output"]]
        if len(inputs) == 1 and len(outputs) == 1:
            function = re.sub(r"[\s()]", "", outputs[0].attributes.get("function", [""])[0])
            if function == f"!{inputs[0]}":
                found.add(cell.arguments[0])
    return found


@pytest.mark.yosys
@pytest.mark.parametrize("corner", CORNERS)
def test_synthesis_liberty_alone_maps_the_chain_to_jw_inv_1(tmp_path, corner):
    status, text, cells = yosys(tmp_path, [synth(corner)])
    assert status == 0, text[-2000:]
    assert cells == {"jw_inv_1": CHAIN_LENGTH}


@pytest.mark.yosys
@pytest.mark.parametrize("corner", CORNERS)
def test_synthesis_liberty_beside_the_kit_maps_the_chain(tmp_path, corner):
    ours, theirs = synth(corner), kit(corner)

    # pair each corner with the kit's Liberty of the same voltage and temperature
    for name in ("nom_voltage", "nom_temperature"):
        values = [kitlib.parse(path.read_text(), str(path)).attribute(name, str(path)) for path in (ours, theirs)]
        print(f"{corner}: {name} {values[0]} and {values[1]} in {theirs.name}")
        assert float(values[0]) == float(values[1])

    status, text, cells = yosys(tmp_path, [ours, theirs])
    assert status == 0, text[-2000:]
    assert sum(cells.values()) == CHAIN_LENGTH
    allowed = inverters(ours) | inverters(theirs)
    assert "jw_inv_1" in allowed
    assert set(cells) <= allowed, f"cells {sorted(set(cells) - allowed)} are no inverter of the two libraries"


@pytest.mark.yosys
@pytest.mark.parametrize("beside_kit", [False, True])
def test_full_liberty_makes_abc_fail(tmp_path, beside_kit):
    liberties = [full("tt")] + ([kit("tt")] if beside_kit else [])
    status, text, cells = yosys(tmp_path, liberties)
    assert status != 0, f"abc mapped the chain onto the full Liberty: {cells}"
    assert re.search(r"Assertion .*Scl_LibertyReadPinDirection.* failed", text), text[-2000:]


# The generator on the cases ----------------------------------------------------------------------
def derive_case(name, library_name="case_synth"):
    path = f"tests/cases/synthesis/{name}"
    print(f"derive {path}")
    return synthesis.derive((ROOT / path).read_text(), path, library_name)


def cell_names(text):
    return [cell.arguments[0] for cell in kitlib.parse(text).subgroups("cell")]


def test_drops_the_cell_with_an_inout_pin():
    result, dropped = derive_case("inout_and_plain.lib")
    print(result)
    assert dropped == ["case_stage"]
    assert cell_names(result) == ["case_inv"]

    # the source less the dropped cell, under the new name and the generator's lines
    source = (CASES / "inout_and_plain.lib").read_text().splitlines()
    first, last = source.index("  cell (case_stage) {"), source.index("  cell (case_inv) {")
    assert source[1] == "library (case_inout_and_plain) {"
    assert result.splitlines() == [
        "/* Generated by jetway/char/synthesis.py (python -m jetway.char.synthesis); do not edit. */",
        "/* From tests/cases/synthesis/inout_and_plain.lib, without the cells that have an inout pin: case_stage. */",
        "library (case_synth) {"] + source[2:first] + source[last:]


def test_keeps_a_three_state_output():
    result, dropped = derive_case("three_state.lib")
    assert dropped == ["case_stage"]
    assert cell_names(result) == ["case_ebuf"]
    assert 'three_state : "!EN";' in result


@pytest.mark.parametrize("case, message", [
    ("all_inout.lib", "no cell is left without an inout pin"),
    ("garbled.lib", "':' or '\\(' expected after direction"),
    ("no_direction.lib", "pin A of cell case_inv has direction \\[\\]"),
    ("bus.lib", "cell case_inv2 has a bus group"),
    ("one_line_cell.lib", "cell case_fill shares a line"),
])
def test_refuses(case, message):
    with pytest.raises(LibertyError, match=message) as error:
        derive_case(case)
    print(f"  {error.value}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as error:
        synthesis.main(["--folder", str(tmp_path), "tt"])
    print(error.value.code)
    assert "synthesis: FAIL at tt" in str(error.value.code)
    assert "jw_stage_tt.lib" in str(error.value.code)
    assert not (tmp_path / "jw_stage_synth_tt.lib").exists()


# The committed Liberty for synthesis -------------------------------------------------------------
def split(path):
    """The header lines between the library line and the first cell, and each cell's lines by name."""
    lines = path.read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if re.fullmatch(r"  cell \(\w+\) \{", line)]
    library = [number for number, line in enumerate(lines) if line.startswith("library (")]
    assert starts and len(library) == 1, f"{path}: no library line or no cell"
    cells = {}
    for start in starts:
        end = lines.index("  }", start)
        cells[lines[start][len("  cell ("):-len(") {")]] = lines[start:end + 1]
    return lines[library[0]], lines[library[0] + 1:starts[0]], cells


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_synthesis_liberty_is_the_full_one_without_the_stage_cells(corner):
    full_name, full_header, full_cells = split(full(corner))
    synth_name, synth_header, synth_cells = split(synth(corner))
    print(f"{corner}: {len(full_cells)} cells, {len(synth_cells)} for synthesis; stage cells {stage_cells()}")
    assert stage_cells() == ["jw_gasp64_e", "jw_gasp64_f", "jw_gasp91_hl", "jw_gasp91_lh"]
    assert (full_name, synth_name) == (f"library (jw_stage_{corner}) {{", f"library (jw_stage_synth_{corner}) {{")
    assert synth_header == full_header
    assert list(synth_cells) == [cell for cell in full_cells if cell not in stage_cells()]
    for cell, lines in synth_cells.items():
        assert lines == full_cells[cell], f"{corner}: cell {cell} differs"
    assert synth(corner).read_text().splitlines()[:2] == [
        "/* Generated by jetway/char/synthesis.py (python -m jetway.char.synthesis); do not edit. */",
        f"/* From build/lib/jw_stage_{corner}.lib, without the cells that have an inout pin: "
        f"{', '.join(stage_cells())}. */"]


def test_generator_remakes_the_committed_files(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "lib"
    folder.mkdir(parents=True)
    for corner in CORNERS:
        shutil.copyfile(full(corner), folder / full(corner).name)
    monkeypatch.chdir(tmp_path)
    synthesis.main(list(CORNERS))
    for corner in CORNERS:
        made = (folder / synth(corner).name).read_text()
        print(f"{corner}: {len(made)} characters made, {len(synth(corner).read_text())} committed")
        assert made == synth(corner).read_text()
