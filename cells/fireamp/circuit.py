"""Circuits of the fire amplifiers."""

from jetway.circuit import Circuit, Mos
from jetway.template import FIREAMP_WIDTH

# drawn widths in sites; the layout refuses to build when it draws another
SITES = {"jw_fireamp_2": 5, "jw_fireamp_4": 8}


def inverter(widths, name, a, y):
    wn, wp = widths[name]
    return (Mos(f"M{name}N", "nmos", d=y, g=a, s="VSS", w=wn),
            Mos(f"M{name}P", "pmos", d=y, g=a, s="VDD", w=wp))


def _cell(name, drive):
    w = FIREAMP_WIDTH[name]
    return Circuit(name=name, what=f"fire amplifier, two inverters, drive {drive}", inputs=("A",), outputs=("X",),
                   devices=inverter(w, "I1", "A", "a_bar") + inverter(w, "I2", "a_bar", "X"),
                   function={"X": "A"}, sites=SITES[name])


CELLS = {name: _cell(name, drive) for name, drive in (("jw_fireamp_2", 2), ("jw_fireamp_4", 4))}
