"""Second calculations of the ring91 figures."""

import csv
import pathlib

import pytest

from demo import rings
from jetway import kitlib
from jetway import rules as r
from jetway.template import GASP91_WIDTH

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ROOT / "tests" / "fixtures" / "ring91_benches_tt.csv"
LIBERTY_TT = ROOT / "lib" / "jw_stage_tt.lib"

# the hand figure leaves out the FO3 inverter's own drain capacitance and counts the pair as two
# equal devices in series, though the one on pred_4 is fully on; both make it high
AGREEMENT = (0.6, 1.4)


def read_figures(path):
    """{(bench, figure): value} of a figures file: comment lines, a header, then bench,figure,value."""
    rows = [line for line in pathlib.Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not rows or rows[0] != "bench,figure,value":
        raise ValueError(f"{path}: no header bench,figure,value")
    found = {}
    for number, row in enumerate(csv.reader(rows[1:]), 2):
        if len(row) != 3:
            raise ValueError(f"{path}: row {number} has {len(row)} fields")
        key = (row[0], row[1].lower())
        if key in found:
            raise ValueError(f"{path}: {key} twice")
        found[key] = float(row[2])
    return found


def hand_reverse_ps(fo3_fall_ps, wire_ff, fo3_load_ff, inverter_wn, pair_w):
    """The drain pair's 50% delay on its wire, scaled from the FO3 chain's falling edge: two equal
    nmos in series act as one of half the width, and the delay goes as load over width."""
    return fo3_fall_ps * (wire_ff / fo3_load_ff) * (inverter_wn / (pair_w / 2))


def agrees(measured, hand):
    return AGREEMENT[0] <= measured / hand <= AGREEMENT[1]


@pytest.fixture(scope="module")
def figures():
    return read_figures(FIGURES)


def test_hl_reverse_step_is_the_hand_figure(figures):
    ring = "ring91_empty1"
    hl = rings.pair_stages(ring)["hl"]
    before = rings.stage_cells(ring)[hl - 1]

    # the wire into hl: hl's pred pin and its predecessor's succ pin
    wire_ff = 1e15 * (kitlib.read(LIBERTY_TT, "jw_gasp91_hl").capacitance("pred")
                      + kitlib.read(LIBERTY_TT, before).capacitance("succ"))
    load_ff = 1e15 * 3 * kitlib.read(LIBERTY_TT, "jw_inv_1").capacitance("A")
    fo3_fall_ps = 1e12 * figures[(ring, "fo3_fall")]
    hand = hand_reverse_ps(fo3_fall_ps, wire_ff, load_ff, r.KIT_INV_1_WN, GASP91_WIDTH["hl"]["D"])
    measured = figures[(ring, "rev_hl_fo3")] * figures[(ring, "fo3_ps")]
    print(f"wire {wire_ff:.3f} fF ({before} succ and jw_gasp91_hl pred), FO3 load {load_ff:.3f} fF, "
          f"FO3 fall {fo3_fall_ps:.2f} ps")
    print(f"hl reverse: hand {hand:.1f} ps, bench {measured:.1f} ps, ratio {measured / hand:.3f}")
    assert measured == pytest.approx(figures[(ring, "path_hl_d_ps")], rel=1e-4)
    assert agrees(measured, hand)

    # check that a factor of 2 either way misses
    assert not agrees(2 * measured, hand)
    assert not agrees(measured / 2, hand)


@pytest.mark.parametrize("edge, past", [(0.6, 0.59), (1.4, 1.41)])
def test_agreement_holds_at_each_bound_and_fails_just_past(edge, past):
    print(f"ratio {edge} agrees: {agrees(edge, 1.0)}; ratio {past}: {agrees(past, 1.0)}")
    assert agrees(edge, 1.0)
    assert not agrees(past, 1.0)


@pytest.mark.parametrize("form", ["hl", "lh"])
def test_forward_latency_is_the_sum_of_its_nine_gates(figures, form):
    ring = "ring91_full1"
    gates = [figures[(ring, f"path_{form}_{gate.lower()}_ps")] for gate in rings.PATH91]
    latency_ps = figures[(ring, f"fwd_{form}_fo3")] * figures[(ring, "fo3_ps")]
    print(f"{form}: " + " + ".join(f"{delay:.1f}" for delay in gates) + f" = {sum(gates):.2f} ps, "
          f"fwd {latency_ps:.2f} ps")
    assert len(gates) == 9
    assert latency_ps == pytest.approx(sum(gates), rel=1e-4)


@pytest.mark.parametrize("ring, direction", [("ring91_full1", "fwd"), ("ring91_empty1", "rev")])
def test_lap_is_the_sum_of_the_stage_latencies(figures, ring, direction):
    cells = rings.stage_cells(ring)
    odd = cells[0][-1]
    common = cells[rings.PAIR_OTHER_STAGE][-1]

    # the odd stage, the pair, and seven 6/4 stages of the common form
    total = (figures[(ring, f"{direction}_{odd}_fo3")] + figures[(ring, f"{direction}_hl_fo3")]
             + figures[(ring, f"{direction}_lh_fo3")] + 7 * figures[(ring, f"{direction}_{common}_fo3")])
    lap = figures[(ring, "lap_fo3")]
    print(f"{ring}: lap {lap:.3f} FO3, stages {total:.3f} FO3, {100 * (lap - total) / total:+.2f}%")
    assert cells.count(f"jw_gasp64_{common}") == 7
    assert lap == pytest.approx(total, rel=0.03)


@pytest.mark.parametrize("text, problem", [
    ("", "no header"),
    ("bench,figure,value\nring91_empty1,fo3_ps\n", "2 fields"),
    ("bench,figure,value\nring91_empty1,fo3_ps,fifty\n", "could not convert"),
    ("bench,figure,value\nring91_empty1,fo3_ps,51\nring91_empty1,fo3_ps,52\n", "twice"),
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
