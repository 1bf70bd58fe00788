"""Circuits of the 6/4 GasP stages."""

from jetway.circuit import Circuit, Drive, Mos, Stage
from jetway.template import GASP64_LENGTH, GASP64_WIDTH, KEEPER_L, KEEPER_W

WIDTH = GASP64_WIDTH
LENGTH = GASP64_LENGTH


def inverter(name, a, y):
    wn, wp = WIDTH[name]
    return (Mos(f"M{name}N", "nmos", d=y, g=a, s="VSS", w=wn, l=LENGTH[name]),
            Mos(f"M{name}P", "pmos", d=y, g=a, s="VDD", w=wp, l=LENGTH[name]))


def stage(form):
    """The devices of one 6/4 stage; form "e" clears pred EMPTY, "f" clears it FULL."""
    wn, wp = WIDTH["NOR"]
    nor = LENGTH["NOR"]
    devices = (
        inverter("I1", "pred", "pred_bar")
        # three-input NOR: pred full, succ empty, not clearing
        + (Mos("MN1", "nmos", d="go", g="pred_bar", s="VSS", w=wn, l=nor),
           Mos("MN2", "nmos", d="go", g="succ", s="VSS", w=wn, l=nor),
           Mos("MN3", "nmos", d="go", g="mc", s="VSS", w=wn, l=nor),
           Mos("MNP1", "pmos", d="nor_a", g="mc", s="VDD", w=wp, l=nor),
           Mos("MNP2", "pmos", d="nor_b", g="pred_bar", s="nor_a", w=wp, l=nor),
           Mos("MNP3", "pmos", d="go", g="succ", s="nor_b", w=wp, l=nor))
        + inverter("I2", "go", "go_bar")
        + inverter("I3", "go_bar", "fire")
        + inverter("I4", "fire", "fire_bar")
        + (Mos("MP", "pmos", d="succ", g="fire_bar", s="VDD", w=WIDTH["P"], l=LENGTH["P"]),
           Mos("MD", "nmos", d="pred", g="fire", s="VSS", w=WIDTH["D"], l=LENGTH["D"]))
        + inverter("KI", "succ", "succ_bar")
        # keep pred HI while it is HI and the stage is not about to drain it
        + (Mos("MKH1", "pmos", d="keep_high", g="pred_bar", s="VDD", w=KEEPER_W, l=KEEPER_L),
           Mos("MKH2", "pmos", d="pred", g="go", s="keep_high", w=KEEPER_W, l=KEEPER_L),
        # keep succ LO while it is LO and the stage is not about to fill it
           Mos("MKL1", "nmos", d="keep_low", g="succ_bar", s="VSS", w=KEEPER_W, l=KEEPER_L),
           Mos("MKL2", "nmos", d="succ", g="go_bar", s="keep_low", w=KEEPER_W, l=KEEPER_L)))
    if form == "e":
        devices += (Mos("MMC", "nmos", d="pred", g="mc", s="VSS", w=WIDTH["MC"], l=LENGTH["MC"]),)
    else:
        devices += inverter("MCI", "mc", "mc_bar")
        devices += (Mos("MMC", "pmos", d="pred", g="mc_bar", s="VDD", w=WIDTH["MCP"], l=LENGTH["MCP"]),)
    return devices


def model(form):
    """The Verilog model's view of a stage: D drains pred one gate after fire, I4 and P fill succ two
    gates after it, and master clear drives pred through MMC, or MCI and MCP. succ reaches fire
    through N, I2 and I3."""
    clear = Drive("pred", 0, "mc", 1) if form == "e" else Drive("pred", 1, "mc", 2)
    return Stage(drives=(Drive("pred", 0, "fire", 1), Drive("succ", 1, "fire", 2), clear),
                 keeps=(("pred", 1), ("succ", 0)), gate_input="succ", gate_count=3)


# drawn widths in sites; the layout refuses to build when it draws another
SITES = {"e": 25, "f": 28}

CELLS = {
    f"jw_gasp64_{form}": Circuit(
        name=f"jw_gasp64_{form}",
        what=f"6/4 GasP stage; master clear sets pred {'EMPTY' if form == 'e' else 'FULL'}",
        inputs=("mc",), outputs=("fire",), inouts=("pred", "succ"),
        devices=stage(form),
        function={"fire": "pred & ~succ & ~mc"},
        stage=model(form),
        sites=SITES[form])
    for form in ("e", "f")
}
