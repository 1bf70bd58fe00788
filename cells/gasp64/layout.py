"""Layout of the 6/4 GasP stages."""

from jetway import rules as r
from jetway.draw import Cell
from jetway.strips import (BESIDE, CAP, CUT_LANE, HALF_CUT, LANE_PITCH, POLY_PAD, Column as C, Gate as G, Node as N,
                           Plan, Router, hline, vline)
from jetway.template import T

from .circuit import CELLS

HW = r.snap(r.M1_a / 2)
HP = r.snap(POLY_PAD / 2)
HL = r.snap(r.L_MIN / 2)


def nor_stack(c):
    """The NOR's PMOS from VDD to go, and for each the NMOS with the same gate."""
    pmos = {d.s: d for d in c.devices if d.name.startswith("MNP")}
    stack, node = [], "VDD"
    while node in pmos:
        stack.append(pmos[node])
        node = pmos[node].d
    if node != "go" or len(stack) != 3:
        raise ValueError(f"{c.name}: the NOR's PMOS do not run in series from VDD to go")
    nmos = {d.g: d for d in c.devices if d.name in ("MN1", "MN2", "MN3")}
    return [(nmos[p.g], p) for p in stack]


def columns(c, form):
    def g(device, name=None, fingers=1, pads=False):
        d = c.device(device)
        return G(d.g, r.snap(d.w / fingers), d.l, name or device, pads)

    (n1, p1), (n2, p2), (n3, p3) = nor_stack(c)
    return [
        # I1 and the pred drivers
        C(N("pred_bar", "I1.dn"), N("pred_bar", "I1.dp")),
        C(g("MI1N", "I1", pads=True), g("MI1P", "I1.p", pads=True)),
        C(N("VSS"), N("VDD", cuts=1)),
        C(g("MD")),
        C(N("pred", "MD.d"), N("pred", "MKH.d")),
        C(None, g("MKH2")),
    ] + ([
        C(N("VSS")),
        C(None, N("keep_high", cuts=-1)),
        C(g("MMC")),
        C(None, g("MKH1")),
        C(N("pred", "MMC.d")),
        C(None, N("VDD", cuts=1)),
        C(N("VSS")),
    ] if form == "e" else [
        # MMC pulls pred up beside a jumper down to the low lane; MCI shares its VDD
        C(None, N("keep_high", cuts=-1)),
        C(None, g("MKH1")),
        C(None, N("VDD", cuts=1)),
        C(None, N("pred", "MMC.d", cuts=1)),
        C(None, g("MMC")),
        C(N("VSS"), N("VDD", cuts=1)),
        C(g("MMCIN", "MCI"), g("MMCIP", "MCI.p")),
        C(N("mc_bar", "MCI.dn", cuts=1), N("mc_bar", "MCI.dp", cuts=1)),
        C(N("VSS"), N("VDD", cuts=1)),
    ]) + [
        # the NOR
        C(g(n1.name, "NOR.1", pads=True), g(p1.name, "NOR.1p")),
        C(N("go", "NOR.d1"), N(p1.d, cuts=-1)),
        C(g(n2.name, "NOR.2"), g(p2.name, "NOR.2p")),
        C(N("VSS"), N(p2.d, cuts=-1)),
        C(g(n3.name, "NOR.3"), g(p3.name, "NOR.3p")),
        C(N("go", "NOR.d2", cuts=1), N("go", "NOR.dp", cuts=1)),
        # I2 in two fingers
        C(N("VSS"), N("VDD", cuts=1)),
        C(g("MI2N", "I2", 2, pads=True), g("MI2P", "I2.p", 2, pads=True)),
        C(N("go_bar", "I2.dn", cuts=1), N("go_bar", "I2.dp", cuts=1)),
        C(g("MI2N", "I2.2", 2), g("MI2P", "I2.2p", 2)),
        # I3 in two fingers, I4
        C(N("VSS"), N("VDD", cuts=1)),
        C(g("MI3N", "I3.1", 2), g("MI3P", "I3.1p", 2)),
        C(N("fire", "I3.dn", cuts=1), N("fire", "I3.dp", cuts=1)),
        C(g("MI3N", "I3.2", 2), g("MI3P", "I3.2p", 2)),
        C(N("VSS"), N("VDD", cuts=1)),
        C(g("MI4N", "I4", pads=True), g("MI4P", "I4.p", pads=True)),
        C(N("fire_bar", "I4.dn", cuts=1), N("fire_bar", "I4.dp", cuts=1)),
        # the succ drivers and KI
        C(N("VSS")),
        C(g("MKL1")),
        C(N("keep_low", cuts=-1)),
        C(None, N("VDD", cuts=1)),
        C(g("MKL2")),
        C(None, g("MP")),
        C(N("succ", "MKL.d"), N("succ", "MP.d")),
        C(N("VSS"), N("VDD", cuts=1)),
        C(g("MKIN", "KI", pads=True), g("MKIP", "KI.p", pads=True)),
        C(N("succ_bar", "KI.dn"), N("succ_bar", "KI.dp")),
    ]


def route(cell, plan, form):
    w = Router(cell, plan)
    x, cut = w.x, w.cut
    y_low = T.track_y[1]
    y_fire = r.snap(y_low + CUT_LANE)
    y_pb = r.snap(y_fire + HL + r.Gat_b + HP)
    y_go = r.snap(y_pb + HL + r.Gat_b + HP)
    y_top = T.track_y[5]
    y_gbt = r.snap(y_top - HW - r.M1_b - CAP)
    sites = T.m2_track_x(cell.width)

    def site_near(x0):
        return min(sites, key=lambda s: (abs(s - x0), s))

    # pred_bar: I1's drains strapped at the left edge
    vline(cell, "Metal1", x("I1.dn"), cut("I1.dn")[1], cut("I1.dp")[3])

    # pred: MD and MKH2 strapped, on to I1's gate and MMC's drain along the low lane
    xp = x("MD.d")
    if xp != x("MKH.d"):
        raise ValueError(f"{cell.name}: MD and MKH2 drains do not line up")
    vline(cell, "Metal1", xp, cut("MD.d")[1], cut("MKH.d")[3])
    w.gate_to("I1", y_fire)
    w.pc(x("I1"), y_fire, "y")
    w.m1h(y_fire, x("I1"), xp)
    if form == "e":
        w.m1h(y_low, xp, x("MMC.d"))
        w.stub("MMC.d", y_low)
        w.pin("pred", site_near(x("MMC.d") - T.site_w / 2), y_low, reach=x("MMC.d"))
    else:
        # MMC's drain reaches the low lane through a jumper left of it, under the lanes
        xjp = r.snap(x("MKH1") + w.gate("MKH1").l / 2 + r.Gat_b + HP)
        y_jp = r.snap(y_go + CUT_LANE)
        w.m1h(y_low, xp, xjp)
        w.pc(xjp, y_low, "y")
        w.polyv(xjp, y_low, y_jp)
        w.pc(xjp, y_jp, "y")
        w.stub("MMC.d", y_jp)
        w.m1h(y_jp, xjp, x("MMC.d"))
        w.pin("pred", site_near(xjp - T.site_w / 2), y_low, reach=xjp)

    # fire to MD: MD's gate turns under the pred strap to a contact right of it
    xf = r.snap(xp + BESIDE)
    w.gate_to("MD", y_fire)
    w.polyh(y_fire, r.snap(x("MD") - HL), r.snap(xf + HL))
    w.pc(xf, y_fire, "y")

    # pred_bar to MKH1: MKH1's gate turns under the pred strap to a contact left of it
    xb = r.snap(xp - BESIDE)
    w.gate_to("MKH1", y_pb)
    w.polyh(y_pb, r.snap(xb - HL), x("MKH1"))
    w.pc(xb, y_pb, "y")
    w.m1h(y_pb, x("I1.dn"), xb)
    w.pc(x("MKH1"), y_pb)
    w.m1h(y_pb, x("MKH1"), x("NOR.2"))
    w.gate_to("NOR.2", y_pb)
    w.pc(x("NOR.2"), y_pb)

    # go: MKH2 to I2's gate; NOR's drains join on the low lane and at the go lane
    w.gate_to("MKH2", y_go)
    w.pc(x("MKH2"), y_go)
    w.m1h(y_go, x("MKH2"), x("I2"))
    w.stub("NOR.dp", y_go)
    w.gate_to("I2", y_go)
    w.pc(x("I2"), y_go, "y")
    # join I2's fingers between the rows
    w.polyh(y_pb, x("I2"), x("I2.2"))
    w.gate_to("I2", y_pb)
    w.gate_to("I2.2", y_pb)
    w.stub("NOR.d1", y_low)
    w.stub("NOR.d2", y_low)
    w.m1h(y_low, x("NOR.d1"), x("I2"))
    w.pc(x("I2"), y_low, "y")
    w.gate_to("I2", y_low)

    # mc: the other mc gate bridges to the NOR's mc gate on poly; the pin sits on the bridge
    first = "MMC" if form == "e" else "MCI"
    left = "MMC.d" if form == "e" else "MCI.dn"
    xm = site_near(x("NOR.1") - HP)
    y_bridge = r.snap(y_low - HP + HL)
    w.gate_to(first, y_bridge)
    w.polyh(y_bridge, r.snap(x(first) - HL), x("NOR.1"))
    w.gate_to("NOR.1", y_bridge)
    w.pc(xm, y_low)
    # fill the pad's gap to NOR.1's poly, which is under Gat.b whenever the channel is short
    hline(cell, "GatPoly", y_low, xm, x("NOR.1"), POLY_PAD)
    w.pin("mc", xm, y_low)
    hline(cell, "Metal1", y_low, r.snap(x(left) + HALF_CUT + r.M1_b), r.snap(x("NOR.d1") - HALF_CUT - r.M1_b))

    if form == "f":
        # mc_bar: MCI's drains to MMC's gate, low through its poly and high beside the pred drain
        y_mt = r.snap(y_go + LANE_PITCH)
        xmt = r.snap(x("MMC.d") + HALF_CUT + r.M1_b + CAP)
        w.stub("MCI.dn", y_low)
        w.m1h(y_low, x("MMC"), x("MCI.dn"))
        w.gate_to("MMC", y_low)
        w.pc(x("MMC"), y_low, "y")
        w.stub("MCI.dp", y_mt)
        w.m1h(y_mt, xmt, x("MCI.dp"))
        w.polyh(y_mt, x("MMC"), xmt)
        w.pc(xmt, y_mt)

    # fire: from MD on the fire lane to I3's drain; I3's drains to I4's gate on the low and top lanes
    w.m1h(y_fire, xf, x("I3.dn"))
    w.stub("I3.dn", y_fire)
    w.m1h(y_low, x("I3.dn"), x("I4"))
    w.gate_to("I4", y_low)
    w.pc(x("I4"), y_low, "y")
    w.stub("I3.dp", y_top)
    w.m1h(y_top, x("I3.dp"), x("I4"))
    w.m1v(x("I4"), y_gbt, y_top)
    w.gate_to("I4", y_gbt)
    w.pc(x("I4"), y_gbt, "y")
    # the fire pin on the site nearest I4 whose pad keeps M1.b to I4's pmos drain; the top lane as tall as
    # the pad from I3 to I4, so that the pad leaves no notch wherever it lands
    hline(cell, "Metal1", y_top, x("I3.dp"), x("I4"), T.via1_pad[1])
    room = r.snap(x("I4.dp") - HALF_CUT - r.M1_b - T.via1_pad[0] / 2)
    w.pin("fire", min((s for s in sites if s <= room), key=lambda s: (abs(s - x("I4")), s)), y_top)

    # go_bar: I2's drains to I3's first gate; the two gates joined on poly
    x31 = min(x("I3.1"), r.snap(x("I3.dn") - BESIDE))
    w.stub("I2.dn", y_low)
    w.m1h(y_low, x("I2.dn"), x31)
    w.gate_to("I3.1", y_low)
    w.polyh(y_low, x31, x("I3.1"))
    w.pc(x31, y_low, "y")
    w.stub("I2.dp", y_gbt)
    w.m1h(y_gbt, x("I2.dp"), x("I3.1"))
    w.gate_to("I3.1", y_gbt)
    w.pc(x("I3.1"), y_gbt, "y")
    w.polyh(y_pb, x("I3.1"), x("I3.2"))
    w.gate_to("I3.1", y_pb)
    w.gate_to("I3.2", y_pb)

    # go_bar on to MKL2, from a contact on I3's second gate
    xg = r.snap(x("I3.dn") + BESIDE)
    w.gate_to("I3.2", y_fire)
    w.pc(xg, y_fire, "y")
    w.polyh(y_fire, x("I3.2"), xg)
    w.m1h(y_fire, xg, x("MKL2"))
    w.gate_to("MKL2", y_fire)
    w.pc(x("MKL2"), y_fire)

    # fire_bar: I4's drains to a jumper beside them, on to MP's gate over the keepers
    xj = max(x("I4.dn"), r.snap(x("I4") + 2 * HP + r.Gat_b), r.snap(x("I4") + w.gate("I4").l / 2 + r.Gat_b + HP))
    y_fb = y_go
    # strap the drains to the jumper, which a short I4 leaves right of the drain column
    w.stub("I4.dn", y_low)
    w.m1h(y_low, x("I4.dn"), xj)
    w.pc(xj, y_low, "y")
    w.stub("I4.dp", y_fb)
    w.m1h(y_fb, x("I4.dp"), xj)
    w.pc(xj, y_fb, "y")
    w.polyv(xj, y_low, y_fb)
    w.polyh(y_fb, xj, r.snap(x("MP") + HL))
    w.gate_to("MP", y_fb)

    # succ_bar: KI's drains strapped at the right edge, to MKL1's gate turned under the succ strap
    xs = x("MKL.d")
    vline(cell, "Metal1", xs, cut("MKL.d")[1], cut("MP.d")[3])
    vline(cell, "Metal1", x("KI.dn"), cut("KI.dn")[1], cut("KI.dp")[3])
    xk = r.snap(xs + BESIDE)
    w.gate_to("MKL1", y_pb)
    w.polyh(y_pb, x("MKL1"), r.snap(xk + HL))
    w.pc(xk, y_pb, "y")
    w.m1h(y_pb, xk, x("KI.dn"))

    # succ: the strap to KI's gate, and back along the pred_bar lane to the NOR
    xq = r.snap(x("KI.dn") - BESIDE)
    w.m1h(y_fire, xs, xq)
    w.gate_to("KI", y_fire)
    w.polyh(y_fire, xq, x("KI"))
    w.pc(xq, y_fire, "y")
    w.m1h(y_pb, x("NOR.3"), xs)
    w.gate_to("NOR.3", y_pb)
    w.pc(x("NOR.3"), y_pb)
    w.pin("succ", site_near(xs - T.site_w / 2), T.track_y[3], reach=xs)


def build(name):
    c = CELLS[name]
    plan = Plan(columns(c, name[-1]))
    width = r.snap(plan.x[-1] + T.activ_edge + r.Cnt_a / 2 + r.Cnt_c)
    sites = -(-round(width / r.GRID) // round(T.site_w / r.GRID))
    if c.sites != sites:
        raise ValueError(f"{name}: drawn {sites} sites, the circuit says {c.sites}")
    cell = Cell(name, sites * T.site_w)
    cell.frame()
    plan.draw(cell)
    route(cell, plan, name[-1])
    return cell


if __name__ == "__main__":
    import sys
    build(sys.argv[1]).write(sys.argv[2])
