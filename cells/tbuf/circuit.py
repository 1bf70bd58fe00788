"""Circuit of the bus driver."""

from jetway.circuit import Circuit, Mos
from jetway.template import TBUF_WIDTH


def devices():
    an, ap = TBUF_WIDTH["IA"]
    en, ep = TBUF_WIDTH["IE"]
    zn, zp = TBUF_WIDTH["Z"]
    return (
        (Mos("MIAN", "nmos", d="a_bar", g="A", s="VSS", w=an),
         Mos("MIAP", "pmos", d="a_bar", g="A", s="VDD", w=ap),
         Mos("MIEN", "nmos", d="en_bar", g="EN", s="VSS", w=en),
         Mos("MIEP", "pmos", d="en_bar", g="EN", s="VDD", w=ep),
        # the output stack: a_bar's devices at Z, the enables at the rails
         Mos("MZN", "nmos", d="Z", g="a_bar", s="z_n", w=zn),
         Mos("MEN", "nmos", d="z_n", g="EN", s="VSS", w=zn),
         Mos("MZP", "pmos", d="Z", g="a_bar", s="z_p", w=zp),
         Mos("MEP", "pmos", d="z_p", g="en_bar", s="VDD", w=zp)))


CELLS = {
    "jw_tbuf_2": Circuit(name="jw_tbuf_2", what="three-state bus driver, Z = A while EN is HI, drive 2",
                         inputs=("A", "EN"), outputs=("Z",), devices=devices(), function={"Z": "A"},
                         three_state={"Z": "~EN"}, sites=10),
}
