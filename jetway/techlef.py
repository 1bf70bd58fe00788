"""Technology LEF writer."""

import pathlib
import sys

from . import rules as r
from .template import T

GENERATOR = "jetway/techlef.py"
ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")
SITE = "jw_site"

# Digits after the point for a length: those of the database unit.
_DIGITS = len(f"{r.DBU:f}".rstrip("0").split(".")[1])


def _grid(v):
    """v (um) in grid steps; off the drawing grid is an error, not a rounding."""
    n = round(v / r.GRID)
    if abs(n * r.GRID - v) > r.DBU / 10:
        raise ValueError(f"{v} um is off the {r.GRID} um drawing grid")
    return n


def _um(v):
    """A length in um, on the drawing grid, with the fewest digits and at least one after the point."""
    text = f"{_grid(v) * r.GRID:.{_DIGITS}f}".rstrip("0")
    text = text + "0" if text.endswith(".") else text
    return "0.0" if text == "-0.0" else text


def _num(v):
    """A value that is not a length (ohm, pF/um2, pF/um, um2)."""
    return f"{v:.6G}"


def _metal_rules(layer):
    """(width, space, wide space, wide width, run, area, rule names, section) of a routing layer."""
    if layer == "Metal1":
        return r.M1_a, r.M1_b, r.M1_e, r.M1_e_width, r.M1_e_run, r.M1_d, "M1.a, M1.b, M1.e, M1.d", "5.16"
    return r.Mn_a, r.Mn_b, r.Mn_e, r.Mn_e_width, r.Mn_e_run, r.Mn_d, "Mn.a, Mn.b, Mn.e, Mn.d", "5.17"


def _tracks(layer):
    """(pitch, offset) of a routing layer."""
    if r.METAL_DIRECTION[layer] == "HORIZONTAL":
        pitch = r.snap(T.row_h / T.tracks)
        if [r.snap(k * pitch) for k in range(1, T.tracks)] != T.track_y:
            raise ValueError(f"{layer}: a pitch of {pitch} um misses the template's pin tracks")
        return pitch, 0
    return T.site_w, r.snap(T.site_w / 2)


def _cut(layer):
    """(cut width, cut space, array space, (side, end) below, (side, end) above, rule names, section)."""
    if layer == "Via1":
        return r.V1_a, r.V1_b, None, (r.V1_c, r.V1_c1), (r.Mn_c, r.Mn_c1), "V1.a, V1.b, V1.c, V1.c1, Mn.c, Mn.c1", "5.19"
    return r.Vn_a, r.Vn_b, r.Vn_b1, (r.Vn_c, r.Vn_c1), (r.Mn_c, r.Mn_c1), "Vn.a, Vn.b, Vn.b1, Vn.c, Vn.c1, Mn.c, Mn.c1", "5.20"


def _below_above(cut):
    i = CUTS.index(cut)
    return ROUTING[i], ROUTING[i + 1]


def pad(cut, metal):
    """(x, y) of the metal pad round one cut: end caps along the metal's direction, sides across it,
    no narrower than the metal's least width, and each half on the drawing grid (rounded up)."""
    size, _, _, below, above, _, _ = _cut(cut)
    side, end = below if metal == _below_above(cut)[0] else above
    along = _grid(size + 2 * end)
    across = max(_grid(size + 2 * side), _grid(_metal_rules(metal)[0]))
    along, across = along + along % 2, across + across % 2
    x, y = (along, across) if r.METAL_DIRECTION[metal] == "HORIZONTAL" else (across, along)
    return r.snap(x * r.GRID), r.snap(y * r.GRID)


def _rect(w, h):
    return f"RECT {_um(-w / 2)} {_um(-h / 2)} {_um(w / 2)} {_um(h / 2)} ;"


def _routing_layer(layer):
    width, space, wide_space, wide_width, run, area, names, section = _metal_rules(layer)
    pitch, offset = _tracks(layer)
    return [
        f"# {names} ({r.DOCUMENT}, section {section})",
        f"LAYER {layer}",
        "  TYPE ROUTING ;",
        f"  DIRECTION {r.METAL_DIRECTION[layer]} ;",
        f"  PITCH {_um(pitch)} ;",
        f"  OFFSET {_um(offset)} ;",
        f"  WIDTH {_um(width)} ;",
        "  SPACINGTABLE",
        f"    PARALLELRUNLENGTH {_um(0)} {_um(run)}",
        f"    WIDTH {_um(0)} {_um(space)} {_um(space)}",
        f"    WIDTH {_um(wide_width)} {_um(space)} {_um(wide_space)} ;",
        f"  AREA {_num(area)} ;",
        f"  THICKNESS {_um(r.METAL_THICKNESS[layer])} ;",
        f"  HEIGHT {_um(r.METAL_HEIGHT[layer])} ;",
        f"  RESISTANCE RPERSQ {_num(r.METAL_RPERSQ[layer])} ;",
        f"  CAPACITANCE CPERSQDIST {_num(r.METAL_CPERSQDIST[layer])} ;",
        f"  EDGECAPACITANCE {_num(r.METAL_EDGECAP[layer])} ;",
        f"END {layer}",
        "",
    ]


def _cut_layer(layer):
    size, space, _, below, above, names, section = _cut(layer)
    return [
        f"# {names} ({r.DOCUMENT}, sections {section} and 5.17)",
        f"LAYER {layer}",
        "  TYPE CUT ;",
        f"  WIDTH {_um(size)} ;",
        f"  SPACING {_um(space)} ;",
        f"  ENCLOSURE BELOW {_um(below[0])} {_um(below[1])} ;",
        f"  ENCLOSURE ABOVE {_um(above[0])} {_um(above[1])} ;",
        f"  RESISTANCE {_num(r.CUT_RESISTANCE[layer])} ;",
        f"END {layer}",
        "",
    ]


def _cont_layer():
    return [
        f"# Cnt.a, Cnt.b (section 5.14); M1.c, M1.c1 (section 5.16), {r.DOCUMENT}",
        "LAYER Cont",
        "  TYPE CUT ;",
        f"  WIDTH {_um(r.Cnt_a)} ;",
        f"  SPACING {_um(r.Cnt_b)} ;",
        f"  ENCLOSURE ABOVE {_um(r.M1_c)} {_um(r.M1_c1)} ;",
        f"  RESISTANCE {_num(r.CUT_RESISTANCE['Cont'])} ;",
        "END Cont",
        "",
    ]


def via_name(cut):
    return f"jw_{cut.lower()}"


def _via(cut):
    size = _cut(cut)[0]
    out = [f"VIA {via_name(cut)} DEFAULT"]
    for layer in _below_above(cut)[:1] + (cut,) + _below_above(cut)[1:]:
        w, h = (size, size) if layer == cut else pad(cut, layer)
        out += [f"  LAYER {layer} ;", f"    {_rect(w, h)}"]
    return out + [f"END {via_name(cut)}", ""]


def _via_rule(cut):
    size, _, array_space, below, above, _, _ = _cut(cut)
    lower, upper = _below_above(cut)
    step = _um(size + array_space)
    name = f"{via_name(cut)}_array"
    return [
        f"VIARULE {name} GENERATE",
        f"  LAYER {lower} ;",
        f"    ENCLOSURE {_um(below[1])} {_um(below[0])} ;",
        f"  LAYER {upper} ;",
        f"    ENCLOSURE {_um(above[1])} {_um(above[0])} ;",
        f"  LAYER {cut} ;",
        f"    {_rect(size, size)}",
        f"    SPACING {step} BY {step} ;",
        f"    RESISTANCE {_num(r.CUT_RESISTANCE[cut])} ;",
        f"END {name}",
        "",
    ]


def _header():
    return [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]


def site():
    """The SITE block, the same in the technology LEF and the site LEF."""
    return [
        f"# One site: the template's site width by its row height ({T.tracks} Metal1 tracks).",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_um(T.site_w)} BY {_um(T.row_h)} ;",
        f"END {SITE}",
        "",
    ]


def text():
    if pad("Via1", "Metal1") != T.via1_pad:
        raise ValueError(f"the Via1 pad on Metal1 {pad('Via1', 'Metal1')} is not the template's {T.via1_pad}")
    out = [
        f"# Generated by {GENERATOR} from jetway/rules.py and jetway/template.py; do not edit.",
        f"# Technology LEF of the jetway library on {r.KIT}: SITE {SITE}, GatPoly to Metal5.",
        f"# Rules from {r.DOCUMENT}; sheet resistance, capacitance and layer heights as the kit's",
        "# technology LEF gives them.",
    ]
    out += _header()
    out += [
        "UNITS",
        f"  DATABASE MICRONS {round(1 / r.DBU)} ;",
        "END UNITS",
        "",
        f"MANUFACTURINGGRID {_um(r.GRID)} ;",
        "",
    ]
    out += site()
    out += [
        "LAYER GatPoly",
        "  TYPE MASTERSLICE ;",
        "END GatPoly",
        "",
    ]
    out += _cont_layer()
    for i, metal in enumerate(ROUTING):
        out += _routing_layer(metal)
        if i < len(CUTS):
            out += _cut_layer(CUTS[i])
    out += ["# Fixed vias: end caps along each metal's preferred direction; one Via1 only."]
    for cut in CUTS:
        out += _via(cut)
    out += ["# Via arrays for the power grid, Via2 to Via4 only: a Via1 rule could turn the Metal1 pad."]
    for cut in CUTS[1:]:
        out += _via_rule(cut)
    out += ["END LIBRARY"]
    return "\n".join(out) + "\n"


def site_text():
    # no UNITS: a library LEF takes the units of the technology read before it, and OpenROAD
    # discards one whose UNITS are finer than the technology's
    out = [
        f"# Generated by {GENERATOR} from jetway/template.py; do not edit.",
        f"# Site LEF of the jetway library: SITE {SITE} alone, to read after the kit's technology LEF",
        "# in place of jw_tech.lef. It holds no layers, vias or rules: the kit's technology LEF gives them.",
    ]
    out += _header()
    out += site()
    out += ["END LIBRARY"]
    return "\n".join(out) + "\n"


def write(path, make=text):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(make())


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python -m jetway.techlef TECH.lef [SITE.lef]")
    write(sys.argv[1])
    if len(sys.argv) == 3:
        write(sys.argv[2], site_text)
