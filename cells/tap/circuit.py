"""Circuit of jw_tap."""

from jetway.circuit import Circuit
from jetway.template import T

CELLS = {
    "jw_tap": Circuit(name="jw_tap", what="NWell tie to VDD and substrate tie to VSS", sites=T.tap_sites,
                      lef_class="CORE WELLTAP"),
}
