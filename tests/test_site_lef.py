"""Tests of the site LEF."""

import os
import pathlib
import re
import subprocess

import pytest

from jetway import build, rules, techlef
from jetway.template import T

# the views fixture of the flow's tests: the cells' GDS and LEF, made from the sources
from test_flow import views

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "site_lef"

# print the technologies, sites and cells that the reads left in the database
REPORT = """
set db [ord::get_db]
puts "jw: dbu [$db getDbuPerMicron]"
puts "jw: techs [llength [$db getTechs]]"
foreach lib [$db getLibs] {
  foreach site [$lib getSites] {
    puts "jw: site [$site getName] [$site getWidth] [$site getHeight]"
  }
  foreach master [$lib getMasters] {
    set site [$master getSite]
    if {$site eq "NULL"} { set name none } else { set name [$site getName] }
    puts "jw: master [$master getName] $name"
  }
}
"""


def kit_tech_lef():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = pathlib.Path(root) / rules.KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    assert path.is_file(), f"no technology LEF of the kit at {path}"
    return path


def cell_lefs(views):
    return [views / build.OUT["lef"].format(cell=cell) for cell in build.cells()]


def site_lef(folder):
    path = folder / "jw_site.lef"
    techlef.write(path, techlef.site_text)
    return path


def read(folder, reads):
    """Run OpenROAD on a read_lef of each (flags, path) in turn, then the report.

    Returns the exit status, the log and the report's lines as (word, values...) tuples."""
    lines = [f"read_lef {flags} {{{path}}}".replace("  ", " ") for flags, path in reads]
    script = folder / "read.tcl"
    script.write_text("\n".join(lines) + "\n" + REPORT)
    for line in lines:
        print(f"read: {line}")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "read.log").write_text(log)
    print(f"read: openroad exit status {run.returncode}")
    report = [tuple(line.split()[1:]) for line in log.splitlines() if line.startswith("jw: ")]
    return run.returncode, log, report


def problems(status, log):
    """The check of a read: a non-zero exit status, and each line of the log with an error or a warning."""
    found = [] if status == 0 else [f"openroad exit status {status}"]
    found += [line for line in log.splitlines() if re.search(r"ERROR|WARNING|^Error", line)]
    for line in found:
        print(f"problem: {line}")
    return found


def site_blocks(text):
    return re.findall(rf"^SITE {techlef.SITE}\n.*?^END {techlef.SITE}\n", text, re.M | re.S)


def check_library(report):
    """The database holds one technology, the site jw_site with the template's size, and every cell on it."""
    values = {line[0]: line[1:] for line in report if line[0] in ("dbu", "techs")}
    dbu = int(values["dbu"][0])
    sites = [line[1:] for line in report if line[0] == "site"]
    masters = {line[1]: line[2] for line in report if line[0] == "master"}
    print(f"database: {values['techs'][0]} technology, sites {sites}, {len(masters)} cells")
    assert values["techs"] == ("1",)
    assert sites == [(techlef.SITE, str(round(T.site_w * dbu)), str(round(T.row_h * dbu)))]
    assert masters == {cell: techlef.SITE for cell in build.cells()}


# The kit's technology LEF with the site LEF -----------------------------------------------------
@pytest.mark.openroad
def test_site_lef_after_the_kit_reads_every_cell(tmp_path, views):
    reads = [("", kit_tech_lef()), ("", site_lef(tmp_path))] + [("", lef) for lef in cell_lefs(views)]
    status, log, report = read(tmp_path, reads)
    assert problems(status, log) == [], log
    check_library(report)


# the cell LEFs name jw_site, so without the site LEF OpenROAD warns of an unknown site
@pytest.mark.openroad
def test_cells_after_the_kit_without_the_site_lef_fail_the_check(tmp_path, views):
    status, log, _ = read(tmp_path, [("", kit_tech_lef())] + [("", lef) for lef in cell_lefs(views)])
    assert any("references unknown site jw_site" in line for line in problems(status, log)), log


@pytest.mark.openroad
def test_garbled_site_lef_fails_the_check(tmp_path, views):
    case = CASES / "site_without_end.lef"
    status, log, _ = read(tmp_path, [("", kit_tech_lef()), ("", case), ("", cell_lefs(views)[0])])
    assert status != 0
    assert any("ODB-0292" in line for line in problems(status, log)), log


@pytest.mark.openroad
def test_missing_site_lef_fails_the_check(tmp_path):
    status, log, _ = read(tmp_path, [("", kit_tech_lef()), ("", tmp_path / "absent.lef")])
    assert status != 0
    assert any("absent.lef does not exist" in line for line in problems(status, log)), log


# jw_tech.lef after the kit's technology LEF ------------------------------------------------------
# read with -tech, jw_tech.lef makes a second technology, and the next read_lef stops on it
@pytest.mark.openroad
@pytest.mark.parametrize("flags", [
    pytest.param("", marks=pytest.mark.xfail(strict=True, reason=(
        "OpenROAD 26Q2 reads jw_tech.lef after the kit's technology LEF as a library: "
        "no second technology and no ODB-0432"))),
    "-tech",
], ids=["plain", "tech"])
def test_jw_tech_after_the_kit_stops_with_odb_0432(tmp_path, views, flags):
    tech = views / "build" / "tech" / "jw_tech.lef"
    status, log, _ = read(tmp_path, [("", kit_tech_lef()), (flags, tech), ("", cell_lefs(views)[0])])
    assert status != 0
    assert any("ODB-0432" in line for line in problems(status, log)), log


# without -tech, OpenROAD 26Q2 reads a LEF after a technology as a library: it keeps the site and
# vias of jw_tech.lef and drops its layers without a word
@pytest.mark.openroad
@pytest.mark.parametrize("flags", ["-library", ""], ids=["library", "plain"])
def test_jw_tech_as_a_library_after_the_kit_reads_every_cell(tmp_path, views, flags):
    tech = views / "build" / "tech" / "jw_tech.lef"
    reads = [("", kit_tech_lef()), (flags, tech)] + [("", lef) for lef in cell_lefs(views)]
    status, log, report = read(tmp_path, reads)
    assert problems(status, log) == [], log
    check_library(report)


# The SITE text ------------------------------------------------------------------------------------
@pytest.mark.parametrize("source", ["generated", "committed"])
def test_site_text_of_both_lefs_is_the_same(source):
    if source == "generated":
        tech, site = techlef.text(), techlef.site_text()
    else:
        tech, site = (ROOT / "lef" / "jw_tech.lef").read_text(), (ROOT / "lef" / "jw_site.lef").read_text()
    print(f"{source}: {site_blocks(site)}")
    assert len(site_blocks(tech)) == 1
    assert site_blocks(tech) == site_blocks(site)


def test_site_lef_holds_the_site_alone():
    text = techlef.site_text()
    assert text.startswith(f"# Generated by {techlef.GENERATOR}")
    words = {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}
    print(f"site LEF statements: {' '.join(sorted(words))}")
    assert words == {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "SITE", "CLASS", "SYMMETRY", "SIZE", "END"}


def test_site_without_end_holds_no_site_block():
    assert site_blocks((CASES / "site_without_end.lef").read_text()) == []
