"""Tests of the block flow's checks and of def2gds."""

import importlib
import os
import pathlib
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from demo import block
from flow import def2gds
from jetway import abstract, build, kitlib, spef, techlef
from jetway.template import T

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
DESIGN = block.DESIGN
TAP = "jw_tap"
LOST_CELL = "jw_fill_1"
PORT = "in0"


# The flow in a temporary folder ----------------------------------------------------------------
@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """A folder holding build/ with the cells' GDS and LEF and the technology LEF, made from the sources."""
    root = tmp_path_factory.mktemp("views")
    for cell in build.cells():
        family = build.family_of(cell)
        circuit = importlib.import_module(f"cells.{family}.circuit").CELLS[cell]
        gds = root / build.OUT["gds"].format(cell=cell)
        lef = root / build.OUT["lef"].format(cell=cell)
        gds.parent.mkdir(parents=True, exist_ok=True)
        lef.parent.mkdir(parents=True, exist_ok=True)
        importlib.import_module(f"cells.{family}.layout").build(cell).write(gds)
        lef.write_text(abstract.lef(gds, circuit, "jetway/abstract.py via tests/test_flow.py"))
    techlef.write(root / "build" / "tech" / "jw_tech.lef")
    print(f"views: {len(build.cells())} cells' GDS and LEF and jw_tech.lef in {root}")
    return root


def set_lines(path):
    """The (name, value) of each `set NAME VALUE` line of a floorplan case."""
    return re.findall(r"^set (\S+) (.+)$", path.read_text(), re.M)


def shift_tracks(lef, layers):
    """The technology LEF with the tracks of these layers moved by half their pitch."""
    for layer in layers:
        block = re.search(rf"^LAYER {layer}\n.*?^END {layer}\n", lef, re.M | re.S)
        assert block, f"no LAYER {layer} in the technology LEF"
        pitch = float(re.search(r"^\s*PITCH (\S+) ;", block.group(0), re.M).group(1))
        offset = float(re.search(r"^\s*OFFSET (\S+) ;", block.group(0), re.M).group(1))
        moved = re.sub(r"^(\s*OFFSET )\S+ ;", rf"\g<1>{(offset + pitch / 2) % pitch:.4g} ;", block.group(0),
                       flags=re.M)
        lef = lef.replace(block.group(0), moved)
    return lef


def run_flow(folder, views, floorplan_case=None, shifted_layers=(), planted=(), removed=(), environment=None):
    """Run a copy of flow/ in folder on a copy of the views and the committed Liberty; return (exit
    status, printed text). planted: instance lines added to the block's netlist; removed: files
    taken out of the copy."""
    shutil.copytree(ROOT / "flow", folder / "flow", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(views / "build", folder / "build")
    shutil.copytree(ROOT / "lib", folder / "lib")
    block.write(folder / "build" / "demo")
    for path in removed:
        (folder / path).unlink()
        print(f"flow: removed {path}")

    # add the planted instances to the netlist, with a wire for each new net
    if planted:
        netlist = folder / "build" / "demo" / f"{DESIGN}.v"
        text = netlist.read_text()
        known = set(re.findall(r"^\s*(?:input|output|wire) (\S+);$", text, re.M))
        nets = sorted({net for line in planted for net in re.findall(r"\.\w+\((\w+)\)", line)} - known)
        added = [f"  wire {net};" for net in nets] + [f"  {line}" for line in planted]
        text = text.replace("\nendmodule", "\n" + "\n".join(added) + "\nendmodule")
        netlist.write_text(text)
        print(f"flow: planted {len(planted)} instances and {len(nets)} nets in {netlist.name}")

    # put the case's values in place of the floorplan's own
    if floorplan_case:
        floorplan = folder / "build" / "demo" / f"{DESIGN}.tcl"
        text = floorplan.read_text()
        for name, value in set_lines(floorplan_case):
            text, count = re.subn(rf"^set {name} .*$", f"set {name} {value}", text, flags=re.M)
            assert count == 1, f"{floorplan_case.name}: the floorplan has no `set {name}`"
            print(f"flow: floorplan with {name} {value} from {floorplan_case.name}")
        floorplan.write_text(text)
    if shifted_layers:
        tech = folder / "build" / "tech" / "jw_tech.lef"
        tech.write_text(shift_tracks(tech.read_text(), shifted_layers))
        print(f"flow: tracks of {' '.join(shifted_layers)} moved by half their pitch")

    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "flow/block.tcl"], cwd=folder,
                         capture_output=True, text=True, env=environment)
    text = run.stdout + run.stderr
    (folder / "flow.log").write_text(text)
    for line in text.splitlines():
        if line.startswith(("block: taps", "block: fire loads", "block: max_capacitance", "block: wrote", "Error")):
            print(f"flow: {line}")
    print(f"flow: openroad exit status {run.returncode}")
    return run.returncode, text


@pytest.fixture(scope="module")
def good_block(tmp_path_factory, views):
    """The folder of one run of the flow on the good floorplan, its exit status and printed text."""
    folder = tmp_path_factory.mktemp("good")
    status, text = run_flow(folder, views)
    return folder, status, text


def good_def(good_block):
    folder, status, text = good_block
    assert status == 0, text[-3000:]
    return (folder / "build" / "block" / f"{DESIGN}.def").read_text()


# The good floorplan -----------------------------------------------------------------------------
@pytest.mark.openroad
def test_good_floorplan_has_taps_at_row_ends_and_at_most_the_pitch_apart(good_block, views):
    text = good_def(good_block)
    units = int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M).group(1))
    rows = [tuple(map(int, row)) for row in
            re.findall(r"^ROW \S+ jw_site (\d+) (\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;", text, re.M)]
    taps = [tuple(map(int, tap)) for tap in
            re.findall(rf"^\s*- \S+ {TAP} .*\+ (?:PLACED|FIXED) \( (\d+) (\d+) \)", text, re.M)]
    lef = (views / build.OUT["lef"].format(cell=TAP)).read_text()
    tap_width = round(float(re.search(r"SIZE (\S+) BY", lef).group(1)) * units)
    assert rows and taps

    # check each row: a tap at each end, none further than the pitch from the next
    widest = 0
    for x, y, sites, step in rows:
        places = sorted(tap_x for tap_x, tap_y in taps if tap_y == y)
        print(f"row at y {y / units:g} um: taps at {' '.join(f'{p / units:g}' for p in places)} um")
        assert places[0] == x
        assert places[-1] + tap_width == x + sites * step
        widest = max([widest] + [right - left for left, right in zip(places, places[1:])])
    print(f"taps at most {widest / units:g} um apart; the limit is {T.tap_pitch:g} um")
    assert 0 < widest <= T.tap_pitch * units
    assert sum(y in {row[1] for row in rows} for _, y in taps) == len(taps)

    # the flow's printed line says the same
    printed = re.search(r"^block: taps: (\d+) rows, (\d+) taps, at most (\S+) um apart$", good_block[2], re.M)
    assert printed, "the flow printed no taps line"
    assert (int(printed.group(1)), int(printed.group(2))) == (len(rows), len(taps))
    assert float(printed.group(3)) == widest / units


# Limits of the flow's checks --------------------------------------------------------------------
@pytest.mark.openroad
def test_taps_one_site_past_the_pitch_stop_the_flow(tmp_path, views):
    case = CASES / "wide_taps.tcl"
    (name, value), = set_lines(case)
    assert name == "tap_distance" and 2 * float(value) == pytest.approx(T.tap_pitch + T.site_w)
    status, text = run_flow(tmp_path, views, floorplan_case=case)
    taps = re.search(r"^block: taps: .*$", text, re.M)
    assert status != 0, f"the flow passed: {taps.group(0) if taps else 'no taps line'}"
    assert re.search(rf"taps \S+ um apart, more than {T.tap_pitch:g} um", text), text[-3000:]
    assert not (tmp_path / "build" / "block" / f"{DESIGN}.def").exists()


# initialize_floorplan snaps the core onto the site grid, so a row can leave the grid only when
# the tracks move against it: the cases move the technology's tracks by half a pitch
@pytest.mark.openroad
@pytest.mark.parametrize("layers", [
    ("Metal1", "Metal3", "Metal5"),
    ("Metal2", "Metal4"),
    ("Metal1",),
], ids=["horizontal", "vertical", "Metal1"])
def test_rows_off_the_track_grid_stop_the_flow(tmp_path, views, layers):
    status, text = run_flow(tmp_path, views, shifted_layers=layers)
    assert status != 0, "the flow passed"
    assert re.search(r"row ROW_0 starts at \S+ \S+, off the site or track grid", text), text[-3000:]
    assert not (tmp_path / "build" / "block" / f"{DESIGN}.def").exists()


# Fire loads with the routed wires ---------------------------------------------------------------
FIRE_LINE = re.compile(r"^block: fire loads at (\w+): (\d+) nets, the largest (\S+) fF on (\S+)$", re.M)


@pytest.mark.openroad
def test_good_block_fire_loads_stay_within_max_capacitance(good_block):
    folder, status, text = good_block
    assert status == 0, text[-3000:]
    assert re.search(r"^block: max_capacitance: no violator at tt ss$", text, re.M), text[-3000:]
    found = {corner: (int(count), float(load), net) for corner, count, load, net in FIRE_LINE.findall(text)}
    assert set(found) == {"tt", "ss"}
    stages = sum(cell.startswith(("jw_gasp64", "jw_gasp91")) for _, cell, _ in block.instances())
    for corner, (count, load, net) in found.items():
        cell = kitlib.read(ROOT / "lib" / f"jw_stage_{corner}.lib", "jw_gasp64_e")
        limit = float(cell.pin("fire").attribute("max_capacitance", corner)) * cell.capacitance_unit * 1e15
        print(f"flow: {corner}: largest fire load {load} fF on {net}, limit {limit:g} fF, {count} fire nets")
        assert count == stages
        assert 0 < load < limit


@pytest.mark.openroad
def test_largest_fire_load_matches_the_liberty_pins_and_the_spef_wire(good_block):
    """Hand sum of the printed load at tt: each load pin's larger Liberty capacitance and the SPEF's wire."""
    folder, status, text = good_block
    assert status == 0, text[-3000:]
    (count, load, net), = [(int(c), float(l), n) for corner, c, l, n in FIRE_LINE.findall(text) if corner == "tt"]
    cells = {name: cell for name, cell, _ in block.instances()}
    pins = [(name, pin) for name, cell, connections in block.instances() for pin, wire in connections.items()
            if wire == net and not cell.startswith("jw_gasp64")]
    liberty = ROOT / "lib" / "jw_stage_tt.lib"
    pin_ff = sum(max(kitlib.read(liberty, cells[name]).capacitance(pin, edge) for edge in ("rise", "fall")) * 1e15
                 for name, pin in pins)
    wire_ff = spef.read(folder / "build" / "block" / f"{DESIGN}.spef", DESIGN)[net] * 1e3
    print(f"flow: {net}: pins {[f'{name}/{pin}' for name, pin in pins]} {pin_ff:.4f} fF, wire {wire_ff:.4f} fF, "
          f"sum {pin_ff + wire_ff:.4f} fF, printed {load} fF")
    assert pins and wire_ff > 0
    assert load == pytest.approx(pin_ff + wire_ff, abs=0.001)


PLANTED = {
    # the rings' old observation point: one latch and a buffer, 5.7 fF of pins alone
    "latch_and_buffer": ["jw_inv_1 planted_buffer (.A(full1_fire3), .Y(planted_y));"],
    "two_latches_and_buffer": ["jw_latch_1 planted_latch (.D(full1_data3), .fire(full1_fire3), .Q(planted_q));",
                               "jw_inv_1 planted_buffer (.A(full1_fire3), .Y(planted_y));"],
}


@pytest.mark.openroad
@pytest.mark.parametrize("case", sorted(PLANTED))
def test_fire_net_past_max_capacitance_stops_the_flow(tmp_path, views, case):
    status, text = run_flow(tmp_path, views, planted=PLANTED[case])
    assert status != 0, "the flow passed"
    assert re.search(r"\d+ pins drive more than their max_capacitance with the routed wires", text), text[-3000:]
    assert re.search(r"full1_stage3/fire\s.*VIOLATED", text), text[-3000:]
    assert not (tmp_path / "build" / "block" / f"{DESIGN}.def").exists()


@pytest.mark.openroad
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flow_without_a_liberty_stops(tmp_path, views, corner):
    status, text = run_flow(tmp_path, views, removed=[f"lib/jw_stage_{corner}.lib"])
    assert status != 0, "the flow passed"
    assert "block: floorplan" not in text
    assert not (tmp_path / "build" / "block" / f"{DESIGN}.def").exists()


@pytest.mark.openroad
def test_flow_without_the_extraction_rules_stops(tmp_path, views):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    status, text = run_flow(tmp_path, views, environment=environment)
    assert status != 0, "the flow passed"
    assert "block: max_capacitance" not in text
    assert not (tmp_path / "build" / "block" / f"{DESIGN}.def").exists()


# def2gds ---------------------------------------------------------------------------------------
@pytest.mark.openroad
def test_def2gds_converts_the_good_block(good_block, views, tmp_path, capsys):
    good_def(good_block)
    gds = def2gds.convert(good_block[0] / "build" / "block" / f"{DESIGN}.def", tmp_path / f"{DESIGN}.gds",
                          root=views)
    out = capsys.readouterr().out
    print(out, end="")
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == [DESIGN]
    assert f"{len(sum(block.ports(), [])) + 2} ports labelled on their pins" in out


def refused(text, folder, views, name):
    """Convert a DEF text that def2gds must refuse; return the error."""
    path = folder / f"{name}.def"
    path.write_text(text)
    with pytest.raises((RuntimeError, ValueError)) as error:
        def2gds.convert(path, folder / f"{name}.gds", root=views)
    print(f"def2gds refused {name}.def: {error.value}")
    assert not (folder / f"{name}.gds").exists()
    return str(error.value)


@pytest.mark.openroad
def test_def2gds_refuses_a_cell_that_no_gds_holds(good_block, views, tmp_path):
    text, count = re.subn(rf"^(\s*- \S+ ){LOST_CELL} ", r"\1jw_nogds ", good_def(good_block), count=1, flags=re.M)
    assert count == 1
    assert "no GDS for jw_nogds" in refused(text, tmp_path, views, "unknown_cell")


@pytest.mark.openroad
def test_def2gds_refuses_a_gds_without_its_cell(good_block, views, tmp_path):
    root = tmp_path / "views"
    shutil.copytree(views / "build", root / "build")
    gds = root / build.OUT["gds"].format(cell=LOST_CELL)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().name = "other"
    layout.write(str(gds))
    assert f"no GDS for {LOST_CELL}" in refused(good_def(good_block), tmp_path, root, "renamed_gds")


def test_def2gds_refuses_a_missing_def(views, tmp_path):
    with pytest.raises(RuntimeError, match="Unable to open file"):
        def2gds.convert(tmp_path / "absent.def", tmp_path / "absent.gds", root=views)
    assert not (tmp_path / "absent.gds").exists()


def test_def2gds_refuses_a_garbled_def(views, tmp_path):
    refused((CASES / "garbled_def.txt").read_text(), tmp_path, views, "garbled")


@pytest.mark.openroad
def test_def2gds_refuses_a_def_cut_inside_its_nets(good_block, tmp_path, views):
    text = good_def(good_block)
    cut = text[:text.index("END NETS") - 200]
    assert "Unexpected end of file" in refused(cut, tmp_path, views, "cut_in_nets")


@pytest.mark.openroad
def test_def2gds_refuses_a_def_cut_after_its_pins(good_block, tmp_path, views):
    text = good_def(good_block)
    refused(text[:text.index("END PINS")] + "END PINS\n", tmp_path, views, "cut_after_pins")


@pytest.mark.openroad
def test_def2gds_refuses_a_port_without_a_label(good_block, tmp_path, views):
    pin = rf"^(\s*- {PORT} \+ NET {PORT} [^;]*?)\s*\+ PORT\n[^;]*;"
    text, count = re.subn(pin, r"\1 ;", good_def(good_block), count=1, flags=re.M)
    assert count == 1
    assert f"no label on a pin of {PORT}" in refused(text, tmp_path, views, "bare_pin")


@pytest.mark.openroad
def test_def2gds_refuses_a_pin_on_a_metal_without_text(good_block, tmp_path, views):
    pin = rf"^(\s*- {PORT} \+ NET {PORT} [^;]*?\+ LAYER )Metal2 "
    text, count = re.subn(pin, r"\1Metal3 ", good_def(good_block), count=1, flags=re.M)
    assert count == 1
    assert "block pins on Metal3, which has no text layer" in refused(text, tmp_path, views, "metal3_pin")
