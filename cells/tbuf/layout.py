"""Layout of the bus driver jw_tbuf_2."""

import math

from jetway import rules as r
from jetway.draw import Cell
from jetway.strips import (CAP, CUT_PITCH, CUT_REGION, HALF_CUT, N_CUT_LOW, POLY_PAD, Column as C,
                           Gate as G, Node as N, Router, Spread, vline)
from jetway.template import T

from .circuit import CELLS

HW = r.snap(r.M1_a / 2)
HP = r.snap(POLY_PAD / 2)
HL = r.snap(r.L_MIN / 2)

# a poly pad beside a gate line of another net, its contact at the far side of the pad
PAD_OFF_GATE = r.snap(HL + r.Gat_b + HP)

# the contact levels of the strips: the low and the second nmos level, the top and the second pmos level
YN0 = r.snap(N_CUT_LOW + HALF_CUT)
YN1 = r.snap(YN0 + CUT_PITCH)
YP0 = r.snap(T.p_top - r.Cnt_c - HALF_CUT)
YP1 = r.snap(YP0 - CUT_PITCH)

# fingers drawn per device; the rest take one
FINGERS = {"MZN": 2, "MEN": 2, "MZP": 2, "MEP": 2}


def fingers(c, name):
    """The fewest fingers of equal width that fit the device in its row."""
    d = c.device(name)
    room = T.wn_max if d.kind == "nmos" else T.wp_max
    return math.ceil(round(d.w / room, 9))


def columns(c):
    def g(device, name):
        d = c.device(device)
        return G(d.g, r.snap(d.w / FINGERS.get(device, 1)), d.l, name)

    for d in c.devices:
        drawn = FINGERS.get(d.name, 1)
        if fingers(c, d.name) > drawn or d.w / drawn < r.Act_a - 1e-9:
            raise ValueError(f"{c.name}: {d.name} of {d.w} um does not fit {drawn} finger(s)")
    return [
        # IA at the left edge, its output towards the stack
        C(N("VSS", "IA.sn"), N("VDD", "IA.sp")),
        C(g("MIAN", "IA"), g("MIAP", "IA.p")),
        C(N("a_bar", "IA.dn"), N("a_bar", "IA.dp")),
        # the a_bar fingers round Z; z_n lies in three pieces, joined by route
        C(N("z_n", "S1.n"), N("z_p", "S1.p")),
        C(g("MZN", "MZ1"), g("MZP", "MZ1.p")),
        C(N("Z", "Z.n", cuts=-1), N("Z", "Z.p", cuts=-1)),
        C(g("MZN", "MZ2"), g("MZP", "MZ2.p")),
        C(N("z_n", "S2.n"), N("z_p", "S2.p")),
        # the enable fingers round the supplies
        C(g("MEN", "ME1"), g("MEP", "ME1.p")),
        C(N("VSS", "S3.n", cuts=1), N("VDD", "S3.p", cuts=1)),
        C(g("MEN", "ME2"), g("MEP", "ME2.p")),
        C(N("z_n", "S4.n"), N("z_p", "S4.p")),
        # IE at the right edge, its output towards the stack
        C(N("en_bar", "IE.dn"), N("en_bar", "IE.dp")),
        C(g("MIEN", "IE"), g("MIEP", "IE.p")),
        C(N("VSS", "IE.sn"), N("VDD", "IE.sp")),
    ]


# room the wires need beyond the strips' spacing
LEAST = {
    # Z's contacts keep Cnt.f to both a_bar fingers
    "Z.n": ("MZ1", T.gate_pitch),
    "MZ2": ("Z.n", T.gate_pitch),
}


def route(cell, plan):
    w = Router(cell, plan)
    x = w.x
    sites = T.m2_track_x(cell.width)

    def need(ok, what):
        if not ok:
            raise ValueError(f"{cell.name}: {what}")

    # the stack's Activ and the levels in the gap between its rows
    n_top = plan.polys["ME1"][2] - r.Gat_c
    p_bot = plan.polys["ME1.p"][1] + r.Gat_c
    y_en = r.snap(n_top + r.Gat_d + HL)
    y_enb = r.snap(p_bot - r.Gat_d - HL)
    y_pc = r.snap(p_bot - r.Cnt_e - HALF_CUT)
    y_abar = r.snap((n_top + p_bot) / 2)
    need(r.snap(y_en + HL + r.Gat_b) <= r.snap(y_enb - HL), "the stack leaves no gap for the enable bridges")

    # z_n: low under Z's contact, high over VSS
    w.m1h(YN0, x("S1.n"), x("S2.n"))
    w.m1h(YN1, x("S2.n"), x("S4.n"))
    for name in ("S1.n", "S2.n", "S4.n"):
        need(w.cut(name)[3] >= r.snap(YN1 + HALF_CUT), f"{name} is too narrow for two contacts")
    need(w.cut("S3.n")[3] <= r.snap(YN1 - HW - r.M1_b), "VSS's contact reaches the high z_n lane")

    # z_p: high over Z's contact, low under VDD
    w.m1h(YP0, x("S1.p"), x("S2.p"))
    w.m1h(YP1, x("S2.p"), x("S4.p"))
    for name in ("S1.p", "S2.p", "S4.p"):
        need(w.cut(name)[1] <= r.snap(YP1 - HALF_CUT), f"{name} is too narrow for two contacts")
    need(w.cut("S3.p")[1] >= r.snap(YP1 + HW + r.M1_b), "VDD's contact reaches the low z_p lane")

    # Z's contacts are drawn here, not by the strips: the nmos contact sits high and the pmos ones low,
    # so that the z_n and z_p lanes pass round them and the strap is all that crosses the gap
    xz = x("Z.n")
    y = r.snap(YN0 + HW + r.M1_b)
    need(r.snap(y + r.Cnt_a + r.Cnt_c) <= n_top, "the a_bar fingers are too narrow for Z's contact")
    cell.box("Cont", r.snap(xz - HALF_CUT), y, r.snap(xz + HALF_CUT), r.snap(y + r.Cnt_a))
    cell.box("Metal1", r.snap(xz - CAP), y, r.snap(xz + CAP), r.snap(y + r.Cnt_a))
    z_low = y
    top = r.snap(YP0 - HW - r.M1_b - r.M1_c1)
    y = r.snap(p_bot + r.Cnt_c)
    need(r.snap(y + r.Cnt_a) <= top, "the a_bar fingers are too narrow for Z's contact")
    while r.snap(y + r.Cnt_a) <= top:
        cell.box("Cont", r.snap(xz - HALF_CUT), y, r.snap(xz + HALF_CUT), r.snap(y + r.Cnt_a))
        z_high = r.snap(y + r.Cnt_a + r.M1_c1)
        y = r.snap(y + CUT_PITCH)
    vline(cell, "Metal1", xz, z_low, z_high)

    # a_bar: IA's drains to both fingers on poly, under the Z strap
    w.strap("IA.dn", "IA.dp")
    x_abar = r.snap(x("IA") + PAD_OFF_GATE)
    need(r.snap(x_abar - CAP) <= r.snap(x("IA.dn") + HALF_CUT), "the a_bar pad misses IA's drains")
    need(r.snap(x_abar + HALF_CUT + r.Cnt_e) <= r.snap(x("S1.n") - CUT_REGION), "the a_bar contact is too near the stack")
    w.pc(x_abar, y_abar)
    w.polyh(y_abar, x_abar, r.snap(x("MZ2") + HL))

    # EN: the stack's nmos fingers bridged over VSS and on to IE
    for gate in ("ME1", "ME2"):
        w.gate_to(gate, y_en)
    w.polyh(y_en, r.snap(x("ME1") - HL), r.snap(x("IE") + HL))

    # en_bar: the stack's pmos fingers bridged over VDD and on to IE's drains
    w.strap("IE.dn", "IE.dp")
    for gate in ("ME1.p", "ME2.p"):
        w.gate_to(gate, y_enb)
    x_enb = r.snap(x("IE") - PAD_OFF_GATE)
    need(r.snap(x_enb + CAP) >= r.snap(x("IE.dn") - HALF_CUT), "the en_bar pad misses IE's drains")
    need(r.snap(x_enb - HALF_CUT - r.Cnt_e) >= r.snap(x("S4.p") + CUT_REGION) or
         r.snap(y_pc + HALF_CUT + r.Cnt_e) <= p_bot, "the en_bar contact is too near the stack")
    w.polyh(y_enb, r.snap(x("ME1.p") - HL), x_enb)
    w.pc(x_enb, y_pc)

    # each pin spans tracks 3 and 4 of the gap: one Via1 pad alone is under M1.d
    y_pins = (T.track_y[2], T.track_y[3])
    need(r.snap(y_pins[0] - r.Cnt_e - HALF_CUT) >= n_top and r.snap(y_pins[0] + HP + r.Gat_b) <= r.snap(y_enb - HL),
         "the pin track misses the stack's gap")

    def pin(net, x0, reach=None):
        half = r.snap(T.via1_pad[0] / 2)
        pad = r.snap(T.via1_pad[1] / 2)
        x_lo, x_hi = r.snap(x0 - half), r.snap(x0 + half)
        if reach is not None:
            x_lo, x_hi = min(x_lo, reach), max(x_hi, reach)
        cell.pin_box(net, "Metal1", x_lo, r.snap(y_pins[0] - pad), x_hi, r.snap(y_pins[1] + pad),
                     label_at=(x0, y_pins[0]))

    # A on the first site, its pad on IA's line
    x_a = sites[0]
    need(r.snap(x_a - HP) >= T.poly_edge, "A's pad crosses the cell edge")
    w.pc(x_a, y_pins[0])
    # the pad runs on to IA's line at its full height, so that no notch is left between
    cell.box("GatPoly", x_a, r.snap(y_pins[0] - HP), x("IA"), r.snap(y_pins[0] + HP))
    pin("A", x_a)

    # Z on the site nearest its strap
    x_z = min(sites, key=lambda s: (abs(s - xz), s))
    pin("Z", x_z, reach=xz)

    # EN on the last site whose pad keeps Gat.b to en_bar's, its pad on the bridge
    x_en = max(s for s in sites if r.snap(s + HP + r.Gat_b) <= r.snap(x_enb - HP))
    need(x_en >= r.snap(x("ME2") - HL), "EN's pad is off the bridge")
    w.pc(x_en, y_pins[0])
    pin("EN", x_en)


def build(name="jw_tbuf_2"):
    c = CELLS[name]
    plan = Spread(columns(c), LEAST)
    width = r.snap(plan.x[-1] + T.activ_edge + r.Cnt_a / 2 + r.Cnt_c)
    sites = -(-round(width / r.GRID) // round(T.site_w / r.GRID))
    if c.sites != sites:
        raise ValueError(f"{name}: drawn {sites} sites, the circuit says {c.sites}")
    cell = Cell(name, sites * T.site_w)
    cell.frame()
    plan.draw(cell)
    route(cell, plan)
    return cell


if __name__ == "__main__":
    import sys
    build(sys.argv[1]).write(sys.argv[2])
