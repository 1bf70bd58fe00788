"""Layout of the 2:1 muxes."""

import math

from jetway import rules as r
from jetway.draw import Cell
from jetway.strips import (BESIDE, CUT_PITCH, HALF_CUT, LANE_PITCH, N_CUT_LOW, POLY_PAD, Column as C, Gate as G,
                           Node as N, Router, Spread)
from jetway.template import T

from .circuit import CELLS

HW = r.snap(r.M1_a / 2)
HP = r.snap(POLY_PAD / 2)
HL = r.snap(r.L_MIN / 2)
PADS = r.snap(POLY_PAD + r.Gat_b)
HALF_PIN = r.snap(T.via1_pad[0] / 2)
HALF_PIN_Y = r.snap(T.via1_pad[1] / 2)

# output inverter fingers per cell
FINGERS = {"jw_mux2_1": 1, "jw_mux2_2": 2}

# the lanes: x_bar under and over the MS0 and A0 devices, s_bar level with MS0's nmos gate contact,
# the data pins between, S over them and x_bar's upper lane over S
Y_XL = r.snap(N_CUT_LOW + r.Cnt_a + r.M1_c1 + r.M1_b + HW)
Y_PIN = T.track_y[3]
Y_S = T.track_y[4]
Y_XH = r.snap(Y_S + LANE_PITCH)
Y_X = T.track_y[0]


def cuts_under(y):
    """The most nmos contacts, from the rail, whose Metal1 keeps M1.b under a wire at y."""
    room = y - HW - r.M1_b - r.M1_c1 - N_CUT_LOW - r.Cnt_a
    return int(math.floor(round(room / CUT_PITCH, 6))) + 1


def cuts_over(y):
    """The most pmos contacts, from the rail, whose Metal1 keeps M1.b over a wire at y."""
    room = T.p_top - r.Cnt_c - r.M1_c1 - r.Cnt_a - (y + HW + r.M1_b)
    return int(math.floor(round(room / CUT_PITCH, 6))) + 1


def s_bar_lane(c):
    """The s_bar lane: the lowest contact on MS0's nmos gate, clear of its Activ."""
    return r.snap(T.n_bot + c.device("MS0N").w + r.Cnt_e + HALF_CUT)


def site_from(x):
    """The first site centre at or right of x."""
    j = math.ceil(round(x / T.site_w - 1 / 2, 6))
    return r.snap((j + 1 / 2) * T.site_w)


def columns(c):
    fingers = FINGERS[c.name]

    def g(device, name):
        d = c.device(device)
        drawn = fingers if device.startswith("MIX") else 1
        return G(d.g, r.snap(d.w / drawn), d.l, name)

    for d in c.devices:
        drawn = fingers if d.name.startswith("MIX") else 1
        room = T.wn_max if d.kind == "nmos" else T.wp_max
        if math.ceil(round(d.w / room, 9)) > drawn or d.w / drawn < r.Act_a - 1e-9:
            raise ValueError(f"{c.name}: {d.name} of {d.w} um does not fit {drawn} finger(s)")
    y_sb = s_bar_lane(c)
    rail_n, rail_p = cuts_under(Y_XL), cuts_over(Y_XH)
    # start with IX and its X strap
    if fingers == 1:
        output = [C(N("X", "X.n"), N("X", "X.p")),
                  C(g("MIXN", "IX"), g("MIXP", "IX.p"))]
    else:
        # put the second finger beside x_bar's wire, the first on the edge's supplies
        output = [C(N("VSS"), N("VDD")),
                  C(g("MIXN", "IX.1"), g("MIXP", "IX.1p")),
                  C(N("X", "X.n"), N("X", "X.p")),
                  C(g("MIXN", "IX"), g("MIXP", "IX.p"))]
    return output + [
        # cross x_bar's lanes on single contacts
        C(N("VSS", "VX.n", cuts=rail_n), N("VDD", "VX.p", cuts=rail_p)),
        # stack A0's devices, select at the rail
        C(g("MS0N", "S0"), g("MS0P", "S0.p")),
        C(N("a0_n", cuts=-1), N("a0_p", cuts=-1)),
        C(g("MA0N", "A0"), g("MA0P", "A0.p")),
        # share x_bar, its pmos contacts clear of the S lane
        C(N("x_bar", "XB.n", cuts=cuts_under(y_sb)), N("x_bar", "XB.p", cuts=cuts_over(Y_S))),
        # stack A1's devices
        C(g("MA1N", "A1"), g("MA1P", "A1.p")),
        C(N("a1_n", cuts=-1), N("a1_p", cuts=-1)),
        C(g("MS1N", "S1"), g("MS1P", "S1.p")),
        # put IS on MS1's supplies
        C(N("VSS", "V1.n", cuts=cuts_under(y_sb)), N("VDD", "V1.p", cuts=cuts_over(Y_S))),
        C(g("MISN", "IS"), g("MISP", "IS.p")),
        C(N("s_bar", "SB.n"), N("s_bar", "SB.p")),
    ]


# room the wires need beyond the strips' spacing
LEAST = {
    # x_bar's wire beside the X strap, then IX's pad beside MS0's pads
    "S0": ("X.n", r.snap(BESIDE + PADS)),
    # A1's pad beside MS1's s_bar pad
    "S1": ("A1", PADS),
    # S's contact on IS beside the s_bar strap
    "SB.n": ("IS", BESIDE),
}


def least(cols):
    """LEAST, with A0 moved right until its pad lies inside a pin on a site clear of MS0's pads."""
    first = Spread(cols, LEAST)
    x_s0 = first.at["S0"]
    inside = r.snap(HALF_PIN - HW)
    s0 = site_from(max(x_s0 + PADS + inside, x_s0 + HW + r.M1_b + HALF_PIN))
    return {**LEAST, "A0": ("S0", r.snap(max(PADS, s0 - inside - x_s0)))}


def route(cell, plan, c):
    w = Router(cell, plan)
    x = w.x
    fingers = FINGERS[c.name]

    def need(ok, what):
        if not ok:
            raise ValueError(f"{cell.name}: {what}")

    def item(name):
        return next(i for col in plan.columns for i in (col.n, col.p) if i is not None and i.name == name)

    def top(*names):
        return max(plan.span("n", item(name))[1] for name in names)

    def bottom(*names):
        return min(plan.span("p", item(name))[0] for name in names)

    y_sb = s_bar_lane(c)
    need(Y_XH <= r.snap(T.p_top - r.Cnt_c - r.Cnt_a - r.M1_c1 - r.M1_b - HW),
         "x_bar's upper lane reaches the VDD contacts")
    need(r.snap(y_sb - HW - r.M1_b) >= r.snap(Y_XL + HW), "the s_bar lane is on x_bar's lower lane")

    # x_bar: both drains on lanes round MS0 and A0 to a wire beside the X strap, IX's pad on it
    x_v = r.snap(x("X.n") + BESIDE)
    w.stub("XB.n", Y_XL)
    w.m1h(Y_XL, x_v, x("XB.n"))
    w.stub("XB.p", Y_XH)
    w.m1h(Y_XH, x_v, x("XB.p"))
    w.m1v(x_v, Y_XL, Y_XH)
    y_ix = r.snap((top("IX") + bottom("IX.p")) / 2)
    if fingers > 1:
        w.polyh(y_ix, x("IX.1"), x("IX"))
    w.polyh(y_ix, x("IX"), x_v)
    w.pc(x_v, y_ix, "y")

    # s_bar: the IS drains on a lane to MS0's nmos gate, MS1's pmos gate on a pad over S's turn
    w.strap("SB.n", "SB.p")
    w.gate_to("S0", y_sb)
    w.pc(x("S0"), y_sb)
    w.m1h(y_sb, x("S0"), x("SB.n"))
    y_turn = r.snap(top("S1", "V1.n", "IS") + r.Gat_d + HL)
    y_sb1 = r.snap(y_turn + HL + r.Gat_b + HP)
    w.gate_to("S1.p", y_sb1)
    w.pc(x("S1"), y_sb1, "y")
    w.m1v(x("S1"), y_sb, y_sb1)

    # S: MS1's nmos gate turns to IS on poly; MS0's pmos gate on the lane to IS
    w.gate_to("S1", y_turn)
    w.polyh(y_turn, x("S1"), x("IS"))
    y_s0 = r.snap(y_sb + PADS)
    need(y_s0 <= r.snap(bottom("VX.p", "S0.p") - r.Cnt_e - HALF_CUT), "MS0's pmos gate has no room for S's contact")
    w.gate_to("S0.p", y_s0)
    w.pc(x("S0"), y_s0, "y")
    w.m1v(x("S0"), y_s0, Y_S)
    w.m1h(Y_S, x("S0"), x("IS"))
    y_is = r.snap(bottom("V1.p", "IS.p") - r.Cnt_e - HALF_CUT)
    w.pc(x("IS"), y_is, "y")
    w.m1v(x("IS"), y_is, Y_S)

    # A0 and A1: pads inside their pins on neighbouring sites, each pin grown along y to M1.d
    s0 = site_from(r.snap(x("A0") - HALF_PIN + HW))
    s1 = r.snap(s0 + T.site_w)
    steps = math.ceil(round(r.M1_d / (2 * HALF_PIN) / (2 * r.GRID), 6))
    half = max(HALF_PIN_Y, r.snap(steps * r.GRID))
    need(r.snap(Y_PIN - half) >= r.snap(y_sb + HW + r.M1_b) and r.snap(Y_PIN + half) <= r.snap(Y_S - HW - r.M1_b),
         "the data pins grown to M1.d reach the s_bar or the S lane")
    for net, site in (("A0", s0), ("A1", s1)):
        need(abs(x(net) - site) <= r.snap(HALF_PIN - HW), f"{net}'s pad is outside its pin")
        w.pc(x(net), Y_PIN, "y")
        w.pin(net, site, Y_PIN, reach=x(net))
        cell.box("Metal1", r.snap(site - HALF_PIN), r.snap(Y_PIN - half), r.snap(site + HALF_PIN), r.snap(Y_PIN + half))
    need(r.snap(s0 - HALF_PIN) >= r.snap(x("S0") + HW + r.M1_b), "A0's pin is on S's contact")
    need(r.snap(s1 + HALF_PIN) <= r.snap(x("S1") - HW - r.M1_b), "A1's pin is on MS1's s_bar contact")

    # S: the pin on the lane, clear of x_bar's upper lane
    s_pin = site_from(r.snap(x("XB.p") + HW + r.M1_b + HALF_PIN))
    need(r.snap(s_pin + HALF_PIN) <= r.snap(x("SB.n") - HW - r.M1_b), "S's pin is on the s_bar strap")
    w.pin("S", s_pin, Y_S)

    # X: the drains strapped, the pin under x_bar's lanes
    w.strap("X.n", "X.p")
    sites = T.m2_track_x(cell.width)
    need(r.snap(Y_X + HALF_PIN_Y + r.M1_b) <= r.snap(Y_XL - HW), "X's pin is on x_bar's lower lane")
    w.pin("X", min(sites, key=lambda s: (abs(s - x("X.n")), s)), Y_X, reach=x("X.n"))


def build(name):
    c = CELLS[name]
    cols = columns(c)
    plan = Spread(cols, least(cols))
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
