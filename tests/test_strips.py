"""Tests of the strip plan."""

from jetway import rules as r
from jetway.strips import BESIDE, Column, Gate, Node, Plan


def gaps(pads):
    """Centre distances of a short-channel inverter's gate to its two contact columns."""
    plan = Plan([Column(Node("VSS")), Column(Gate("a", 0.30, r.L_MIN, "I", pads)), Column(Node("y", "I.d"))])
    return r.snap(plan.x[1] - plan.x[0]), r.snap(plan.x[2] - plan.x[1])


def test_padded_gate_keeps_metal1_space_to_both_columns():
    left, right = gaps(True)
    print(f"padded gate: {left} um and {right} um to its columns, least {BESIDE} um")
    assert left == BESIDE and right == BESIDE


def test_bare_gate_sits_closer():
    left, right = gaps(False)
    print(f"bare gate: {left} um and {right} um to its columns")
    assert left < BESIDE and right < BESIDE


def test_pads_never_pull_a_long_gate_closer():
    plan = Plan([Column(Node("VSS")), Column(Gate("a", 0.30, 0.60, "I", True)), Column(Node("y"))])
    bare = Plan([Column(Node("VSS")), Column(Gate("a", 0.30, 0.60, "I")), Column(Node("y"))])
    print(f"long gate at {plan.x[1]} um padded, {bare.x[1]} um bare")
    assert plan.x == bare.x
