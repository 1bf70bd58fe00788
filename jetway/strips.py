"""Diffusion strips and wires of row cells."""

import dataclasses
import math

from . import rules as r
from .template import T

HALF_CUT = r.snap(r.Cnt_a / 2)
CUT_REGION = r.snap(HALF_CUT + r.Cnt_c)            # Activ beyond a contact's centre
CUT_PITCH = r.snap(r.Cnt_a + r.Cnt_b)
N_CUT_LOW = r.snap(T.rail_in + r.M1_b + r.M1_c1)  # lowest NMOS contact whose Metal1 keeps M1.b to VSS
N_ROOM = r.snap(N_CUT_LOW + r.Cnt_a + r.Cnt_c - T.n_bot)
P_ROOM = r.snap(r.Cnt_a + 2 * r.Cnt_c)
LANE_PITCH = r.snap(r.M1_a + r.M1_b)
POLY_PAD = r.snap(r.Cnt_a + 2 * r.Cnt_d)
CAP = r.snap(HALF_CUT + r.M1_c1)                   # Metal1 beyond a contact's centre along a line
CUT_LANE = r.snap(CAP + r.M1_b + r.M1_a / 2)       # a contact capped along y to the next line
BESIDE = r.snap(2 * HALF_CUT + r.M1_b)             # a contact column to the nearest contact beside it
SUPPLY = ("VSS", "VDD")
HALF_WIRE = r.snap(r.M1_a / 2)
HALF_GATE = r.snap(r.L_MIN / 2)


@dataclasses.dataclass
class Node:
    """A diffusion node: a contact column, or with cuts < 0 the bare diffusion between two gates in series."""
    net: str
    name: str = ""
    cuts: int = 0      # contacts, counted from the rail side; 0: as many as fit


@dataclasses.dataclass
class Gate:
    net: str
    w: float
    l: float = r.L_MIN
    name: str = ""
    pads: bool = False   # a poly contact on the gate line in the lanes, level with its neighbours' Metal1


@dataclasses.dataclass
class Column:
    n: object = None
    p: object = None


def _contacted(item):
    return isinstance(item, Node) and item.cuts >= 0


def _distance(a, b, region):
    """Least centre distance from item a to the next item b of the same row."""
    if isinstance(a, Node) and isinstance(b, Node):
        return r.snap(2 * CUT_REGION + r.Act_b)
    node, gate = (a, b) if isinstance(a, Node) else (b, a)
    if not _contacted(node):
        return r.snap(gate.l / 2 + r.Gat_b / 2)
    if gate.pads:
        # the pad's Metal1 keeps M1.b to the column's Metal1 however short the channel
        return max(BESIDE, _contact_distance(node, gate, region))
    return _contact_distance(node, gate, region)


def _contact_distance(node, gate, region):
    if region[id(node)] > gate.w + 1e-9:
        # a taller contact region beside a narrow gate: its step keeps Gat.d from the end cap
        return r.snap(CUT_REGION + r.Gat_d + gate.l / 2)
    return r.snap(HALF_CUT + r.Cnt_f + gate.l / 2)


class Plan:
    """Columns of NMOS and PMOS items; a gate in both rows of a column is one poly line when the nets agree."""

    def __init__(self, columns, x0=None):
        self.columns = columns
        self.region = {}
        for kind in "np":
            items = [getattr(c, kind) for c in columns if getattr(c, kind) is not None]
            room = N_ROOM if kind == "n" else P_ROOM
            for i, item in enumerate(items):
                if _contacted(item):
                    widths = [room] + [g.w for g in (items[i - 1] if i else None, items[i + 1] if i + 1 < len(items)
                                                     else None) if isinstance(g, Gate)]
                    self.region[id(item)] = r.snap(max(widths))
        self.x = []
        last = {"n": None, "p": None}
        start = x0 if x0 is not None else r.snap(T.activ_edge + CUT_REGION)
        for c in columns:
            x = start if not self.x else self.x[-1]
            for kind in "np":
                item = getattr(c, kind)
                if item is None:
                    continue
                prev = last[kind]
                if prev is not None:
                    x = max(x, r.snap(prev[1] + _distance(prev[0], item, self.region)))
            self.x.append(x)
            for kind in "np":
                if getattr(c, kind) is not None:
                    last[kind] = (getattr(c, kind), x)
        self.at = {}
        for c, x in zip(columns, self.x):
            for kind in "np":
                item = getattr(c, kind)
                if item is not None and item.name:
                    self.at[item.name] = x
        self.cuts = {}
        self.polys = {}

    # geometry of one item -----------------------------------------------------------------------
    def span(self, kind, item):
        """(y0, y1) of the item's Activ."""
        h = item.w if isinstance(item, Gate) else self.region[id(item)]
        return (T.n_bot, r.snap(T.n_bot + h)) if kind == "n" else (r.snap(T.p_top - h), T.p_top)

    def cut_span(self, kind, item):
        """(y0, y1) of the item's contact column."""
        y0, y1 = self.span(kind, item)
        if kind == "n":
            lo, hi = N_CUT_LOW, r.snap(y1 - r.Cnt_c)
        else:
            lo, hi = r.snap(y0 + r.Cnt_c), r.snap(T.p_top - r.Cnt_c)
        fit = int(math.floor((hi - lo - r.Cnt_a) / CUT_PITCH + 1e-9)) + 1
        n = min(fit, item.cuts) if item.cuts > 0 else fit
        if n < 1:
            raise ValueError(f"node {item.name or item.net}: no room for a contact")
        h = r.snap(r.Cnt_a + (n - 1) * CUT_PITCH)
        return (lo, r.snap(lo + h)) if kind == "n" else (r.snap(hi - h), hi)

    # drawing ------------------------------------------------------------------------------------
    def draw(self, cell):
        """Activ, contacts with their Metal1, and gate poly. Supply contacts run to their rails."""
        for kind in "np":
            row = [(c, x) for c, x in zip(self.columns, self.x) if getattr(c, kind) is not None]
            for i, (c, x) in enumerate(row):
                item = getattr(c, kind)
                if isinstance(item, Gate):
                    left, right = row[i - 1][1], row[i + 1][1]
                    y0, y1 = self.span(kind, item)
                    cell.box("Activ", left, y0, right, y1)
                elif _contacted(item):
                    y0, y1 = self.span(kind, item)
                    cell.box("Activ", r.snap(x - CUT_REGION), y0, r.snap(x + CUT_REGION), y1)
                    self._contacts(cell, kind, item, x)
        for c, x in zip(self.columns, self.x):
            n, p = c.n if isinstance(c.n, Gate) else None, c.p if isinstance(c.p, Gate) else None
            if n and p and n.net == p.net and n.l == p.l:
                y0, y1 = r.snap(self.span("n", n)[0] - r.Gat_c), r.snap(self.span("p", p)[1] + r.Gat_c)
                self._poly(cell, n, x, y0, y1)
                if p.name:
                    self.polys[p.name] = self.polys[n.name] if n.name else (x, y0, y1)
                continue
            for kind, g in (("n", n), ("p", p)):
                if g:
                    y0, y1 = self.span(kind, g)
                    self._poly(cell, g, x, r.snap(y0 - r.Gat_c), r.snap(y1 + r.Gat_c))

    def _poly(self, cell, gate, x, y0, y1):
        h = r.snap(gate.l / 2)
        cell.box("GatPoly", r.snap(x - h), y0, r.snap(x + h), y1)
        if gate.name:
            self.polys[gate.name] = (x, y0, y1)

    def _contacts(self, cell, kind, item, x):
        lo, hi = self.cut_span(kind, item)
        n = int(round((hi - lo - r.Cnt_a) / CUT_PITCH)) + 1
        for i in range(n):
            y = r.snap(lo + i * CUT_PITCH)
            cell.box("Cont", r.snap(x - HALF_CUT), y, r.snap(x + HALF_CUT), r.snap(y + r.Cnt_a))
        if item.net in SUPPLY:
            # capped along x, so the Metal1 ends at the contact on the side away from the rail
            box = (r.snap(x - CAP), 0 if kind == "n" else lo, r.snap(x + CAP), hi if kind == "n" else T.row_h)
        else:
            box = (r.snap(x - HALF_CUT), r.snap(lo - r.M1_c1), r.snap(x + HALF_CUT), r.snap(hi + r.M1_c1))
        cell.box("Metal1", *box)
        if item.name:
            self.cuts[item.name] = box


# wires ----------------------------------------------------------------------------------------------
class Spread(Plan):
    """A plan whose columns keep extra room: least maps an item's name to (an earlier item's name, the
    least centre distance between them); the columns from there on move right together."""

    def __init__(self, columns, least):
        super().__init__(columns)
        x, shift = [], 0
        for c, x0 in zip(self.columns, self.x):
            names = [i.name for i in (c.n, c.p) if i is not None and i.name]
            at = r.snap(x0 + shift)
            for name in names:
                if name in least:
                    before, distance = least[name]
                    at = max(at, r.snap(self.at[before] + distance))
            shift = r.snap(at - x0)
            x.append(at)
            for name in names:
                self.at[name] = at
        self.x = x


def hline(cell, layer, y, x0, x1, w=None):
    """A horizontal wire of width w centred on y from x0 to x1 (the ends are exact)."""
    w = w if w is not None else (r.M1_a if layer == "Metal1" else r.L_MIN)
    h = r.snap(w / 2)
    cell.box(layer, min(x0, x1), r.snap(y - h), max(x0, x1), r.snap(y + h))


def vline(cell, layer, x, y0, y1, w=None):
    w = w if w is not None else (r.M1_a if layer == "Metal1" else r.L_MIN)
    h = r.snap(w / 2)
    cell.box(layer, r.snap(x - h), min(y0, y1), r.snap(x + h), max(y0, y1))


def poly_contact(cell, x, y, along="x"):
    """A contact on a GatPoly pad at (x, y), its Metal1 with end caps along x or y."""
    p = r.snap(POLY_PAD / 2)
    cell.box("GatPoly", r.snap(x - p), r.snap(y - p), r.snap(x + p), r.snap(y + p))
    cell.box("Cont", r.snap(x - HALF_CUT), r.snap(y - HALF_CUT), r.snap(x + HALF_CUT), r.snap(y + HALF_CUT))
    a, b = (CAP, HALF_CUT) if along == "x" else (HALF_CUT, CAP)
    cell.box("Metal1", r.snap(x - a), r.snap(y - b), r.snap(x + a), r.snap(y + b))


class Router:
    """Wires of one cell, placed by its plan's positions."""

    def __init__(self, cell, plan):
        self.cell, self.plan = cell, plan

    def x(self, name):
        return self.plan.at[name]

    def cut(self, name):
        return self.plan.cuts[name]

    def m1h(self, y, x0, x1):
        """A Metal1 line, grown by half its width at both ends."""
        hline(self.cell, "Metal1", y, r.snap(min(x0, x1) - HALF_WIRE), r.snap(max(x0, x1) + HALF_WIRE))

    def m1v(self, x, y0, y1):
        vline(self.cell, "Metal1", x, r.snap(min(y0, y1) - HALF_WIRE), r.snap(max(y0, y1) + HALF_WIRE))

    def polyh(self, y, x0, x1):
        hline(self.cell, "GatPoly", y, x0, x1)

    def polyv(self, x, y0, y1, w=r.L_MIN):
        vline(self.cell, "GatPoly", x, y0, y1, w)

    def pc(self, x, y, along="x"):
        poly_contact(self.cell, x, y, along)

    def gate(self, name):
        return next(i for c in self.plan.columns for i in (c.n, c.p) if isinstance(i, Gate) and i.name == name)

    def gate_to(self, name, y):
        """Run a gate's poly from its end cap on to y, at the gate's own length."""
        x, y0, y1 = self.plan.polys[name]
        self.polyv(x, min(r.snap(y - HALF_GATE), y0), max(r.snap(y + HALF_GATE), y1), self.gate(name).l)

    def stub(self, name, y):
        """Run a contact column's Metal1 on to y."""
        x0, y0, x1, y1 = self.cut(name)
        self.cell.box("Metal1", x0, min(y0, r.snap(y - HALF_WIRE)), x1, max(y1, r.snap(y + HALF_WIRE)))

    def strap(self, n, p):
        """Join an NMOS and a PMOS contact column."""
        vline(self.cell, "Metal1", self.x(n), self.cut(n)[1], self.cut(p)[3])

    def pin(self, net, x, y, reach=None):
        """A pin pad: the library's Via1 pad on a track, centred on a Metal2 track, widened along x to
        reach (the same net's Metal1 beside it, so that no notch is left between)."""
        px, py = T.via1_pad
        x0, x1 = r.snap(x - px / 2), r.snap(x + px / 2)
        if reach is not None:
            x0, x1 = min(x0, reach), max(x1, reach)
        self.cell.pin_box(net, "Metal1", x0, r.snap(y - py / 2), x1, r.snap(y + py / 2), label_at=(x, y))
