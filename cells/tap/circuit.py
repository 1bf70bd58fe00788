"""jw_tap: the well and substrate ties of a row; the only cell that ties the wells.

It has no devices: NWell is tied to VDD through an N+ tie and the substrate to VSS through a P+ tie.
Rows place it at both ends and at most the template's tap pitch apart (LU.a, LU.b).
"""

from jetway.circuit import Circuit
from jetway.template import T

CELLS = {
    "jw_tap": Circuit(name="jw_tap", what="NWell tie to VDD and substrate tie to VSS", sites=T.tap_sites),
}
