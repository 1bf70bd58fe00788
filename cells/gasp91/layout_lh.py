"""Layout of the 9/1 GasP stage jw_gasp91_lh."""

from jetway import rules as r
from jetway.draw import Cell
from jetway.strips import (CAP, CUT_REGION, HALF_CUT, LANE_PITCH, N_CUT_LOW, N_ROOM, POLY_PAD, Column as C,
                           Gate as G, Node as N, Router, Spread, hline)
from jetway.template import T

from .circuit import CELLS

HW = r.snap(r.M1_a / 2)
HP = r.snap(POLY_PAD / 2)
HL = r.snap(r.L_MIN / 2)
BREAK = r.snap(2 * CUT_REGION + r.Act_b)            # two contact columns side by side
JUMP_CLEAR = r.snap(CUT_REGION + r.Gat_d + HP)      # a jumper's pad clear of a contact column's Activ
JUMP_AT = r.snap(BREAK - JUMP_CLEAR)                # a jumper in a break, from the drain on its right
JUMP_PITCH = r.snap(POLY_PAD + r.Gat_b)             # two jumpers side by side
PAD_CLEAR = r.snap(CAP + r.M1_b + HALF_CUT)         # a pad's Metal1 beside another net's contact column
LOW = r.snap(N_CUT_LOW + r.Cnt_a + r.M1_b + HW)     # the lowest lane, over the supply contacts
JUMP_LOW = r.snap(T.n_bot + N_ROOM + r.Gat_d + HP)  # a jumper's lowest pad beside a least nmos drain

# fingers each device takes in the strip; the rest take one. I8 takes two whatever its width, so that
# its gate takes pads low and high round the two lanes that pass it
SPLIT = {"MD1": 2, "MD2": 2, "MANDPA": 2, "MANDPB": 2, "MF": 2, "MI7N": 2, "MI7P": 2, "MI8N": 2, "MI8P": 2}


def finger(c, device):
    """A finger's width of one device, refused where it does not fit its row."""
    d = c.device(device)
    width = r.snap(d.w / SPLIT.get(device, 1))
    room = T.wn_max if d.kind == "nmos" else T.wp_max
    if width > room:
        raise ValueError(f"{c.name}: {device} takes fingers of {width} um, over the row's {room} um")
    return width


def pad_low(w):
    """The lowest poly pad above an nmos of width w."""
    return r.snap(T.n_bot + w + r.Gat_d + HP)


def pad_high(w):
    """The highest poly pad below a pmos of width w."""
    return r.snap(T.p_top - w - r.Gat_d - HP)


def columns(c):
    def g(device, name):
        d = c.device(device)
        return G(d.g, finger(c, device), d.l, name)

    def inverter(name, drain):
        """An inverter, its drain on the left."""
        return [C(N(drain, f"{name}.dn", cuts=1), N(drain, f"{name}.dp", cuts=1)),
                C(g(f"M{name}N", name), g(f"M{name}P", f"{name}.p")),
                C(N("VSS", f"{name}.sn", cuts=1), N("VDD", f"{name}.sp", cuts=1))]

    return [
        # MCI at the left edge, then G4
        C(N("mc_bar", "MCI.dn", cuts=1), N("mc_bar", "MCI.dp", cuts=1)),
        C(g("MMCIN", "MCI"), g("MMCIP", "MCI.p")),
        C(N("VSS", "G4.s", cuts=1), N("VDD", "G4.sp", cuts=1)),
        C(g("MG4NB", "G4.B"), g("MG4PB", "G4.Bp")),
        C(N("g4_stack", cuts=-1), N("pred_4", "G4.dp", cuts=1)),
        C(g("MG4NA", "G4.A"), g("MG4PA", "G4.Ap")),
        C(N("pred_4", "G4.dn", cuts=1), N("VDD", "G4.sq", cuts=1)),
        # the pred chain
        *inverter("I3", "pred_3"),
        *inverter("I2", "pred_2"),
        *inverter("I1", "pred_1")[:2],
        # MMC and the drain pair over the pred keeper
        C(N("VSS", "KP.s", cuts=1), N("VDD", "MMC.s", cuts=1)),
        C(g("MKP1", "KP1"), g("MMC", "MMC")),
        C(N("keep_pred_1", cuts=-1), N("pred", "MD.d1", cuts=1)),
        C(None, g("MD1", "MD1.1")),
        C(g("MKP2", "KP2"), N("drain", "MD.s1", cuts=1)),
        C(N("keep_pred_2", cuts=-1), g("MD2", "MD2.1")),
        C(None, N("VDD", "MD.v", cuts=1)),
        C(None, g("MD2", "MD2.2")),
        C(None, N("drain", "MD.s2", cuts=1)),
        C(g("MKP3", "KP3"), g("MD1", "MD1.2")),
        C(N("pred", "KP.d", cuts=1), N("pred", "MD.d2", cuts=1)),
        # the NOR, its nmos under its first two pmos fingers
        C(N("VSS", "AND.s", cuts=1), N("go", "AND.dp1", cuts=1)),
        C(g("MANDNA", "AND.A"), g("MANDPA", "AND.Ap")),
        C(N("go", "AND.dn", cuts=1), N("and_stack", "AND.s1", cuts=1)),
        C(g("MANDNB", "AND.B"), g("MANDPB", "AND.Bp")),
        C(N("VSS", cuts=1), N("VDD", cuts=1)),
        C(None, g("MANDPB", "AND.B2")),
        C(None, N("and_stack", "AND.s2", cuts=1)),
        C(None, g("MANDPA", "AND.A2")),
        C(None, N("go", "AND.dp2", cuts=1)),
        # I6, its drain on the right, then I7 and I8
        C(N("VSS", "I6.sn", cuts=1), N("VDD", "I6.sp", cuts=1)),
        C(g("MI6N", "I6"), g("MI6P", "I6.p")),
        C(N("go_bar", "I6.dn", cuts=1), N("go_bar", "I6.dp", cuts=1)),
        C(N("VSS", "I7.s", cuts=1), N("VDD", cuts=1)),
        C(g("MI7N", "I7.1"), g("MI7P", "I7.1p")),
        C(N("fire", "I7.dn", cuts=1), N("fire", "I7.dp", cuts=1)),
        C(g("MI7N", "I7.2"), g("MI7P", "I7.2p")),
        C(N("VSS", "I8.s1", cuts=1), N("VDD", cuts=1)),
        C(g("MI8N", "I8.1"), g("MI8P", "I8.1p")),
        C(N("fire_bar", "I8.dn", cuts=1), N("fire_bar", "I8.dp", cuts=1)),
        C(g("MI8N", "I8.2"), g("MI8P", "I8.2p")),
        C(N("VSS", "I8.s", cuts=1), N("VDD", "MF.s1", cuts=1)),
        # MF over the succ keeper, KI at the right edge
        C(None, g("MF", "MF.1")),
        C(N("succ", "KS.d", cuts=1), None),
        C(g("MKS2", "KS2"), None),
        C(N("keep_succ", cuts=-1), N("succ", "MF.d", cuts=1)),
        C(g("MKS1", "KS1"), g("MF", "MF.2")),
        C(N("VSS", "KS.s", cuts=1), N("VDD", "MF.s2", cuts=1)),
        C(g("MKIN", "KI"), g("MKIP", "KI.p")),
        C(N("succ_bar", "KI.dn", cuts=1), N("succ_bar", "KI.dp", cuts=1)),
    ]


# room the jumpers, the mc pin and the pads need beyond the strips' spacing
LEAST = {
    # keep the mc pin clear of G4's tall supply Activ
    "G4.s": ("MCI", JUMP_CLEAR),
    # fit pred_4's and pred_3's jumpers, each clear of the Activ beside it
    "I3.dn": ("G4.dn", r.snap(2 * JUMP_CLEAR + JUMP_PITCH)),
    # keep the gate pads clear of the jumper pads before them
    "I2": ("I2.dn", r.snap(JUMP_PITCH - JUMP_AT)),
    "I1": ("I1.dn", r.snap(JUMP_PITCH - JUMP_AT)),
    # fit pred's jumper clear of the drain pair's Activ and of the NOR's go stub
    "AND.s": ("MD.d2", r.snap(JUMP_CLEAR + PAD_CLEAR + r.M1_b - HALF_CUT)),
    # fit go_bar's jumper clear of I6 and I7
    "I7.s": ("I6.dn", r.snap(2 * JUMP_CLEAR)),
    # keep I8's fire pads clear of the supply Activ and of fire_bar's stubs
    "I8.1": ("I8.s1", JUMP_CLEAR),
    "I8.dn": ("I8.1", PAD_CLEAR),
    # keep MF's fire_bar pads and MKS2's go_bar pad clear of the succ stubs
    "KS.d": ("MF.1", PAD_CLEAR),
    "MF.d": ("KS2", PAD_CLEAR),
    # keep KI's succ pad clear of the succ_bar strap
    "KI.dn": ("KI", PAD_CLEAR),
}


def route(cell, plan, c):
    w = Router(cell, plan)
    x = w.x
    sites = T.m2_track_x(cell.width)
    # stack the lanes: mc_bar and succ at G4's lowest pad, then pred_4, then the chain's links
    y_top = r.snap(T.p_top - r.Cnt_c - r.Cnt_a - r.M1_b - HW)
    y_mcb = pad_low(c.device("MG4NB").w)
    y_p4 = r.snap(y_mcb + LANE_PITCH)
    y_mid = r.snap(y_p4 + LANE_PITCH)
    y_hi = r.snap(y_mid + LANE_PITCH)
    y_pred = r.snap(y_top - LANE_PITCH)

    def jumper(x0, ys):
        """A poly line at x0 with a poly contact at each y, as wide as the contacts where two lie too
        close for Gat.b between them."""
        ys = sorted(ys)
        w.polyv(x0, ys[0], ys[-1])
        for y0, y1 in zip(ys, ys[1:]):
            if r.snap(y1 - y0) < JUMP_PITCH:
                w.polyv(x0, y0, y1, POLY_PAD)
        for y in ys:
            w.pc(x0, y)

    def site_near(x0):
        return min(sites, key=lambda s: (abs(s - x0), s))

    # mc_bar: MCI's drains strapped at the left edge, to G4's B gate and MMC's and MKP1's
    w.strap("MCI.dn", "MCI.dp")
    w.gate_to("MCI", T.track_y[1])
    w.pc(x("MCI"), T.track_y[1])
    # widen the mc pin to M1.d's area
    w.pin("mc", x("MCI"), T.track_y[1], reach=r.snap(x("MCI") + T.via1_pad[0]))
    w.m1h(y_mcb, x("MCI.dn"), x("KP1"))
    w.pc(x("G4.B"), y_mcb)
    w.gate_to("KP1", y_mcb)
    w.gate_to("MMC", y_mcb)
    w.pc(x("KP1"), y_mcb)

    # pred_4: G4's drains on a jumper
    j4 = r.snap(x("G4.dn") + JUMP_CLEAR)
    jumper(j4, [JUMP_LOW, y_p4, y_hi])
    w.stub("G4.dn", JUMP_LOW)
    w.m1h(JUMP_LOW, x("G4.dn"), j4)
    w.stub("G4.dp", y_hi)
    w.m1h(y_hi, x("G4.dp"), j4)

    # pred_3: I3's drains on a jumper, to G4's A gate
    j3 = r.snap(x("I3.dn") - JUMP_CLEAR)
    jumper(j3, [JUMP_LOW, y_mid, y_hi])
    w.stub("I3.dn", JUMP_LOW)
    w.m1h(JUMP_LOW, j3, x("I3.dn"))
    w.stub("I3.dp", y_hi)
    w.m1h(y_hi, j3, x("I3.dp"))
    w.m1h(y_mid, x("G4.A"), j3)
    w.gate_to("G4.A", y_mid)
    w.pc(x("G4.A"), y_mid)

    # pred_2 and pred_1: drains on a jumper in the break before them, to the next gate
    for drain, gate in (("I2", "I3"), ("I1", "I2")):
        jd = r.snap(x(f"{drain}.dn") - JUMP_AT)
        jumper(jd, [JUMP_LOW, y_mid, y_hi])
        w.stub(f"{drain}.dn", JUMP_LOW)
        w.m1h(JUMP_LOW, jd, x(f"{drain}.dn"))
        w.stub(f"{drain}.dp", y_hi)
        w.m1h(y_hi, jd, x(f"{drain}.dp"))
        w.m1h(y_mid, x(gate), jd)
        w.gate_to(gate, y_mid)
        w.pc(x(gate), y_mid)

    # pred_1 on to MKP2
    w.m1h(LOW, r.snap(x("I1.dn") - JUMP_AT), x("KP2"))
    w.gate_to("KP2", JUMP_LOW)
    w.pc(x("KP2"), JUMP_LOW)

    # pred: I1's gate to the pair's pred contacts; the keeper's drain on a jumper after them
    w.gate_to("I1", y_mid)
    w.pc(x("I1"), y_mid)
    w.m1h(y_mid, x("I1"), x("MD.d1"))
    w.stub("MD.d1", y_mid)
    w.stub("MD.d2", y_pred)
    w.m1h(y_pred, x("MD.d1"), x("MD.d2"))
    jp = r.snap(x("MD.d2") + JUMP_CLEAR)
    jumper(jp, [JUMP_LOW, y_mid])
    w.m1h(y_pred, x("MD.d2"), jp)
    # drop to the jumper as wide as its pad, so that no notch is left beside the pad
    cell.box("Metal1", r.snap(jp - CAP), y_mid, r.snap(jp + CAP), r.snap(y_pred + HW))
    w.stub("KP.d", JUMP_LOW)
    w.m1h(JUMP_LOW, x("KP.d"), jp)
    w.pin("pred", site_near(jp), T.track_y[1], reach=jp)

    # drain over the top
    w.stub("MD.s1", y_top)
    w.stub("MD.s2", y_top)
    w.m1h(y_top, x("MD.s1"), x("MD.s2"))

    # pred_4: MD2's fingers joined under their VDD contact, the NOR's B gates likewise
    w.m1h(y_p4, j4, x("AND.B"))
    for a, b, at in (("MD2.1", "MD2.2", "MD.v"), ("AND.B", "AND.B2", "AND.B")):
        w.gate_to(a, y_p4)
        w.gate_to(b, y_p4)
        hline(cell, "GatPoly", y_p4, x(a), x(b), POLY_PAD)
        w.pc(x(at), y_p4)

    # succ: MD1's fingers, MKP3 and the NOR's A gates
    y_s = y_mcb
    for gate in ("MD1.1", "MD1.2", "KP3", "AND.A", "AND.A2"):
        w.gate_to(gate, y_s)
    for gate in ("MD1.1", "MD1.2", "AND.A", "AND.A2"):
        w.pc(x(gate), y_s)
    w.m1h(y_s, x("MD1.1"), x("AND.A2"))

    # go: the NOR's drains on a jumper, to I6
    jg = r.snap(x("I6.sn") - JUMP_CLEAR)
    jumper(jg, [JUMP_LOW, y_mid])
    w.stub("AND.dn", LOW)
    w.m1h(LOW, x("AND.dn"), jg)
    w.stub("AND.dp1", y_mid)
    w.stub("AND.dp2", y_mid)
    w.m1h(y_mid, x("AND.dp1"), x("I6"))
    go_pad = pad_high(c.device("MI6P").w)
    w.m1v(x("I6"), go_pad, y_mid)
    w.gate_to("I6", go_pad)
    w.pc(x("I6"), go_pad)

    # and_stack over the top
    w.stub("AND.s1", y_top)
    w.stub("AND.s2", y_top)
    w.m1h(y_top, x("AND.s1"), x("AND.s2"))

    # stack the lanes after the NOR: succ over the low pads, go_bar, then the high pads
    y_low = max(pad_low(finger(c, "MI8N")), JUMP_LOW)
    y_succ = r.snap(y_low + LANE_PITCH)
    y_gb = r.snap(y_succ + LANE_PITCH)
    y_fh = r.snap(y_gb + LANE_PITCH)

    # go_bar: I6's drains on a jumper, its pmos half a lane over the go lane; to I7 and MKS2
    jb = r.snap(x("I6.dn") + JUMP_CLEAR)
    jumper(jb, [y_low, y_gb, y_hi])
    w.stub("I6.dn", y_low)
    w.m1h(y_low, x("I6.dn"), jb)
    w.stub("I6.dp", y_hi)
    w.m1h(y_hi, x("I6.dp"), jb)
    w.m1h(y_gb, jb, x("KS2"))
    for gate in ("I7.1", "I7.2", "KS2"):
        w.gate_to(gate, y_gb)
    w.polyh(y_gb, x("I7.1"), x("I7.2"))
    w.pc(x("I7.1"), y_gb)
    w.pc(x("KS2"), y_gb)

    # fire: I7's drains to I8's first gate low and high; the pin on the pmos drain
    w.stub("I7.dn", y_low)
    w.m1h(y_low, x("I7.dn"), x("I8.1"))
    w.stub("I7.dp", y_fh)
    w.m1h(y_fh, x("I7.dp"), x("I8.1"))
    w.gate_to("I8.1", y_low)
    w.gate_to("I8.1", y_fh)
    w.gate_to("I8.2", y_fh)
    # join I8's fingers between the two fire pads, Gat.b from both
    w.polyh(r.snap((y_low + y_fh) / 2), x("I8.1"), x("I8.2"))
    w.pc(x("I8.1"), y_low)
    w.pc(x("I8.1"), y_fh)
    room = r.snap(x("I7.dp") + HALF_CUT + r.M1_b + T.via1_pad[0] / 2)
    w.pin("fire", min(s for s in sites if s >= room), T.track_y[5], reach=x("I7.dp"))

    # fire_bar: I8's drains to MF's first gate low and high; MF's gates joined over MKS2's pad
    w.stub("I8.dn", y_low)
    w.m1h(y_low, x("I8.dn"), x("MF.1"))
    w.stub("I8.dp", y_fh)
    w.m1h(y_fh, x("I8.dp"), x("MF.1"))
    y_mf = r.snap(y_gb + HP + r.Gat_b + HL)
    w.gate_to("MF.1", y_low)
    w.gate_to("MF.2", y_mf)
    w.polyh(y_mf, x("MF.1"), x("MF.2"))
    w.pc(x("MF.1"), y_low)
    w.pc(x("MF.1"), y_fh)

    # succ: MF's and MKS2's drains on the succ lane, to KI and back up to the NOR
    w.stub("MF.d", y_succ)
    w.stub("KS.d", y_succ)
    w.m1h(y_succ, jg, x("KI"))
    w.m1v(jg, y_succ, y_s)
    w.m1h(y_s, x("AND.A2"), jg)
    w.gate_to("KI", y_succ)
    w.pc(x("KI"), y_succ)
    w.pin("succ", min(s for s in sites if s >= x("MF.d")), T.track_y[3], reach=r.snap(x("MF.d") + HALF_CUT))

    # succ_bar: KI's drains strapped at the right edge, to MKS1
    w.strap("KI.dn", "KI.dp")
    w.m1h(LOW, x("KS1"), x("KI.dn"))
    w.gate_to("KS1", JUMP_LOW)
    w.pc(x("KS1"), JUMP_LOW)


def build(name):
    c = CELLS[name]
    # put MCI's gate on the second site's track, where the mc pin sits
    first = r.snap(T.activ_edge + CUT_REGION)
    least = dict(LEAST, MCI=("MCI.dn", r.snap(T.m2_track_x(2 * T.site_w)[1] - first)))
    plan = Spread(columns(c), least)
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
