"""Rule table of the kit."""

KIT = "ihp-sg13g2"
DOCUMENT = "SG13G2 Layout Rules, Rev. 0.4"

# Section 3.1, Grid Rules: all features on a 5 nm drawing grid.
GRID = 0.005
DBU = 0.001  # GDS database unit, um

# Section 2, Layer Table: (GDS number, datatype).
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# A rule is (name, section, value). Values in um, areas in um2.
R = {}


def _rule(name, section, value, what):
    R[name] = (section, value, what)
    return value


# 5.1 NWell
NW_a = _rule("NW.a", "5.1", 0.62, "Min. NWell width")
NW_b = _rule("NW.b", "5.1", 0.62, "Min. NWell space or notch (same net)")
NW_c = _rule("NW.c", "5.1", 0.31, "Min. NWell enclosure of P+Activ not inside ThickGateOx")
NW_d = _rule("NW.d", "5.1", 0.31, "Min. NWell space to external N+Activ not inside ThickGateOx")
NW_e = _rule("NW.e", "5.1", 0.24, "Min. NWell enclosure of NWell tie in N+Activ")
NW_f = _rule("NW.f", "5.1", 0.24, "Min. NWell space to substrate tie in P+Activ")
# 5.5 Activ
Act_a = _rule("Act.a", "5.5", 0.15, "Min. Activ width")
Act_b = _rule("Act.b", "5.5", 0.21, "Min. Activ space or notch")
Act_c = _rule("Act.c", "5.5", 0.23, "Min. Activ drain/source extension")
Act_d = _rule("Act.d", "5.5", 0.122, "Min. Activ area (um2)")
# 5.8 GatPoly
Gat_a = _rule("Gat.a", "5.8", 0.13, "Min. GatPoly width (1.2 V channel length)")
Gat_b = _rule("Gat.b", "5.8", 0.18, "Min. GatPoly space or notch")
Gat_c = _rule("Gat.c", "5.8", 0.18, "Min. GatPoly extension over Activ (end cap)")
Gat_d = _rule("Gat.d", "5.8", 0.07, "Min. GatPoly space to Activ")
Gat_e = _rule("Gat.e", "5.8", 0.09, "Min. GatPoly area (um2)")
# 5.10 pSD
pSD_a = _rule("pSD.a", "5.10", 0.31, "Min. pSD width")
pSD_b = _rule("pSD.b", "5.10", 0.31, "Min. pSD space or notch")
pSD_c = _rule("pSD.c", "5.10", 0.18, "Min. pSD enclosure of P+Activ in NWell")
pSD_c1 = _rule("pSD.c1", "5.10", 0.03, "Min. pSD enclosure of P+Activ in PWell")
pSD_d = _rule("pSD.d", "5.10", 0.18, "Min. pSD space to unrelated N+Activ in PWell")
pSD_d1 = _rule("pSD.d1", "5.10", 0.03, "Min. pSD space to N+Activ in NWell")
pSD_i = _rule("pSD.i", "5.10", 0.30, "Min. pSD enclosure of PFET gate not inside ThickGateOx")
pSD_j = _rule("pSD.j", "5.10", 0.30, "Min. pSD space to NFET gate not inside ThickGateOx")
pSD_k = _rule("pSD.k", "5.10", 0.25, "Min. pSD area (um2)")
# 5.14 Cont
Cnt_a = _rule("Cnt.a", "5.14", 0.16, "Min. and max. Cont width")
Cnt_b = _rule("Cnt.b", "5.14", 0.18, "Min. Cont space")
Cnt_c = _rule("Cnt.c", "5.14", 0.07, "Min. Activ enclosure of Cont")
Cnt_d = _rule("Cnt.d", "5.14", 0.07, "Min. GatPoly enclosure of Cont")
Cnt_e = _rule("Cnt.e", "5.14", 0.14, "Min. Cont on GatPoly space to Activ")
Cnt_f = _rule("Cnt.f", "5.14", 0.11, "Min. Cont on Activ space to GatPoly")
Cnt_g1 = _rule("Cnt.g1", "5.14", 0.09, "Min. pSD space to Cont on nSD-Activ")
Cnt_g2 = _rule("Cnt.g2", "5.14", 0.09, "Min. pSD overlap of Cont on pSD-Activ")
# 5.16 Metal1
M1_a = _rule("M1.a", "5.16", 0.16, "Min. Metal1 width")
M1_b = _rule("M1.b", "5.16", 0.18, "Min. Metal1 space or notch")
M1_c = _rule("M1.c", "5.16", 0.00, "Min. Metal1 enclosure of Cont")
M1_c1 = _rule("M1.c1", "5.16", 0.05, "Min. Metal1 endcap enclosure of Cont")
M1_d = _rule("M1.d", "5.16", 0.09, "Min. Metal1 area (um2)")
M1_e = _rule("M1.e", "5.16", 0.22, "Min. Metal1 space where one line is wider than 0.3 um over a run of more than 1.0 um")
M1_e_width = _rule("M1.e.width", "5.16", 0.30, "the width above which M1.e applies")
M1_e_run = _rule("M1.e.run", "5.16", 1.00, "the parallel run above which M1.e applies")
# 5.17 Metal(n=2-5)
Mn_a = _rule("Mn.a", "5.17", 0.20, "Min. Metal(n) width")
Mn_b = _rule("Mn.b", "5.17", 0.21, "Min. Metal(n) space or notch")
Mn_c = _rule("Mn.c", "5.17", 0.005, "Min. Metal(n) enclosure of Via(n-1)")
Mn_c1 = _rule("Mn.c1", "5.17", 0.05, "Min. Metal(n) endcap enclosure of Via(n-1)")
Mn_d = _rule("Mn.d", "5.17", 0.144, "Min. Metal(n) area (um2)")
Mn_e = _rule("Mn.e", "5.17", 0.24, "Min. Metal(n) space where one line is wider than 0.39 um over a run of more than 1.0 um")
Mn_e_width = _rule("Mn.e.width", "5.17", 0.39, "the width above which Mn.e applies")
Mn_e_run = _rule("Mn.e.run", "5.17", 1.00, "the parallel run above which Mn.e applies")
# 5.19 Via1 and 5.20 Via(n=2-4)
V1_a = _rule("V1.a", "5.19", 0.19, "Min. and max. Via1 width")
V1_b = _rule("V1.b", "5.19", 0.22, "Min. Via1 space")
V1_c = _rule("V1.c", "5.19", 0.01, "Min. Metal1 enclosure of Via1")
V1_c1 = _rule("V1.c1", "5.19", 0.05, "Min. Metal1 endcap enclosure of Via1")
Vn_a = _rule("Vn.a", "5.20", 0.19, "Min. and max. Via(n) width")
Vn_b = _rule("Vn.b", "5.20", 0.22, "Min. Via(n) space")
Vn_b1 = _rule("Vn.b1", "5.20", 0.29, "Min. Via(n) space in an array of more than 3 rows and more than 3 columns")
Vn_c = _rule("Vn.c", "5.20", 0.005, "Min. Metal(n) enclosure of Via(n)")
Vn_c1 = _rule("Vn.c1", "5.20", 0.05, "Min. Metal(n) endcap enclosure of Via(n)")
# 7.2.2 Additional Rules for Substrate and NWell Ties (latch-up)
LU_a = _rule("LU.a", "7.2.2", 20.0, "Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie")
LU_b = _rule("LU.b", "7.2.2", 20.0, "Max. space from any portion of N+Activ inside PWell to a pSD-PWell tie")

# Metal sheet resistance (ohm/sq) and capacitance, and the routing layers' directions and pitches,
# as the kit's technology LEF (sg13g2_tech.lef of sg13g2_stdcell) gives them for Metal1 to Metal5.
# The technology LEF that jetway writes takes its electrical numbers from here.
METAL_RPERSQ = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103}
METAL_CPERSQDIST = {"Metal1": 3.49e-05, "Metal2": 1.81e-05, "Metal3": 1.20e-05, "Metal4": 8.94e-06, "Metal5": 7.13e-06}
METAL_EDGECAP = {"Metal1": 3.16e-05, "Metal2": 4.47e-05, "Metal3": 4.48e-05, "Metal4": 4.50e-05, "Metal5": 4.37e-05}
METAL_THICKNESS = {"Metal1": 0.40, "Metal2": 0.45, "Metal3": 0.45, "Metal4": 0.45, "Metal5": 0.45}
METAL_HEIGHT = {"Metal1": 0.93, "Metal2": 1.88, "Metal3": 2.88, "Metal4": 3.88, "Metal5": 4.88}
CUT_RESISTANCE = {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0}
METAL_DIRECTION = {"Metal1": "HORIZONTAL", "Metal2": "VERTICAL", "Metal3": "HORIZONTAL",
                   "Metal4": "VERTICAL", "Metal5": "HORIZONTAL"}
KIT_PITCH_Y = 0.42   # the kit's horizontal-layer pitch (Metal1, Metal3, Metal5)
KIT_PITCH_X = 0.48   # the kit's vertical-layer pitch (Metal2, Metal4) and CoreSite width

# Devices: the 1.2 V core devices only, at their least channel length (Gat.a1, Gat.a2).
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
L_MIN = Gat_a

# Supply and corners: the locked specification holds the same; here for the benches' headers.
VDD = 1.2
CORNERS = {"tt": {"process": "mos_tt", "vdd": 1.20, "temp": 25},
           "ss": {"process": "mos_ss", "vdd": 1.08, "temp": 125}}

# The kit's one OpenRCX rule set, under $PDK_ROOT, for the routed block's wires.
RCX_RULES = "ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules"

# The kit's nearest cells, for comparison only (read from the kit's LEF, never copied).
KIT_INV_1 = "sg13g2_inv_1"
KIT_INV_1_AREA = 5.4432  # um2: SIZE 1.44 BY 3.78 in sg13g2_stdcell.lef
KIT_INV_1_WN = 0.74      # um: MN0 of sg13g2_inv_1 in sg13g2_stdcell.cdl
KIT_INV_1_WP = 1.12      # um: MP0 of sg13g2_inv_1 in sg13g2_stdcell.cdl
KIT_ROW = 3.78           # um: SITE CoreSite height in sg13g2_stdcell.lef


def on_grid(value):
    """True if value (um) lies on the drawing grid."""
    return abs(round(value / GRID) * GRID - value) < 1e-9


def snap(value):
    """value rounded to the drawing grid."""
    return round(round(value / GRID) * GRID, 6)
