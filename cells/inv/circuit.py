"""jw_inv_1: the inverter whose fanout-3 delay is the library's unit of time (FO3).

Its devices have the widths of the kit's sg13g2_inv_1 (N 0.74 um, P 1.12 um), so that the FO3
comparison of the two is at equal drive.
"""

from jetway.circuit import Circuit, Mos

CELLS = {
    "jw_inv_1": Circuit(
        name="jw_inv_1",
        what="inverter, drive 1",
        inputs=("A",), outputs=("Y",),
        devices=(Mos("MN0", "nmos", d="Y", g="A", s="VSS", w=0.74),
                 Mos("MP0", "pmos", d="Y", g="A", s="VDD", w=1.12)),
        function={"Y": "~A"},
        sites=3),
}
