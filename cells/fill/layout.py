"""Layout of the fill cells."""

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
