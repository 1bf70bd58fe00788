"""Layout of the fire amplifiers."""

import math

from jetway import rules as r
from jetway.draw import Cell
from jetway.strips import BESIDE, HALF_CUT, POLY_PAD, Column as C, Gate as G, Node as N, Router, Spread
from jetway.template import T

from .circuit import CELLS

HW = r.snap(r.M1_a / 2)
HP = r.snap(POLY_PAD / 2)
HL = r.snap(r.L_MIN / 2)

# fingers drawn per device; the rest take one
FINGERS = {
    "jw_fireamp_2": {"MI2N": 2, "MI2P": 2},
    "jw_fireamp_4": {"MI1P": 2, "MI2N": 4, "MI2P": 4},
}

# a_bar's lane under the band, A's a track over it: A's contact keeps M1.b to the a_bar lane
Y_BAR = T.track_y[2]
Y_A = T.track_y[3]
Y_X = T.track_y[3]


def fingers(c, name):
    """The fewest fingers of equal width that fit the device in its row."""
    d = c.device(name)
    room = T.wn_max if d.kind == "nmos" else T.wp_max
    return math.ceil(round(d.w / room, 9))


def columns(c):
    drawn = FINGERS[c.name]

    def g(device, name):
        d = c.device(device)
        return G(d.g, r.snap(d.w / drawn.get(device, 1)), d.l, name)

    for d in c.devices:
        count = drawn.get(d.name, 1)
        if fingers(c, d.name) > count or d.w / count < r.Act_a - 1e-9:
            raise ValueError(f"{c.name}: {d.name} of {d.w} um does not fit {count} finger(s)")
    if drawn.get("MI1N", 1) != 1 or drawn.get("MI1P", 1) not in (1, 2):
        raise ValueError(f"{c.name}: I1 is drawn with one nmos finger and one or two pmos fingers")
    if drawn["MI2N"] != drawn["MI2P"] or drawn["MI2N"] % 2:
        raise ValueError(f"{c.name}: I2 takes an even count of fingers, equal in both rows")

    # start I1's second pmos finger on a supply at the left edge
    cols = []
    if drawn.get("MI1P", 1) == 2:
        cols += [C(None, N("VDD", "I1.s")), C(None, g("MI1P", "I1.1"))]
    cols += [C(N("a_bar", "I1.dn"), N("a_bar", "I1.dp")),
             C(g("MI1N", "I1"), g("MI1P", "I1.p")),
             C(N("VSS", "I1.sn"), N("VDD", "I1.sp"))]

    # share I1's supplies with I2, its drains X and supplies taking turns
    for k in range(1, drawn["MI2N"] + 1):
        cols.append(C(g("MI2N", f"I2.{k}"), g("MI2P", f"I2.{k}p")))
        cols.append(C(N("X", f"X.{k}"), N("X", f"X.{k}p")) if k % 2 else C(N("VSS"), N("VDD")))
    return cols


def least(c):
    """Room the wires need beyond the strips' spacing."""
    room = {
        # a_bar's contact on I2's first finger keeps M1.b to the X strap
        "X.1": ("I2.1", BESIDE),
    }
    if FINGERS[c.name].get("MI1P", 1) == 1:
        # A's contact on I1 keeps M1.b to the a_bar strap
        room["I1"] = ("I1.dn", BESIDE)
    return room


def route(cell, plan, c):
    w = Router(cell, plan)
    x = w.x
    sites = T.m2_track_x(cell.width)
    half = r.snap(T.via1_pad[0] / 2)
    count = FINGERS[c.name]["MI2N"]

    def need(ok, what):
        if not ok:
            raise ValueError(f"{cell.name}: {what}")

    # keep the lanes' poly pads and contacts off the Activ of both rows
    n_top = max(plan.span("n", col.n)[1] for col in plan.columns if col.n is not None)
    p_bot = min(plan.span("p", col.p)[0] for col in plan.columns if col.p is not None)
    clear = max(r.Gat_d + HP, r.Cnt_e + HALF_CUT)
    need(Y_BAR - clear >= n_top - 1e-9, "the a_bar lane lies too near the nmos Activ")
    need(Y_A + clear <= p_bot + 1e-9, "the A lane lies too near the pmos Activ")

    # join a_bar: I1's drains strapped, on the lane to I2's first finger, on poly to the rest
    w.strap("I1.dn", "I1.dp")
    w.m1h(Y_BAR, x("I1.dn"), x("I2.1"))
    w.pc(x("I2.1"), Y_BAR, "y")
    w.polyh(Y_BAR, r.snap(x("I2.1") - HL), r.snap(x(f"I2.{count}") + HL))

    # contact A at the edge supply when I1 has a second finger, joined on poly as tall as the pad
    x_a = x("I1.s") if "I1.s" in plan.at else x("I1")
    w.pc(x_a, Y_A, "y")
    if "I1.1" in plan.at:
        w.gate_to("I1.1", Y_A)
        cell.box("GatPoly", r.snap(x_a - HP), r.snap(Y_A - HP), r.snap(x("I1") + HL), r.snap(Y_A + HP))

    # place A's pin on the site nearest its contact, clear of the a_bar strap and of the X strap
    low = r.snap(x("I1.dn") + HW + r.M1_b + half) if x_a > x("I1.dn") else r.snap(T.metal_edge + half)
    high = r.snap(x("X.1") - HW - r.M1_b - half) if x_a > x("I1.dn") else r.snap(x("I1.dn") - HW - r.M1_b - half)
    room = [s for s in sites if low <= s <= high]
    need(room, "no site for the A pin between its neighbours' Metal1")
    site = min(room, key=lambda s: (abs(s - x_a), s))

    # grow A's pad up, away from the a_bar lane, to M1.d's area: no wire joins it
    x0 = min(r.snap(site - half), r.snap(x_a - HALF_CUT))
    x1 = max(r.snap(site + half), r.snap(x_a + HALF_CUT))
    bottom = r.snap(Y_A - T.via1_pad[1] / 2)
    top = r.snap(bottom + math.ceil(r.M1_d / (x1 - x0) / r.GRID - 1e-9) * r.GRID)
    over = min(w.cut(name)[1] for name in ("I1.s", "I1.sp") if name in plan.cuts)
    need(top + r.M1_b <= over + 1e-9, "A's pad reaches the VDD column over it")
    cell.pin_box("A", "Metal1", x0, bottom, x1, top, label_at=(site, Y_A))

    # strap each X drain pair, join the pairs on the X lane
    straps = [f"X.{k}" for k in range(1, count + 1, 2)]
    for name in straps:
        w.strap(name, name + "p")
    if len(straps) > 1:
        w.m1h(Y_X, x(straps[0]), x(straps[-1]))
    middle = r.snap((x(straps[0]) + x(straps[-1])) / 2)
    site = min(sites, key=lambda s: (abs(s - middle), s))
    w.pin("X", site, Y_X, reach=x(min(straps, key=lambda name: abs(x(name) - site))))


def build(name):
    c = CELLS[name]
    plan = Spread(columns(c), least(c))
    width = r.snap(plan.x[-1] + T.activ_edge + r.Cnt_a / 2 + r.Cnt_c)
    sites = -(-round(width / r.GRID) // round(T.site_w / r.GRID))
    if c.sites != sites:
        raise ValueError(f"{name}: drawn {sites} sites, the circuit says {c.sites}")
    cell = Cell(name, sites * T.site_w)
    cell.frame()
    plan.draw(cell)
    route(cell, plan, c)
    return cell


if __name__ == "__main__":
    import sys
    build(sys.argv[1]).write(sys.argv[2])
