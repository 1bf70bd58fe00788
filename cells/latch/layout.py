"""Layout of jw_latch_1."""

from jetway import rules as r
from jetway.draw import Cell
from jetway.strips import BESIDE, CAP, LANE_PITCH, POLY_PAD, Column as C, Gate as G, Node as N, Router, Spread
from jetway.template import T

from .circuit import CELLS

HP = r.snap(POLY_PAD / 2)
HL = r.snap(r.L_MIN / 2)
PADS = r.snap(POLY_PAD + r.Gat_b)
PAD_BESIDE_GATE = r.snap(HP + r.Gat_b + HL)

# stack the lanes, low to high; the fire lane lies a track over the crossing's contacts, so that D's
# pin pad keeps M1.b to it, while MTN's contact stays low, so that its pad leaves no notch under the fire bar
Y_LOW = T.track_y[1]
Y_PC = r.snap(Y_LOW + LANE_PITCH)
Y_FIRE = T.track_y[2]
Y_BAR = r.snap(Y_PC + HP + r.Gat_b + HL)
Y_FB = r.snap(Y_BAR + HL + r.Gat_b + HP)
Y_HIGH = r.snap(Y_FB + LANE_PITCH)
Y_MID = T.track_y[3]


def columns(c):
    def g(device, name):
        d = c.device(device)
        return G(d.g, d.w, d.l, name)

    return [
        # start with IE
        C(N("fire_bar", "IE.dn"), N("fire_bar", "IE.dp")),
        C(g("MIEN", "IE"), g("MIEP", "IE.p")),
        C(N("VSS"), N("VDD")),
        # share d_bar with the transmission gate
        C(g("MIDN", "ID"), g("MIDP", "ID.p")),
        C(N("d_bar", "ID.dn"), N("d_bar", "ID.dp")),
        C(g("MTN", "TG"), g("MTP", "TG.p")),
        C(N("store", "TG.dn"), N("store", "TG.dp")),
        # stack the clocked feedback
        C(g("MFN1", "FB1"), g("MFP1", "FB1.p")),
        C(N("hold_n", cuts=-1), N("hold_p", cuts=-1)),
        C(g("MFN2", "FB2"), g("MFP2", "FB2.p")),
        C(N("VSS"), N("VDD")),
        C(g("MIFN", "IF"), g("MIFP", "IF.p")),
        C(N("store_bar", "IF.dn"), N("store_bar", "IF.dp")),
        # break the diffusion for IQ
        C(N("VSS"), N("VDD")),
        C(g("MIQN", "IQ"), g("MIQP", "IQ.p")),
        C(N("Q", "IQ.dn"), N("Q", "IQ.dp")),
    ]


# room the wires need beyond the strips' spacing
LEAST = {
    # the fire contact on IE keeps M1.b to the fire_bar strap
    "IE": ("IE.dn", BESIDE),
    # the D contact and the d_bar jumper's contact sit side by side on the low lane
    "ID.dn": ("ID", PADS),
    # the jumper's pads keep Gat.b to the crossing's pads, corner to corner
    "TG": ("ID.dn", PADS),
    # MFN1's contact and the fire bar keep Gat.b to FB2's poly and its pad
    "FB2": ("FB1", PAD_BESIDE_GATE),
    # the store contacts on IF keep M1.b to the store_bar strap
    "IF.dn": ("IF", BESIDE),
}


def route(cell, plan):
    w = Router(cell, plan)
    x = w.x
    sites = T.m2_track_x(cell.width)
    px = T.via1_pad[0]

    # fire_bar: to MTP, then down to MFN1
    w.strap("IE.dn", "IE.dp")
    w.m1h(Y_FB, x("IE.dn"), x("FB1"))
    w.gate_to("TG.p", Y_FB)
    w.pc(x("TG"), Y_FB)
    w.m1v(x("FB1"), Y_PC, Y_FB)
    w.gate_to("FB1", Y_PC)
    w.pc(x("FB1"), Y_PC)

    # fire: to MTN, then under store on poly to MFP1
    w.pc(x("IE"), Y_FIRE, "y")
    w.m1h(Y_FIRE, x("IE"), x("TG"))
    w.gate_to("TG", Y_BAR)
    w.pc(x("TG"), Y_PC)
    w.polyh(Y_BAR, r.snap(x("TG") - HL), r.snap(x("FB1") + HL))
    w.gate_to("FB1.p", Y_BAR)

    # D: the pin on the last site whose pad keeps M1.b to the d_bar jumper
    w.pc(x("ID"), Y_LOW)
    room = r.snap(x("ID.dn") - CAP - r.M1_b - px / 2)
    d_site = max(s for s in sites if s <= room)
    w.pin("D", d_site, Y_LOW, reach=x("ID"))

    # d_bar: join the drains on poly, under the fire and fire_bar lanes
    w.stub("ID.dn", Y_LOW)
    w.pc(x("ID.dn"), Y_LOW)
    w.polyv(x("ID.dn"), Y_LOW, Y_HIGH)
    w.pc(x("ID.dn"), Y_HIGH)
    w.stub("ID.dp", Y_HIGH)

    # store: both drains to IF's poly, which joins them, then on poly to IQ
    w.stub("TG.dn", Y_LOW)
    w.m1h(Y_LOW, x("TG.dn"), x("IF"))
    w.pc(x("IF"), Y_LOW, "y")
    w.stub("TG.dp", Y_HIGH)
    w.m1h(Y_HIGH, x("TG.dp"), x("IF"))
    w.pc(x("IF"), Y_HIGH, "y")
    w.polyh(Y_BAR, x("IF"), x("IQ"))

    # store_bar: to FB2 on the middle track, where FB2's pad clears MFN1's pad corner to corner
    w.strap("IF.dn", "IF.dp")
    w.m1h(Y_MID, x("FB2"), x("IF.dn"))
    w.pc(x("FB2"), Y_MID, "y")

    # fire: the pin on the lane, a site right of D's
    fire_site = min(s for s in sites if s > d_site)
    if not x("IE") <= fire_site <= x("TG"):
        raise ValueError(f"{cell.name}: the fire pin at {fire_site} um is off the fire lane")
    w.pin("fire", fire_site, Y_FIRE)

    # Q: the drains strapped, the pin beside them
    w.strap("IQ.dn", "IQ.dp")
    w.pin("Q", min(sites, key=lambda s: (abs(s - x("IQ.dn")), s)), Y_MID, reach=x("IQ.dn"))


def build(name="jw_latch_1"):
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
