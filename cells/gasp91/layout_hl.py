"""Layout of the 9/1 GasP stage jw_gasp91_hl."""

import math

from jetway import rules as r
from jetway.draw import Cell
from jetway.strips import (BESIDE, CAP, CUT_REGION, HALF_CUT, LANE_PITCH, N_CUT_LOW, POLY_PAD, Column as C, Gate as G,
                           Node as N, Router, Spread, vline)
from jetway.template import T

from .circuit import CELLS

HW = r.snap(r.M1_a / 2)
HP = r.snap(POLY_PAD / 2)
HL = r.snap(r.L_MIN / 2)

# a poly jumper beside a contact column: its pad keeps Gat.d and its contact Cnt.e from the column's Activ
JUMP = r.snap(max(CUT_REGION + r.Gat_d + HP, CUT_REGION + r.Cnt_e + HALF_CUT))
# a jumper's contact, capped along y, level with a supply column's Metal1 capped along x
JUMP_SUPPLY = r.snap(max(JUMP, HALF_CUT + r.M1_b + CAP))
# a gate contact, capped along x, level with a contact column's Metal1
PAD_BESIDE = r.snap(CAP + r.M1_b + HW)

# a jumper's contacts, level with the single contacts of the strips
YN = r.snap(N_CUT_LOW + HALF_CUT)
YP = r.snap(T.p_top - r.Cnt_c - HALF_CUT)

# fingers drawn per device; the rest take one
FINGERS = {"MD1": 2, "MD2": 2, "MI6N": 2, "MI6P": 2, "MF": 2}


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
        # G4 at the left edge, its pmos output at the edge
        C(N("VSS", cuts=1), N("pred_4", "G4.dp", cuts=1)),
        C(g("MG4NA", "G4.A"), g("MG4PA", "G4.Ap")),
        C(N("pred_4", "G4.dn", cuts=1), N("g4_stack", cuts=-1)),
        C(g("MG4NB", "G4.B"), g("MG4PB", "G4.Bp")),
        C(N("VSS", "G4.sn", cuts=1), N("VDD", "G4.sp", cuts=1)),
        # I3, I2 and I1, outputs on the left
        C(N("pred_3", "I3.dn", cuts=1), N("pred_3", "I3.dp", cuts=1)),
        C(g("MI3N", "I3"), g("MI3P", "I3.p")),
        C(N("VSS", "I3.sn", cuts=1), N("VDD", "I3.sp", cuts=1)),
        C(N("pred_2", "I2.dn", cuts=1), N("pred_2", "I2.dp", cuts=1)),
        C(g("MI2N", "I2"), g("MI2P", "I2.p")),
        C(N("VSS", "I2.sn", cuts=1), N("VDD", "I2.sp", cuts=1)),
        C(N("pred_1", "I1.dn", cuts=1), N("pred_1", "I1.dp", cuts=1)),
        C(g("MI1N", "I1"), g("MI1P", "I1.p")),
        C(N("VSS", "I1.sn", cuts=1), N("VDD", "I1.sp", cuts=1)),
        # MMC under MKP1, the drain pair under MKP2 and MKP3
        C(g("MMC", "MMC"), g("MKP1", "KP1")),
        C(N("pred", "MD.a", cuts=1), N("keep_pred_1", cuts=-1)),
        C(g("MD1", "MD1.1"), None),
        C(N("drain", "MD.d1", cuts=1), None),
        C(g("MD2", "MD2.1"), g("MKP2", "KP2")),
        C(N("VSS", "MD.s", cuts=1), N("keep_pred_2", cuts=-1)),
        C(g("MD2", "MD2.2"), g("MKP3", "KP3")),
        C(N("drain", "MD.d2", cuts=1), None),
        C(g("MD1", "MD1.2"), None),
        C(N("pred", "MD.b", cuts=1), N("pred", "KP.d", cuts=1)),
        # the NAND, output on the left
        C(N("go_bar", "AND.dn", cuts=1), N("VDD", "AND.sq", cuts=1)),
        C(g("MANDNA", "AND.A"), g("MANDPA", "AND.Ap")),
        C(N("and_stack", cuts=-1), N("go_bar", "AND.dp", cuts=1)),
        C(g("MANDNB", "AND.B"), g("MANDPB", "AND.Bp")),
        C(N("VSS", "AND.s", cuts=1), N("VDD", "AND.sp", cuts=1)),
        # I6 in two fingers on the NAND's supplies, then I7
        C(g("MI6N", "I6.1"), g("MI6P", "I6.1p")),
        C(N("fire", "I6.d", cuts=1), N("fire", "I6.dp", cuts=1)),
        C(g("MI6N", "I6.2"), g("MI6P", "I6.2p")),
        C(N("VSS", cuts=1), N("VDD", cuts=1)),
        C(g("MI7N", "I7"), g("MI7P", "I7.p")),
        C(N("fire_bar", "I7.d", cuts=1), N("fire_bar", "I7.dp", cuts=1)),
        # I8, then MF under the succ keeper
        C(N("VSS", "I8.s", cuts=1), N("VDD", cuts=1)),
        C(g("MI8N", "I8"), g("MI8P", "I8.p")),
        C(N("fill", "I8.d", cuts=1), N("fill", "I8.dp", cuts=1)),
        C(N("VSS", "MF.s1", cuts=1), N("succ", "KS.d", cuts=1)),
        C(g("MF", "MF.1"), g("MKS2", "KS2")),
        C(N("succ", "MF.d", cuts=1), N("keep_succ", cuts=-1)),
        C(g("MF", "MF.2"), g("MKS1", "KS1")),
        # KI at the right edge on MF's supplies
        C(N("VSS", "MF.s2", cuts=1), N("VDD", "KS.s", cuts=1)),
        C(g("MKIN", "KI"), g("MKIP", "KI.p")),
        C(N("succ_bar", "KI.dn"), N("succ_bar", "KI.dp")),
    ]


# room the wires need beyond the strips' spacing
LEAST = {
    # A's contact beside the pred_4 strap, B's beside G4's nmos output
    "G4.A": ("G4.dp", PAD_BESIDE),
    "G4.B": ("G4.dn", BESIDE),
    # mc's contact, then the pred_3 jumper
    "I3.dn": ("G4.sn", r.snap(JUMP + HP + r.Gat_b + HL + JUMP)),
    # the pred_2 jumper
    "I2.dn": ("I3.sn", r.snap(JUMP_SUPPLY + JUMP)),
    "I1": ("I1.dn", PAD_BESIDE),
    # the pred jumper
    "AND.dn": ("MD.b", r.snap(JUMP + JUMP)),
    # I6's low contact clear of the NAND's tall source
    "I6.1": ("AND.s", JUMP),
    "I6.d": ("I6.1", BESIDE),
    # the fire_bar and fill jumpers
    "I8.s": ("I7.d", r.snap(JUMP + JUMP_SUPPLY)),
    "MF.s1": ("I8.d", r.snap(JUMP + JUMP_SUPPLY)),
    "KI.dn": ("KI", PAD_BESIDE),
}


class Wires(Router):
    """The router with poly jumpers and the contact levels that the strips' Activ leaves on a line."""

    def jumper(self, x, n, p):
        """A poly line beside a contact column, joined to its nmos and pmos contacts at their level."""
        self.polyv(x, r.snap(YN - HP), r.snap(YP + HP))
        for name, y in ((n, YN), (p, YP)):
            self.pc(x, y, "y")
            self.m1h(y, x, self.x(name))

    def _near(self, kind, name):
        """The y spans of the Activ in a row that lies within Cnt.e of a contact on a named item's x."""
        row = [(getattr(c, kind), x) for c, x in zip(self.plan.columns, self.plan.x) if getattr(c, kind) is not None]
        x0 = self.x(name)
        reach = r.snap(HALF_CUT + r.Cnt_e)
        spans = []
        for i, (item, x) in enumerate(row):
            if isinstance(item, G):
                a, b = row[i - 1][1], row[i + 1][1]
            elif item.cuts >= 0:
                a, b = r.snap(x - CUT_REGION), r.snap(x + CUT_REGION)
            else:
                continue
            if r.snap(a - x0) < reach and r.snap(x0 - b) < reach:
                spans.append(self.plan.span(kind, item))
        return spans

    def span(self, kind, name):
        return self.plan.span(kind, next(getattr(c, kind) for c in self.plan.columns
                                         if getattr(c, kind) is not None and getattr(c, kind).name == name))

    def over(self, name):
        """The lowest contact level on a line at a named item, clear of the nmos Activ around it."""
        return r.snap(max(y1 for _, y1 in self._near("n", name)) + r.Cnt_e + HALF_CUT)

    def under(self, name):
        """The highest contact level on a line at a named item, clear of the pmos Activ around it."""
        return r.snap(min(y0 for y0, _ in self._near("p", name)) - r.Cnt_e - HALF_CUT)


def route(cell, plan):
    w = Wires(cell, plan)
    x, over, under = w.x, w.over, w.under

    def need(ok, what):
        if not ok:
            raise ValueError(f"{cell.name}: {what}")

    # lay the lanes one pitch apart, the first clear of B's contact and level with NB's
    y0 = T.track_y[1]
    y1 = max(r.snap(over("G4.B") + CAP + r.M1_b + HW), over("AND.B"))
    y2 = r.snap(y1 + LANE_PITCH)
    y3 = r.snap(y2 + LANE_PITCH)
    y4 = r.snap(y3 + LANE_PITCH)
    for name in ("I1", "I2", "I7", "I6.1"):
        need(over(name) <= y0, f"{name}'s nmos is too wide for a contact on the low lane")
    for name in ("I1.p", "I2.p", "KI.p"):
        need(under(name) >= y4, f"{name} is too wide for a contact on the top lane")
    need(under("G4.Ap") >= y2, "G4's pmos is too wide for A's contact on the pred_3 lane")
    need(over("MD.s") <= y1, "the drain pair is too wide for its contact on the pred_4 lane")
    need(min(under("I6.1p"), under("I7.p")) >= r.snap(y2 + HW + r.M1_b + CAP),
         "I6's or I7's pmos is too wide for a contact over the succ lane")

    # strap pred_4 down the edge, over A to the nmos output
    vline(cell, "Metal1", x("G4.dp"), r.snap(y1 - HW), w.cut("G4.dp")[3])
    w.stub("G4.dn", y1)
    w.m1h(y1, x("G4.dp"), x("AND.B"))
    # bridge MD2's fingers over their source
    y_bridge = r.snap(w.span("n", "MD.s")[1] + r.Gat_d + HL)
    for gate in ("MD2.1", "MD2.2"):
        w.gate_to(gate, y_bridge)
    w.polyh(y_bridge, x("MD2.1"), x("MD2.2"))
    w.pc(x("MD.s"), y1)
    w.pc(x("AND.B"), y1)

    # join I3's drains with a jumper, on y2 to A
    x_j3 = r.snap(x("I3.dn") - JUMP)
    w.jumper(x_j3, "I3.dn", "I3.dp")
    w.pc(x_j3, y2)
    w.pc(x("G4.A"), y2)
    w.m1h(y2, x("G4.A"), x_j3)

    # mc: B's contact for the pin; B's poly turns over G4's supplies so that mc rides above pred_3
    w.pc(x("G4.B"), over("G4.B"), "y")
    x_mc = r.snap(x("G4.sn") + JUMP)
    y_turn = r.snap(w.span("p", "G4.sp")[0] - r.Gat_d - HL)
    w.polyh(y_turn, x("G4.B"), r.snap(x_mc + HL))
    w.polyv(x_mc, y_turn, y4)
    w.pc(x_mc, y4)
    w.m1h(y4, x_mc, x("I3"))
    w.m1v(x("I3"), y2, y4)
    w.m1h(y2, x("I3"), x("MMC"))
    w.pc(x("MMC"), y2)
    # join MMC's line to MKP1
    _, _, y_mmc = plan.polys["MMC"]
    _, y_kp1, _ = plan.polys["KP1"]
    w.polyv(x("MMC"), y_mmc, y_kp1)

    # join I2's drains with a jumper, bridged to I3
    x_j2 = r.snap(x("I2.dn") - JUMP)
    w.jumper(x_j2, "I2.dn", "I2.dp")
    w.polyh(y1, x("I3"), x_j2)

    # pred_1: I1's drains to I2, on y3 to MKP2
    w.stub("I1.dn", y0)
    w.m1h(y0, x("I2"), x("I1.dn"))
    w.pc(x("I2"), y0)
    w.stub("I1.dp", y4)
    w.m1h(y4, x("I2"), x("I1.dp"))
    w.pc(x("I2"), y4)
    w.pc(x("I2"), y3)
    w.m1h(y3, x("I2"), x("KP2"))
    # one pad under both upper contacts, which lie too close for two
    cell.box("GatPoly", r.snap(x("I2") - HP), r.snap(y3 - HP), r.snap(x("I2") + HP), r.snap(y4 + HP))
    w.gate_to("KP2", y3)
    w.pc(x("KP2"), y3)

    # pred: the pair's left end on y0 to I1, its right end by a jumper and the keeper's drain on y4
    w.stub("MD.a", y0)
    w.m1h(y0, x("I1"), x("MD.a"))
    w.pc(x("I1"), y0)
    x_jp = r.snap(x("MD.b") + JUMP)
    w.polyv(x_jp, r.snap(YN - HP), r.snap(y4 + HP))
    w.pc(x_jp, YN, "y")
    w.m1h(YN, x("MD.b"), x_jp)
    w.pc(x_jp, y4)
    w.stub("KP.d", y4)
    w.m1h(y4, x("I1"), x_jp)
    w.pc(x("I1"), y4)

    # join the pair's drains on y0
    w.stub("MD.d1", y0)
    w.stub("MD.d2", y0)
    w.m1h(y0, x("MD.d1"), x("MD.d2"))

    # succ: NA, MD1's right finger and MKP3 on y3, MD1's left finger on y2
    for gate, y in (("MD1.1", y2), ("KP3", y3), ("MD1.2", y3), ("AND.A", y3)):
        w.gate_to(gate, y)
        w.pc(x(gate), y)
    w.m1h(y3, x("KP3"), x("AND.A"))
    w.m1v(x("KP3"), y2, y3)
    w.m1h(y2, x("MD1.1"), x("KP3"))

    # go_bar: the NAND's drains to I6's first finger
    w.stub("AND.dn", y0)
    w.m1h(y0, x("AND.dn"), x("I6.1"))
    w.pc(x("I6.1"), y0, "y")
    w.stub("AND.dp", y4)
    w.m1h(y4, x("AND.dp"), x("I6.1"))
    w.m1v(x("I6.1"), under("I6.1p"), y4)
    w.pc(x("I6.1"), under("I6.1p"), "y")
    w.polyh(y2, x("I6.1"), x("I6.2"))

    # fire: I6's drains to I7, on y4 and y3 to MKS2
    w.stub("I6.d", y0)
    w.m1h(y0, x("I6.d"), x("I7"))
    w.pc(x("I7"), y0)
    w.stub("I6.dp", y4)
    w.m1h(y4, x("I6.dp"), x("I8.d"))
    w.m1v(x("I8.d"), y3, y4)
    w.m1h(y3, x("I8.d"), x("KS2"))
    w.m1v(x("I7"), under("I7.p"), y4)
    w.pc(x("I7"), under("I7.p"), "y")
    w.gate_to("KS2", y3)
    w.pc(x("KS2"), y3)

    # fire_bar and fill: jumpers beside the outputs, bridged to I8 and MF
    for out, gate in (("I7.d", "I8"), ("I8.d", "MF.1")):
        xj = r.snap(x(out) + JUMP)
        w.jumper(xj, out, out + "p")
        w.gate_to(gate, y1)
        w.polyh(y1, xj, x(gate))
    w.gate_to("MF.2", y1)
    w.polyh(y1, x("MF.1"), x("MF.2"))

    # succ: on y2 to MF's drain and KI, the keeper's drain on y4 to KI
    w.m1v(x("AND.A"), y2, y3)
    w.m1h(y2, x("AND.A"), x("KI"))
    w.stub("MF.d", y2)
    w.pc(x("KI"), y2)
    w.stub("KS.d", y4)
    w.m1h(y4, x("KS.d"), x("KI"))
    w.pc(x("KI"), y4)

    # succ_bar: KI's drains strapped at the edge, on y3 to MKS1
    w.strap("KI.dn", "KI.dp")
    w.m1h(y3, x("KS1"), x("KI.dn"))
    w.gate_to("KS1", y3)
    w.pc(x("KS1"), y3)

    # place the pins on the 6/4 stage's tracks
    sites = T.m2_track_x(cell.width)
    half = r.snap(T.via1_pad[0] / 2)

    def site_near(x0):
        return min(sites, key=lambda s: (abs(s - x0), s))

    w.pin("pred", site_near(x("I1.sn")), y0, reach=x("I1.sn"))
    # mc on the first site clear of G4's nmos output
    w.pin("mc", min(s for s in sites if s - half >= x("G4.dn") + HW + r.M1_b), y0, reach=x("G4.B"))
    need(abs(T.track_y[3] - y2) <= T.via1_pad[1] / 2 + HW, "the succ lane misses the succ track")
    w.pin("succ", site_near(x("I7")), T.track_y[3])
    # fire on the first site clear of go_bar's contact, filled down to y4 so that no notch is left
    x_fire = min(s for s in sites if s - half >= x("I6.1") + CAP + r.M1_b)
    w.pin("fire", x_fire, T.track_y[5], reach=x("I6.d"))
    cell.box("Metal1", min(r.snap(x_fire - half), x("I6.d")), r.snap(y4 - HW), r.snap(x_fire + half), T.track_y[5])


def build(name):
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
