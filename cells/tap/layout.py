"""Layout of jw_tap."""

from jetway import rules as r
from jetway.draw import Cell
from jetway.template import T

from .circuit import CELLS


def build(name="jw_tap"):
    c = CELLS[name]
    w = c.sites * T.site_w
    cell = Cell(name, w)
    cell.frame(wells=False)
    cell.box("NWell", 0, T.well_y, w, T.row_h)
    xc = r.snap(w / 2)
    x0, y0, x1, y1 = T.sub_tie
    cell.box("Activ", x0, y0, x1, y1)
    e = T.sub_psd_in
    cell.box("pSD", e, e, r.snap(w - e), r.snap(y1 + r.pSD_c1))
    m = cell.contacts(xc, r.snap(y0 + r.Cnt_c), r.snap(y1 - r.Cnt_c))
    cell.box("Metal1", m[0], 0, m[2], m[3])
    x0, y0, x1, y1 = T.well_tie
    cell.box("Activ", x0, y0, x1, y1)
    cell.box_with_hole("pSD", (-T.psd_over, T.well_y, r.snap(w + T.psd_over), T.row_h),
                       (r.snap(x0 - r.pSD_d1), T.well_y, r.snap(x1 + r.pSD_d1), r.snap(y1 + r.pSD_d1)))
    m = cell.contacts(xc, r.snap(y0 + r.Cnt_c), r.snap(y1 - r.Cnt_c))
    cell.box("Metal1", m[0], m[1], m[2], T.row_h)
    return cell


if __name__ == "__main__":
    import sys
    build(sys.argv[1]).write(sys.argv[2])
