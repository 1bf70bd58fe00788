"""Master clear in the ring benches."""

import concurrent.futures
import re

import pytest

from extracted import signoff_extract

from demo import rings
from jetway import rcrings

CELLS = ("jw_inv_1", "jw_gasp64_e", "jw_gasp64_f", "jw_latch_1")

# the clear transistor of jw_gasp64_e, the nmos from pred to VSS that mc drives
CLEAR = re.compile(r"^(X\d+) pred mc VSS VSS sg13_lv_nmos ", re.M)
FAULT_LINES = ("* deliberate test bug, written by tests/test_master_clear.py: the clear transistor of",
               "* jw_gasp64_e takes its gate from keep_low in place of mc, so master clear no longer empties pred")


def unclearing(text):
    """A copy of jw_gasp64_e's extracted netlist whose clear transistor takes its gate from
    keep_low, the deliberate test bug."""
    found = CLEAR.findall(text)
    assert len(found) == 1, f"{len(found)} clear transistors in the netlist"
    changed = CLEAR.sub(lambda match: f"{match.group(1)} pred keep_low VSS VSS sg13_lv_nmos ", text)
    return "\n".join(FAULT_LINES) + "\n" + changed


def test_fault_moves_the_clear_gate_alone():
    text = "* jw_gasp64_e\nX0 pred fire VSS VSS sg13_lv_nmos w=0.7u\nX19 pred mc VSS VSS sg13_lv_nmos w=0.3u\n"
    changed = unclearing(text)
    assert changed.splitlines()[:2] == list(FAULT_LINES)
    assert "X19 pred keep_low VSS VSS sg13_lv_nmos w=0.3u" in changed
    assert "X0 pred fire VSS VSS sg13_lv_nmos w=0.7u" in changed


@pytest.mark.parametrize("text", ["X0 pred fire VSS VSS sg13_lv_nmos w=0.7u\n",
                                  "X1 pred mc VSS VSS sg13_lv_nmos w=0.3u\nX2 pred mc VSS VSS sg13_lv_nmos w=0.3u\n"],
                         ids=["none", "two"])
def test_fault_refuses_a_netlist_without_one_clear_transistor(text):
    with pytest.raises(AssertionError, match="clear transistors"):
        unclearing(text)


def test_every_state_wire_starts_opposite_to_its_clear():
    for ring in rings.RINGS:
        deck = rings.deck(ring)
        for _, cell, pins in rings.stages(ring):
            cleared = {"jw_gasp64_e": 0, "jw_gasp64_f": 1}[cell]
            level = "{vdd}" if cleared == 0 else "0"
            assert f".ic v({pins['pred']})={level}\n" in deck, (ring, pins["pred"])
        print(f"{ring}: {deck.count('.ic v(')} state wires start opposite to their clear")
        assert deck.count(".ic v(") == rings.STAGES


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The logic cells as signoff extract writes them."""
    return signoff_extract(CELLS, tmp_path_factory.mktemp("extracted"))


@pytest.mark.slow
def test_stage_that_does_not_clear_fails_a_ring_row_in_both_rings(extracted, tmp_path):
    faulty = tmp_path / "jw_gasp64_e.spice"
    faulty.write_text(unclearing((extracted / "jw_gasp64_e.spice").read_text()))
    netlists = [faulty if cell == "jw_gasp64_e" else extracted / f"{cell}.spice" for cell in CELLS]

    def one(ring):
        return ring, rcrings.run_deck(rings.deck(ring), netlists, "tt", tmp_path / ring)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        figures = {f"ring_{ring}": found for ring, found in pool.map(one, rings.RINGS)}
    for bench, found in figures.items():
        shown = ", ".join(f"{name} {found[name]:.4g}" for name in ("laps", "fwd_fo3", "rev_fo3") if name in found)
        print(f"{bench} with jw_gasp64_e not clearing: {shown}")

    # a stalled ring prints laps alone, so judge each ring's rows on what it printed
    missed = {}
    for row in rcrings.rows():
        bench, name = row["figure"].split(".", 1)
        if row.get("stretch"):
            continue
        value = figures[bench].get(name)
        met = value is not None and row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
        print(f"row {row['name']}: {'met' if met else 'missed'} {value}")
        if not met:
            missed.setdefault(bench, []).append(row["name"])
    assert set(missed) == set(figures), missed
