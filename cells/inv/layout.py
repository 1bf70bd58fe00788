"""Layout of jw_inv_1."""

from jetway import rules as r
from jetway.draw import Cell
from jetway.template import T

from .circuit import CELLS


def build(name="jw_inv_1"):
    c = CELLS[name]
    n, p = c.device("MN0"), c.device("MP0")
    w = c.sites * T.site_w
    cell = Cell(name, w)
    cell.frame()
    xa, x_y = T.m2_track_x(w)[0], T.m2_track_x(w)[-1]
    # The drain column sits as far right as Activ may reach; source and gate follow at gate pitch.
    xd = r.snap(w - T.activ_edge - T.cont_end)
    xg = r.snap(xd - T.gate_pitch)
    xs = r.snap(xg - T.gate_pitch)
    ny0, ny1 = T.n_bot, r.snap(T.n_bot + n.w)
    py0, py1 = r.snap(T.p_top - p.w), T.p_top
    if ny1 > T.n_top or py0 < T.p_bot:
        raise ValueError(f"{name}: a device is wider than the row allows")
    (ns, nd), _ = cell.diffusion([xs, xg, xd], ny0, ny1)
    (ps, pd), _ = cell.diffusion([xs, xg, xd], py0, py1)
    cell.gate(xg, r.snap(ny0 - r.Gat_c), r.snap(py1 + r.Gat_c))
    # The A contact on track 3, under the pSD band; a GatPoly stripe joins it to the gate.
    ya = T.track_y[2]
    m_a = cell.poly_contact(xa, ya)
    h = r.snap(r.L_MIN / 2)
    cell.box("GatPoly", xa, r.snap(ya - h), r.snap(xg + h), r.snap(ya + h))
    # Sources to the rails.
    cell.box("Metal1", ns[0], 0, ns[2], ns[3])
    cell.box("Metal1", ps[0], ps[1], ps[2], T.row_h)
    # draw the pins: A on tracks 2 and 3, Y over both drains
    half = r.snap(T.pin_w / 2)
    pad = r.snap(T.via1_pad[1] / 2)
    cell.pin_box("A", "Metal1", r.snap(xa - half), r.snap(T.track_y[1] - pad), r.snap(xa + half),
                 max(r.snap(T.track_y[2] + pad), m_a[3]), label_at=(xa, ya))
    cell.pin_box("Y", "Metal1", nd[0], nd[1], nd[2], pd[3], label_at=(r.snap((nd[0] + nd[2]) / 2), T.track_y[3]))
    assert abs(x_y - xd) < T.site_w / 2
    return cell


if __name__ == "__main__":
    import sys
    build(sys.argv[1]).write(sys.argv[2])
