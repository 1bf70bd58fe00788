"""Drawing primitives in the kit's layer names."""

import math

import klayout.db as db

from . import rules as r
from .template import T


def dbu(v):
    return int(round(v / r.DBU))


class Cell:
    """One cell being drawn: a klayout.db layout holding a single top cell."""

    def __init__(self, name, width):
        self.name = name
        self.width = r.snap(width)
        self.layout = db.Layout()
        self.layout.dbu = r.DBU
        self.top = self.layout.create_cell(name)
        self.layers = {k: self.layout.layer(*v) for k, v in r.LAYERS.items()}

    # basic shapes ---------------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for v in (x0, y0, x1, y1):
            if not r.on_grid(v):
                raise ValueError(f"{self.name}: {layer} edge {v} is off the drawing grid")
        self.top.shapes(self.layers[layer]).insert(db.Box(dbu(x0), dbu(y0), dbu(x1), dbu(y1)))

    def box_with_hole(self, layer, outer, hole):
        """The outer box less the hole box, as polygons."""
        for v in (*outer, *hole):
            if not r.on_grid(v):
                raise ValueError(f"{self.name}: {layer} edge {v} is off the drawing grid")
        shape = db.Region(db.Box(*map(dbu, outer))) - db.Region(db.Box(*map(dbu, hole)))
        self.top.shapes(self.layers[layer]).insert(shape)

    def text(self, layer, x, y, name):
        self.top.shapes(self.layers[layer]).insert(db.Text(name, db.Trans(dbu(x), dbu(y))))

    def region(self, layer):
        return db.Region(self.top.shapes(self.layers[layer]))

    # the frame: rails, wells, boundary ----------------------------------------------------------
    def frame(self, wells=True):
        """Rails, the NWell and pSD band and the placement boundary, the same in every row cell."""
        w, h, e = self.width, T.row_h, T.rail_in
        self.pin_box("VSS", "Metal1", 0, -e, w, e)
        self.pin_box("VDD", "Metal1", 0, h - e, w, h + e)
        if wells:
            self.box("NWell", 0, T.well_y, w, h)
            self.box("pSD", -T.psd_over, T.well_y, r.snap(w + T.psd_over), h)
        self.box("prBoundary", 0, 0, w, h)

    def pin_box(self, net, metal, x0, y0, x1, y1, label_at=None):
        """A pin: metal, the same box on its pin purpose, and the net's label on the text purpose."""
        self.box(metal, x0, y0, x1, y1)
        self.box(metal + ".pin", x0, y0, x1, y1)
        lx, ly = label_at or (r.snap((x0 + x1) / 2), r.snap((y0 + y1) / 2))
        self.text(metal + ".text", lx, ly, net)

    # contacts ----------------------------------------------------------------------------------
    def contacts(self, xc, y0, y1):
        """A column of Cont centred on xc, spread over [y0, y1] (the contacts' own extent). Returns
        the Metal1 box that covers them with M1.c1 end caps: (x0, y0, x1, y1)."""
        a, p = r.Cnt_a, T.cont_pitch
        n = max(1, int(math.floor((y1 - y0 - a) / p + 1e-9)) + 1)
        span = a + (n - 1) * p
        start = r.snap(y0 + ((y1 - y0) - span) / 2)
        for i in range(n):
            y = r.snap(start + i * p)
            self.box("Cont", r.snap(xc - a / 2), y, r.snap(xc + a / 2), r.snap(y + a))
        top = r.snap(start + span)
        return (r.snap(xc - a / 2), r.snap(start - r.M1_c1), r.snap(xc + a / 2), r.snap(top + r.M1_c1))

    def contact_row(self, yc, x0, x1):
        """A row of Cont centred on yc over [x0, x1]; returns the covering Metal1 box (end caps along x)."""
        a, p = r.Cnt_a, T.cont_pitch
        n = max(1, int(math.floor((x1 - x0 - a) / p + 1e-9)) + 1)
        span = a + (n - 1) * p
        start = r.snap(x0 + ((x1 - x0) - span) / 2)
        for i in range(n):
            x = r.snap(start + i * p)
            self.box("Cont", x, r.snap(yc - a / 2), r.snap(x + a), r.snap(yc + a / 2))
        return (r.snap(start - r.M1_c1), r.snap(yc - a / 2), r.snap(start + span + r.M1_c1), r.snap(yc + a / 2))

    def poly_contact(self, xc, yc):
        """A Cont on a GatPoly pad centred on (xc, yc); the pad encloses it by Cnt.d. Returns the Metal1
        box over it, with end caps along y."""
        a, e = r.Cnt_a, r.Cnt_d
        h = r.snap(a / 2)
        self.box("GatPoly", r.snap(xc - h - e), r.snap(yc - h - e), r.snap(xc + h + e), r.snap(yc + h + e))
        self.box("Cont", r.snap(xc - h), r.snap(yc - h), r.snap(xc + h), r.snap(yc + h))
        return (r.snap(xc - h), r.snap(yc - h - r.M1_c1), r.snap(xc + h), r.snap(yc + h + r.M1_c1))

    # devices -----------------------------------------------------------------------------------
    def diffusion(self, xs, y0, y1):
        """A diffusion strip with contact columns at xs[0], xs[2], ... and gates at xs[1], xs[3], ...
        (a contact-gate-contact sequence) over Activ rows y0..y1. Returns (Metal1 boxes of the
        contact columns, gate x centres). A None in a contact place means a shared, uncontacted
        diffusion between two gates (series devices)."""
        x0 = r.snap(xs[0] - T.cont_end)
        x1 = r.snap(xs[-1] + T.cont_end)
        self.box("Activ", x0, y0, x1, y1)
        metal, gates = [], []
        for i, x in enumerate(xs):
            if i % 2:
                gates.append(x)
            elif x is not None:
                metal.append(self.contacts(x, r.snap(y0 + r.Cnt_c), r.snap(y1 - r.Cnt_c)))
        return metal, gates

    def gate(self, xc, y0, y1):
        """A vertical GatPoly line of the least length from y0 to y1."""
        h = r.snap(r.L_MIN / 2)
        self.box("GatPoly", r.snap(xc - h), y0, r.snap(xc + h), y1)

    def write(self, path):
        self.layout.write(str(path), _gds_options())


def _gds_options():
    """No timestamps, so the same source gives byte-equal GDS."""
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.write_context_info = False
    opts.gds2_write_timestamps = False
    opts.gds2_libname = "jetway"
    return opts
