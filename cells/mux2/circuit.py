"""Circuits of the 2:1 muxes."""

from jetway.circuit import Circuit, Mos
from jetway.template import MUX2_WIDTH

# drawn widths in sites; the layout refuses to build when it draws another
SITES = {"jw_mux2_1": 8, "jw_mux2_2": 9}


def devices(w):
    sn, sp = w["IS"]
    mn, mp = w["M"]
    xn, xp = w["IX"]
    return (
        (Mos("MISN", "nmos", d="s_bar", g="S", s="VSS", w=sn),
         Mos("MISP", "pmos", d="s_bar", g="S", s="VDD", w=sp),
        # two clocked inverters onto x_bar: A0's while S is LO, A1's while S is HI
         Mos("MA0N", "nmos", d="x_bar", g="A0", s="a0_n", w=mn),
         Mos("MS0N", "nmos", d="a0_n", g="s_bar", s="VSS", w=mn),
         Mos("MA0P", "pmos", d="x_bar", g="A0", s="a0_p", w=mp),
         Mos("MS0P", "pmos", d="a0_p", g="S", s="VDD", w=mp),
         Mos("MA1N", "nmos", d="x_bar", g="A1", s="a1_n", w=mn),
         Mos("MS1N", "nmos", d="a1_n", g="S", s="VSS", w=mn),
         Mos("MA1P", "pmos", d="x_bar", g="A1", s="a1_p", w=mp),
         Mos("MS1P", "pmos", d="a1_p", g="s_bar", s="VDD", w=mp),
         Mos("MIXN", "nmos", d="X", g="x_bar", s="VSS", w=xn),
         Mos("MIXP", "pmos", d="X", g="x_bar", s="VDD", w=xp)))


def _cell(name, drive):
    return Circuit(name=name, what=f"2:1 mux, X = S ? A1 : A0, drive {drive}", inputs=("A0", "A1", "S"),
                   outputs=("X",), devices=devices(MUX2_WIDTH[name]), function={"X": "(S & A1) | (~S & A0)"},
                   sites=SITES[name])


CELLS = {name: _cell(name, drive) for name, drive in (("jw_mux2_1", 1), ("jw_mux2_2", 2))}
