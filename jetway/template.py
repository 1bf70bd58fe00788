"""Template of the jetway row."""

import dataclasses

from . import rules as r


class TemplateError(ValueError):
    """A template value breaks a kit rule; the message starts with the rule's name."""


def _ge(a, b):
    """a >= b on the drawing grid (both in um)."""
    return round(a / r.GRID) >= round(b / r.GRID)


@dataclasses.dataclass(frozen=True)
class Template:
    tracks: int = 8                 # Metal1 tracks of the kit's 0.42 um pitch in one row
    site_w: float = r.KIT_PITCH_X   # one site: the kit's Metal2 pitch
    rail_w: float = 0.24            # Metal1 rail width, centred on the cell edge (half inside)
    well_y: float = 1.445           # NWell and pSD band from here to the cell top
    pin_w: float = r.M1_a           # Metal1 pin width on a track
    keeper_wl_max: float = 0.5      # a device with W/L <= this is a keeper (weak)
    tap_pitch: float = 36.0         # the most from one jw_tap to the next in a row, centre to centre
    tap_sites: int = 2              # jw_tap width in sites

    # Derived numbers -------------------------------------------------------------------------
    @property
    def row_h(self):
        return r.snap(self.tracks * r.KIT_PITCH_Y)

    @property
    def track_y(self):
        """Metal1 pin tracks inside the cell: y = 0.42 k, k = 1 .. tracks - 1."""
        return [r.snap(k * r.KIT_PITCH_Y) for k in range(1, self.tracks)]

    def m2_track_x(self, width):
        """Metal2 tracks over a cell of this width: site centres."""
        n = round(width / self.site_w)
        return [r.snap((j + 0.5) * self.site_w) for j in range(n)]

    @property
    def rail_in(self):
        """How far the rail reaches into the cell."""
        return r.snap(self.rail_w / 2)

    @property
    def via1_pad(self):
        """The Metal1 pad of the library's Via1: (x, y). Its end caps (V1.c1) lie along Metal1's
        direction (x); the sides (V1.c) face the rails. The technology LEF defines no other Via1."""
        return (r.snap(r.V1_a + 2 * r.V1_c1), r.snap(r.V1_a + 2 * r.V1_c))

    @property
    def via1_pad_turned(self):
        """The same pad turned, end caps facing the rails: the shape that the template forbids."""
        x, y = self.via1_pad
        return (y, x)

    @property
    def poly_edge(self):
        """Least distance from GatPoly to a cell edge: half of Gat.b, so mirrored or abutted cells keep Gat.b."""
        return r.snap(r.Gat_b / 2)

    @property
    def activ_edge(self):
        """Least distance from Activ to a side edge: half of Act.b."""
        return r.snap(r.Act_b / 2)

    @property
    def metal_edge(self):
        """Least distance from inner Metal1 to a side edge: half of M1.b."""
        return r.snap(r.M1_b / 2)

    @property
    def psd_over(self):
        """How far the band's pSD reaches past each side edge: a PMOS Activ at activ_edge from the
        edge then has pSD.c of pSD round it, whatever stands beside the cell. Abutted cells' pSD
        overlaps and merges, so the band runs unbroken along a row."""
        return r.snap(max(0.0, r.pSD_c - self.activ_edge))

    @property
    def n_bot(self):
        """Lowest NMOS Activ edge: the gate's end cap (Gat.c) must keep poly_edge to the VSS edge."""
        return r.snap(self.poly_edge + r.Gat_c)

    @property
    def p_top(self):
        """Highest PMOS Activ edge: NWell (NW.c) and pSD (pSD.i) end at the cell top, and the end cap
        (Gat.c) keeps poly_edge."""
        return r.snap(self.row_h - max(r.NW_c, r.pSD_i, self.poly_edge + r.Gat_c))

    @property
    def n_top(self):
        """Highest NMOS Activ edge: NW.d from the NWell edge, pSD.j from the pSD edge."""
        return r.snap(self.well_y - max(r.NW_d, r.pSD_j))

    @property
    def p_bot(self):
        """Lowest PMOS Activ edge: NW.c and pSD.i inside the band."""
        return r.snap(self.well_y + max(r.NW_c, r.pSD_i))

    @property
    def wn_max(self):
        """The widest NMOS finger the row takes."""
        return r.snap(self.n_top - self.n_bot)

    @property
    def wp_max(self):
        """The widest PMOS finger the row takes."""
        return r.snap(self.p_top - self.p_bot)

    @property
    def gate_pitch(self):
        """Contact column centre to gate centre: Cnt.f from the gate, half a contact and half a gate."""
        return r.snap(r.Cnt_a / 2 + r.Cnt_f + r.Gat_a / 2)

    @property
    def cont_end(self):
        """Activ beyond a contact column's centre: half a contact and Cnt.c."""
        return r.snap(r.Cnt_a / 2 + r.Cnt_c)

    @property
    def cont_pitch(self):
        return r.snap(r.Cnt_a + r.Cnt_b)

    # jw_tap -----------------------------------------------------------------------------------
    @property
    def tap_w(self):
        return r.snap(self.tap_sites * self.site_w)

    @property
    def sub_psd_in(self):
        """The tap's substrate-tie pSD keeps half of pSD.b from every cell edge, so two taps that meet
        (side by side or mirrored across VSS) keep pSD.b between their pSD."""
        return r.snap(r.pSD_b / 2)

    @property
    def sub_tie(self):
        """The substrate tie's Activ (x0, y0, x1, y1) in jw_tap: pSD.c1 inside its pSD, NW.f below the
        NWell, and its pSD pSD.b below the neighbours' pSD band."""
        e = r.snap(self.sub_psd_in + r.pSD_c1)
        top = min(self.well_y - r.NW_f, self.well_y - r.pSD_b - r.pSD_c1)
        return (e, e, r.snap(self.tap_w - e), r.snap(top))

    @property
    def well_tie(self):
        """The NWell tie's Activ in jw_tap (x0, y0, x1, y1). The band's pSD stays over the rest of the
        band, with a hole open to the PWell round the tie: pSD.d1 from the tie, and the pSD left at
        each side (with psd_over outside the edge) and over the top at least pSD.a wide. NW.e keeps
        the tie inside the band."""
        side = max(r.NW_e, r.pSD_a - self.psd_over + r.pSD_d1)
        top = max(r.NW_e, r.pSD_a + r.pSD_d1)
        return (r.snap(side), r.snap(self.well_y + r.NW_e), r.snap(self.tap_w - side), r.snap(self.row_h - top))

    # The check ----------------------------------------------------------------------------------
    def problems(self):
        """Every kit rule that the template breaks, as (rule, text), in the order checked."""
        found = []

        def need(ok, rule, text):
            if not ok:
                found.append((rule, text))

        h = self.row_h
        for name, v in dataclasses.asdict(self).items():
            if isinstance(v, float) and name != "keeper_wl_max":
                need(r.on_grid(v), "grid", f"{name} = {v} is off the {r.GRID} um drawing grid")
        need(r.on_grid(self.rail_w / 2), "grid", f"half the rail width ({self.rail_w / 2}) is off the drawing grid")

        # keep the merged rail under M1.e's width step
        need(_ge(self.rail_w, r.M1_a), "M1.a", f"rail width {self.rail_w} under {r.M1_a}")
        need(self.rail_w < r.M1_e_width - 1e-9, "M1.e",
             f"rail width {self.rail_w} is not under {r.M1_e_width}, so M1.e's wider spacing would apply to track 1")

        # prove the Via1 pad on the outer tracks
        _, pad_y = self.via1_pad
        low = self.track_y[0] - pad_y / 2
        need(_ge(low - self.rail_in, r.M1_b), "M1.b",
             f"a Via1 pad on track 1 reaches {low:.3f} um; the VSS rail ends at {self.rail_in}: under {r.M1_b}")
        high = self.track_y[-1] + pad_y / 2
        need(_ge(h - self.rail_in - high, r.M1_b), "M1.b",
             f"a Via1 pad on the top track reaches {high:.3f} um; the VDD rail starts at {h - self.rail_in:.3f}")
        need(_ge(r.KIT_PITCH_Y - pad_y, r.M1_b), "M1.b", f"Via1 pads {pad_y} um tall on neighbouring tracks")
        need(_ge(self.pin_w, r.M1_a), "M1.a", f"pin width {self.pin_w} under {r.M1_a}")

        # check the wells and the finger room
        need(_ge(h - self.well_y, r.NW_a), "NW.a", f"NWell band {h - self.well_y:.3f} um under {r.NW_a}")
        need(_ge(h - self.well_y, r.pSD_a), "pSD.a", f"pSD band {h - self.well_y:.3f} um under {r.pSD_a}")
        need(_ge(self.wn_max, r.Act_a), "Act.a",
             f"NMOS room {self.wn_max:.3f} um (NW.d / pSD.j to the well edge at {self.well_y}) under {r.Act_a}")
        need(_ge(self.wp_max, r.Act_a), "Act.a",
             f"PMOS room {self.wp_max:.3f} um (NW.c / pSD.i inside the band from {self.well_y}) under {r.Act_a}")
        need(_ge(self.site_w, r.Mn_a + r.Mn_b), "Mn.b", f"site width {self.site_w} is under one Metal2 pitch")

        # check the ties of jw_tap
        x0, y0, x1, y1 = self.sub_tie
        need(_ge(x1 - x0, r.Cnt_a + 2 * r.Cnt_c), "Cnt.c", f"substrate tie {x1 - x0:.3f} um wide holds no contact")
        need(_ge(y1 - y0, r.Cnt_a + 2 * r.Cnt_c), "NW.f", f"substrate tie {y1 - y0:.3f} um tall holds no contact")
        x0, y0, x1, y1 = self.well_tie
        need(_ge(x1 - x0, r.Cnt_a + 2 * r.Cnt_c), "NW.e", f"NWell tie {x1 - x0:.3f} um wide holds no contact")
        need(_ge(y1 - y0, r.Cnt_a + 2 * r.Cnt_c), "NW.e", f"NWell tie {y1 - y0:.3f} um tall holds no contact")

        # a cell between two taps lies at most half the pitch from the nearer one
        need(self.tap_pitch / 2 <= r.LU_a + 1e-9, "LU.a",
             f"tap pitch {self.tap_pitch} um leaves a cell more than {r.LU_a} um from an NWell tie")
        need(self.tap_pitch / 2 <= r.LU_b + 1e-9, "LU.b",
             f"tap pitch {self.tap_pitch} um leaves a cell more than {r.LU_b} um from a substrate tie")
        need(0 < self.keeper_wl_max < 1, "keeper", "the keeper W/L limit must lie between 0 and 1")
        need(KEEPER_W / KEEPER_L <= self.keeper_wl_max + 1e-12, "keeper",
             f"keeper devices {KEEPER_W} / {KEEPER_L} um are over the W/L limit {self.keeper_wl_max}")
        return found

    def check(self):
        """Raise TemplateError, naming the rule, if a template value breaks a kit rule."""
        found = self.problems()
        if found:
            rule, text = found[0]
            raise TemplateError(f"{rule}: {text}")
        return self


# the most routed wire on a state wire, besides the pins of its two stages
STATE_WIRE_MAX_FF = 10.0

# the most load on a stage's fire pin: one fire amplifier or two latches
FIRE_MAX_FF = 5.0

# keepers at the least width and a long channel, under the keeper limit
KEEPER_W = r.Act_a
KEEPER_L = 0.35

# device widths of the 6/4 stage in um, (N, P) for an inverter
GASP64_WIDTH = {
    "I1": (0.40, 0.45),
    "NOR": (0.15, 1.20),
    "I2": (0.70, 0.80),
    "I3": (0.70, 1.40),
    "I4": (0.15, 0.22),
    "KI": (0.15, 0.22),
    "P": 0.80,
    "D": 0.70,
    "MC": 0.30,
    "MCI": (0.15, 0.22),
    "MCP": 0.45,
}

# channel lengths of the 6/4 stage's logic in um; all at the least, because the drawn wiring on each
# inner net already brings each gate's delay near one FO3 of jw_inv_1
GASP64_LENGTH = {
    "I1": r.L_MIN,
    "NOR": r.L_MIN,
    "I2": r.L_MIN,
    "I3": r.L_MIN,
    "I4": r.L_MIN,
    "KI": r.L_MIN,
    "P": r.L_MIN,
    "D": r.L_MIN,
    "MC": r.L_MIN,
    "MCI": r.L_MIN,
    "MCP": r.L_MIN,
}

# device widths of the 9/1 stages in um by form, (N, P) for an inverter or a two-input gate; D is
# each device of the drain pair and F the lonesome fill, nmos in hl and pmos in lh. The pred chain's
# fourth gate G4 takes mc, and AND is the NAND (hl) or NOR (lh) beside the drain pair
GASP91_WIDTH = {
    "hl": {"I1": (0.30, 0.45), "I2": (0.30, 0.45), "I3": (0.40, 0.60), "G4": (0.40, 1.20), "AND": (0.80, 0.40),
           "I6": (0.45, 1.40), "I7": (0.30, 0.50), "I8": (0.60, 1.00), "KI": (0.15, 0.22),
           "D": 1.40, "F": 1.20, "MC": 0.30},
    "lh": {"I1": (0.30, 0.45), "I2": (0.30, 0.45), "I3": (0.40, 0.60), "G4": (0.80, 0.60), "AND": (0.40, 1.60),
           "I6": (0.50, 0.90), "I7": (0.70, 1.40), "I8": (0.60, 1.20), "KI": (0.15, 0.22), "MCI": (0.15, 0.22),
           "D": 2.40, "F": 2.00, "MC": 0.45},
}

# device widths of jw_latch_1 in um, (N, P) for an inverter or a transmission gate; the output
# inverter is the kit's drive 1, the fire inverter and the feedback at the least, to keep fire's load small
LATCH_WIDTH = {
    "ID": (0.30, 0.45),
    "TG": (0.30, 0.45),
    "IF": (r.Act_a, 0.22),
    "FB": (r.Act_a, 0.22),
    "IQ": (r.KIT_INV_1_WN, r.KIT_INV_1_WP),
    "IE": (r.Act_a, 0.22),
}

# device widths of the datapath cells in um, (N, P) for an inverter. A mux's and a bus driver's
# stacked devices each take the width given; the output devices of drives 2 and 4 match the kit's
# sg13g2_buf_2 and sg13g2_buf_4, so that the comparison beside the kit is at equal drive
FIREAMP_WIDTH = {
    "jw_fireamp_2": {"I1": (0.64, 1.00), "I2": (1.48, 2.24)},
    "jw_fireamp_4": {"I1": (0.74, 1.68), "I2": (2.96, 4.48)},
}
MUX2_WIDTH = {
    "jw_mux2_1": {"IS": (0.42, 0.64), "M": (0.74, 1.00), "IX": (r.KIT_INV_1_WN, r.KIT_INV_1_WP)},
    "jw_mux2_2": {"IS": (0.42, 0.64), "M": (0.74, 1.00), "IX": (2 * r.KIT_INV_1_WN, 2 * r.KIT_INV_1_WP)},
}
TBUF_WIDTH = {"IA": (0.64, 1.00), "IE": (0.42, 0.64), "Z": (1.48, 2.24)}
# a tie's devices: the diode that starts it, the keeper that finishes it and the output device
TIE_WIDTH = {"diode": r.Act_a, "keeper": 0.30, "output": 0.74}

# gates the loop check must count in each kind of stage, keyed by its cells' common prefix: forward
# pred to succ, reverse succ to pred, and the shortest loop through each state wire
LOOP_COUNTS = {
    "jw_gasp64": {"cells": ("jw_gasp64_e", "jw_gasp64_f"), "forward": 6, "reverse": 4, "loop": 5},
    "jw_gasp91": {"cells": ("jw_gasp91_hl", "jw_gasp91_lh"), "forward": 9, "reverse": 1, "loop": 5},
}

# gates from fire to fire along the two-FIFO demonstrator's forward path
DEMO_FIRE_COUNTS = (("fire[2]", "fire[3]", 8), ("fire[3]", "fire[4]", 10), ("fire[4]", "fire[5]", 6))


def is_keeper(w, l, limit=None):
    """The one comparison that tells a keeper from logic: W/L <= the template's limit."""
    limit = T.keeper_wl_max if limit is None else limit
    return w / l <= limit + 1e-12


T = Template().check()
