"""Tests of the template check."""

import dataclasses

import pytest

from jetway import rules
from jetway.template import T, Template, TemplateError, is_keeper


def broken(**values):
    """The rules that a template with these values breaks."""
    return {rule for rule, _ in dataclasses.replace(T, **values).problems()}


def test_template_as_drawn_passes():
    print(f"row {T.row_h} um, rails {T.rail_w} um, widest fingers N {T.wn_max} um, P {T.wp_max} um")
    assert T.problems() == []
    assert T.row_h == 3.36
    assert T.check() is T


def test_check_raises_naming_the_rule():
    with pytest.raises(TemplateError, match=r"^M1\.b: a Via1 pad on track 1"):
        dataclasses.replace(T, rail_w=0.28).check()


# each rule at its limit and the least step past it, as (rule, values at the limit, values past it)
LIMITS = [
    ("grid", {"well_y": 1.445}, {"well_y": 1.4451}),
    ("grid", {"rail_w": 0.24}, {"rail_w": 0.245}),
    ("M1.a", {"rail_w": 0.16}, {"rail_w": 0.15}),
    ("M1.a", {"pin_w": 0.16}, {"pin_w": 0.155}),
    ("M1.e", {"rail_w": 0.29}, {"rail_w": 0.30}),
    ("M1.b", {"rail_w": 0.27}, {"rail_w": 0.28}),
    ("NW.a", {"well_y": 2.74}, {"well_y": 2.745}),
    ("pSD.a", {"well_y": 3.05}, {"well_y": 3.055}),
    ("Act.a", {"well_y": 0.73}, {"well_y": 0.725}),
    ("Act.a", {"well_y": 2.59}, {"well_y": 2.595}),
    ("Mn.b", {"site_w": 0.41}, {"site_w": 0.405}),
    ("Cnt.c", {"tap_sites": 2}, {"tap_sites": 1}),
    ("NW.f", {"well_y": 0.825}, {"well_y": 0.82}),
    ("NW.e", {"well_y": 2.48}, {"well_y": 2.485}),
    ("LU.a", {"tap_pitch": 40.0}, {"tap_pitch": 40.005}),
    ("LU.b", {"tap_pitch": 40.0}, {"tap_pitch": 40.005}),
    ("keeper", {"keeper_wl_max": 0.5}, {"keeper_wl_max": 1.0}),
    ("keeper", {"keeper_wl_max": 0.5}, {"keeper_wl_max": 0.0}),
    ("keeper", {"keeper_wl_max": 0.43}, {"keeper_wl_max": 0.425}),
]


@pytest.mark.parametrize("rule, at_limit, past", LIMITS, ids=[f"{a}-{list(b.values())[0]}" for a, b, _ in LIMITS])
def test_limit_passes_and_one_step_past_raises(rule, at_limit, past):
    print(f"{rule}: {at_limit} passes, {past} breaks it")
    assert rule not in broken(**at_limit)
    assert rule in broken(**past)


def test_neighbouring_pads(monkeypatch):
    # pads 0.24 um tall keep M1.b on the 0.42 um pitch; 0.25 um do not
    monkeypatch.setattr(rules, "V1_c", 0.025)
    assert "M1.b" not in broken()
    monkeypatch.setattr(rules, "V1_c", 0.03)
    assert any("neighbouring tracks" in text for _, text in T.problems())


def test_turned_pad_breaks_track_one():
    # the pad with its end caps towards the rail is the shape the technology LEF leaves out
    _, tall = T.via1_pad_turned
    assert round((T.track_y[0] - tall / 2 - T.rail_in) / rules.GRID) < round(rules.M1_b / rules.GRID)


def test_every_problem_is_reported():
    found = broken(rail_w=0.30, tap_pitch=50.0)
    assert {"M1.e", "M1.b", "LU.a", "LU.b"} <= found


def test_keeper_at_the_limit_and_past_it():
    assert is_keeper(0.15, 0.30)
    assert not is_keeper(0.155, 0.30)
    assert not is_keeper(0.15, 0.295)
    assert is_keeper(0.145, 0.30)


def test_defaults_match_the_module_template():
    assert Template() == T
