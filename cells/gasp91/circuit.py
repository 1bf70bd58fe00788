"""Circuits of the 9/1 GasP stages."""

from jetway.circuit import Circuit, Drive, Mos, Stage
from jetway.template import GASP91_WIDTH, KEEPER_L, KEEPER_W

# the level that means FULL on each state wire, by form
FULL = {"hl": {"pred": 1, "succ": 0}, "lh": {"pred": 0, "succ": 1}}


def inverter(widths, name, a, y):
    wn, wp = widths[name]
    return (Mos(f"M{name}N", "nmos", d=y, g=a, s="VSS", w=wn),
            Mos(f"M{name}P", "pmos", d=y, g=a, s="VDD", w=wp))


def nand(widths, name, a, b, y):
    """A two-input NAND: nmos in series from y, a's device at the output, pmos in parallel."""
    wn, wp = widths[name]
    return (Mos(f"M{name}NA", "nmos", d=y, g=a, s=f"{name.lower()}_stack", w=wn),
            Mos(f"M{name}NB", "nmos", d=f"{name.lower()}_stack", g=b, s="VSS", w=wn),
            Mos(f"M{name}PA", "pmos", d=y, g=a, s="VDD", w=wp),
            Mos(f"M{name}PB", "pmos", d=y, g=b, s="VDD", w=wp))


def nor(widths, name, a, b, y):
    """A two-input NOR: pmos in series from y, a's device at the output, nmos in parallel."""
    wn, wp = widths[name]
    return (Mos(f"M{name}NA", "nmos", d=y, g=a, s="VSS", w=wn),
            Mos(f"M{name}NB", "nmos", d=y, g=b, s="VSS", w=wn),
            Mos(f"M{name}PA", "pmos", d=y, g=a, s=f"{name.lower()}_stack", w=wp),
            Mos(f"M{name}PB", "pmos", d=f"{name.lower()}_stack", g=b, s="VDD", w=wp))


def high_low():
    """jw_gasp91_hl: pred HI-is-FULL, succ LO-is-FULL."""
    w = GASP91_WIDTH["hl"]
    devices = (
        # four gates from pred to the twin AND functions; mc holds pred_4 LO
        inverter(w, "I1", "pred", "pred_1")
        + inverter(w, "I2", "pred_1", "pred_2")
        + inverter(w, "I3", "pred_2", "pred_3")
        + nor(w, "G4", "pred_3", "mc", "pred_4")
        # the NAND and, beside its series pair, the series pair that drains pred
        + nand(w, "AND", "succ", "pred_4", "go_bar")
        + (Mos("MD1", "nmos", d="pred", g="succ", s="drain", w=w["D"]),
           Mos("MD2", "nmos", d="drain", g="pred_4", s="VSS", w=w["D"]))
        # three gates from the NAND to the lonesome nmos that fills succ
        + inverter(w, "I6", "go_bar", "fire")
        + inverter(w, "I7", "fire", "fire_bar")
        + inverter(w, "I8", "fire_bar", "fill")
        + (Mos("MF", "nmos", d="succ", g="fill", s="VSS", w=w["F"]),
           Mos("MMC", "nmos", d="pred", g="mc", s="VSS", w=w["MC"]))
        # keep succ HI while it is HI and the stage is not about to fill it
        + inverter(w, "KI", "succ", "succ_bar")
        + (Mos("MKS1", "pmos", d="keep_succ", g="succ_bar", s="VDD", w=KEEPER_W, l=KEEPER_L),
           Mos("MKS2", "pmos", d="succ", g="fire", s="keep_succ", w=KEEPER_W, l=KEEPER_L),
        # keep pred HI while mc is LO, pred is HI and succ is FULL
           Mos("MKP1", "pmos", d="keep_pred_1", g="mc", s="VDD", w=KEEPER_W, l=KEEPER_L),
           Mos("MKP2", "pmos", d="keep_pred_2", g="pred_1", s="keep_pred_1", w=KEEPER_W, l=KEEPER_L),
           Mos("MKP3", "pmos", d="pred", g="succ", s="keep_pred_2", w=KEEPER_W, l=KEEPER_L)))
    model = Stage(drives=(Drive("pred", 0, "go", 0), Drive("succ", 0, "fire", 3), Drive("pred", 0, "mc", 1)),
                  keeps=(("pred", 1), ("succ", 1)), gate_input="succ", gate_count=2, go_gates=1)
    return devices, model


def low_high():
    """jw_gasp91_lh: pred LO-is-FULL, succ HI-is-FULL."""
    w = GASP91_WIDTH["lh"]
    devices = (
        # four gates from pred to the twin AND functions; mc holds pred_4 HI
        inverter(w, "MCI", "mc", "mc_bar")
        + inverter(w, "I1", "pred", "pred_1")
        + inverter(w, "I2", "pred_1", "pred_2")
        + inverter(w, "I3", "pred_2", "pred_3")
        + nand(w, "G4", "pred_3", "mc_bar", "pred_4")
        # the NOR and, beside its series pair, the series pair that drains pred
        + nor(w, "AND", "succ", "pred_4", "go")
        + (Mos("MD1", "pmos", d="pred", g="succ", s="drain", w=w["D"]),
           Mos("MD2", "pmos", d="drain", g="pred_4", s="VDD", w=w["D"]))
        # three gates from the NOR to the lonesome pmos that fills succ
        + inverter(w, "I6", "go", "go_bar")
        + inverter(w, "I7", "go_bar", "fire")
        + inverter(w, "I8", "fire", "fire_bar")
        + (Mos("MF", "pmos", d="succ", g="fire_bar", s="VDD", w=w["F"]),
           Mos("MMC", "pmos", d="pred", g="mc_bar", s="VDD", w=w["MC"]))
        # keep succ LO while it is LO and the stage is not about to fill it
        + inverter(w, "KI", "succ", "succ_bar")
        + (Mos("MKS1", "nmos", d="keep_succ", g="succ_bar", s="VSS", w=KEEPER_W, l=KEEPER_L),
           Mos("MKS2", "nmos", d="succ", g="go_bar", s="keep_succ", w=KEEPER_W, l=KEEPER_L),
        # keep pred LO while mc is LO, pred is LO and succ is FULL
           Mos("MKP1", "nmos", d="keep_pred_1", g="mc_bar", s="VSS", w=KEEPER_W, l=KEEPER_L),
           Mos("MKP2", "nmos", d="keep_pred_2", g="pred_1", s="keep_pred_1", w=KEEPER_W, l=KEEPER_L),
           Mos("MKP3", "nmos", d="pred", g="succ", s="keep_pred_2", w=KEEPER_W, l=KEEPER_L)))
    model = Stage(drives=(Drive("pred", 1, "go", 0), Drive("succ", 1, "fire", 2), Drive("pred", 1, "mc", 2)),
                  keeps=(("pred", 0), ("succ", 0)), gate_input="succ", gate_count=3, go_gates=2)
    return devices, model


FORMS = {"hl": high_low, "lh": low_high}
FUNCTION = {"hl": "pred & succ & ~mc", "lh": "~pred & ~succ & ~mc"}
WHAT = {"hl": "9/1 GasP stage, pred HI-is-FULL, succ LO-is-FULL; master clear sets pred EMPTY",
        "lh": "9/1 GasP stage, pred LO-is-FULL, succ HI-is-FULL; master clear sets pred EMPTY"}

# drawn widths in sites; the layout refuses to build when it draws another
SITES = {"hl": 34, "lh": 40}

def _cell(form):
    devices, model = FORMS[form]()
    return Circuit(name=f"jw_gasp91_{form}", what=WHAT[form], inputs=("mc",), outputs=("fire",),
                   inouts=("pred", "succ"), devices=devices, function={"fire": FUNCTION[form]}, stage=model,
                   sites=SITES[form])


CELLS = {f"jw_gasp91_{form}": _cell(form) for form in FORMS}
