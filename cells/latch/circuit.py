"""Circuit of jw_latch_1."""

from jetway.circuit import Circuit, Mos
from jetway.template import LATCH_WIDTH


def inverter(name, a, y):
    wn, wp = LATCH_WIDTH[name]
    return (Mos(f"M{name}N", "nmos", d=y, g=a, s="VSS", w=wn),
            Mos(f"M{name}P", "pmos", d=y, g=a, s="VDD", w=wp))


def devices():
    tn, tp = LATCH_WIDTH["TG"]
    fn, fp = LATCH_WIDTH["FB"]
    return (
        inverter("IE", "fire", "fire_bar")
        + inverter("ID", "D", "d_bar")
        # pass D while fire is HI
        + (Mos("MTN", "nmos", d="store", g="fire", s="d_bar", w=tn),
           Mos("MTP", "pmos", d="store", g="fire_bar", s="d_bar", w=tp))
        + inverter("IF", "store", "store_bar")
        # hold store while fire is LO: a clocked inverter from store_bar, off while D passes
        + (Mos("MFN2", "nmos", d="hold_n", g="store_bar", s="VSS", w=fn),
           Mos("MFN1", "nmos", d="store", g="fire_bar", s="hold_n", w=fn),
           Mos("MFP2", "pmos", d="hold_p", g="store_bar", s="VDD", w=fp),
           Mos("MFP1", "pmos", d="store", g="fire", s="hold_p", w=fp))
        + inverter("IQ", "store", "Q"))


CELLS = {
    "jw_latch_1": Circuit(
        name="jw_latch_1",
        what="data latch, transparent while fire is HI, drive 1",
        inputs=("D", "fire"), outputs=("Q",),
        devices=devices(),
        latch={"enable": "fire", "data": "D", "output": "Q",
               "nodes": {"store": "inverted", "store_bar": "same"}},
        sites=11),
}
