"""Circuit of jw_inv_1."""

from jetway import rules as r
from jetway.circuit import Circuit, Mos

CELLS = {
    "jw_inv_1": Circuit(
        name="jw_inv_1",
        what="inverter, drive 1",
        inputs=("A",), outputs=("Y",),
        devices=(Mos("MN0", "nmos", d="Y", g="A", s="VSS", w=r.KIT_INV_1_WN),
                 Mos("MP0", "pmos", d="Y", g="A", s="VDD", w=r.KIT_INV_1_WP)),
        function={"Y": "~A"},
        sites=3),
}
