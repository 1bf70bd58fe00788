"""Layout script of jw_fill_1, jw_fill_2 and jw_fill_4 (klayout.db): the template's frame alone."""

from jetway.draw import Cell
from jetway.template import T

from .circuit import CELLS


def build(name):
    cell = Cell(name, CELLS[name].sites * T.site_w)
    cell.frame()
    return cell


if __name__ == "__main__":
    import sys
    build(sys.argv[1]).write(sys.argv[2])
