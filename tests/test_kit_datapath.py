"""Second calculation of the kit delays of the datapath comparison."""

import os
import pathlib
import re

import pytest

from jetway import kitlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "kit_datapath.sp"
FIGURES = ROOT / "tests" / "fixtures" / "kit_datapath_tt.csv"
KIT_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

# the bench's pairs: its name, the kit cell, its input and output pins
PAIRS = {"fireamp2": ("sg13g2_buf_2", "A", "X"), "fireamp4": ("sg13g2_buf_4", "A", "X"),
         "mux1": ("sg13g2_mux2_1", "A0", "X"), "mux2": ("sg13g2_mux2_2", "A0", "X"),
         "tbuf2": ("sg13g2_ebufn_2", "A", "Z")}


def kit():
    return pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"


def read_figures(path):
    """{name: value} of a figures file: comment lines, a header, then name,value."""
    rows = [line for line in pathlib.Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not rows or rows[0] != "figure,value":
        raise ValueError(f"{path}: no header figure,value")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        fields = row.split(",")
        if len(fields) != 2:
            raise ValueError(f"{path}: row {number} has {len(fields)} fields")
        if fields[0] in found:
            raise ValueError(f"{path}: {fields[0]} twice")
        found[fields[0]] = float(fields[1])
    return found


def bench_ramp_s():
    """The input ramp of the bench, 0 to 100%, from its Vin line."""
    match = re.search(r"^Vin in 0 pulse\(0 \{vdd\} \S+ (\S+)p (\S+)p ", BENCH.read_text(), re.M)
    assert match, f"{BENCH.name}: no Vin pulse line"
    rise, fall = (float(value) * 1e-12 for value in match.groups())
    assert rise == fall
    return rise


def bench_load_f(name):
    match = re.search(rf"^Ck{name} k{name} 0 (\S+)f$", BENCH.read_text(), re.M)
    assert match, f"{BENCH.name}: no load on k{name}"
    return float(match.group(1)) * 1e-15


@pytest.mark.parametrize("name", PAIRS)
def test_kit_delay_is_its_liberty_delay(name):
    figures = read_figures(FIGURES)
    cell_name, related, output = PAIRS[name]
    cell = kitlib.read(kit() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY, cell_name)

    # the ramp between the library's slew thresholds
    ramp = bench_ramp_s()
    load = bench_load_f(name)
    for edge in ("rise", "fall"):
        thresholds = cell.thresholds[f"slew_upper_threshold_pct_{edge}"] - cell.thresholds[f"slew_lower_threshold_pct_{edge}"]
        estimate = cell.delay(related, output, edge, ramp * thresholds, load)
        simulated = figures[f"k{name}_{edge}"]
        print(f"{cell_name} {related} to {output} {edge}: bench {simulated * 1e12:.2f} ps, Liberty "
              f"{estimate * 1e12:.2f} ps, {100 * kitlib.relative_error(estimate, simulated):+.1f}%")
        assert kitlib.agree(estimate, simulated)


@pytest.mark.parametrize("text, problem", [
    ("", "no header"),
    ("figure,value\nkfireamp2_rise\n", "1 fields"),
    ("figure,value\nkfireamp2_rise,soon\n", "could not convert"),
    ("figure,value\nkfireamp2_rise,1e-11\nkfireamp2_rise,2e-11\n", "twice"),
])
def test_garbled_figures_file_fails(tmp_path, text, problem):
    path = tmp_path / "figures.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=problem) as refused:
        read_figures(path)
    print(f"refused: {refused.value}")


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_figures(tmp_path / "none.csv")
