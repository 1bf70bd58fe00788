"""Circuits of the tie cells."""

from jetway.circuit import Circuit, Mos
from jetway.template import TIE_WIDTH


def tie_high():
    """H through a pmos whose gate a diode starts LO and the nmos on H then holds LO."""
    return (Mos("MND", "nmos", d="h_gate", g="h_gate", s="VSS", w=TIE_WIDTH["diode"]),
            Mos("MNK", "nmos", d="h_gate", g="H", s="VSS", w=TIE_WIDTH["keeper"]),
            Mos("MP", "pmos", d="H", g="h_gate", s="VDD", w=TIE_WIDTH["output"]))


def tie_low():
    """L through an nmos whose gate a diode starts HI and the pmos on L then holds HI."""
    return (Mos("MPD", "pmos", d="l_gate", g="l_gate", s="VDD", w=TIE_WIDTH["diode"]),
            Mos("MPK", "pmos", d="l_gate", g="L", s="VDD", w=TIE_WIDTH["keeper"]),
            Mos("MN", "nmos", d="L", g="l_gate", s="VSS", w=TIE_WIDTH["output"]))


CELLS = {
    "jw_tiehi": Circuit(name="jw_tiehi", what="tie HI, the output through a pmos", outputs=("H",), devices=tie_high(),
                        function={"H": "1'b1"}, sites=4),
    "jw_tielo": Circuit(name="jw_tielo", what="tie LO, the output through an nmos", outputs=("L",), devices=tie_low(),
                        function={"L": "1'b0"}, sites=4),
}
