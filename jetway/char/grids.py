"""Characterisation grids and bounds."""

import math

from jetway.template import FIRE_MAX_FF

# input slews, 20 to 80 percent of the swing, in ns
SLEWS_NS = (0.01, 0.03, 0.08, 0.2, 0.5)

# output loads by pin class in pF, the last being the pin's max_capacitance
LOADS_PF = {
    "drive1": (0.001, 0.004, 0.012, 0.035, 0.1),
    "drive2": (0.002, 0.008, 0.024, 0.07, 0.2),
    "drive4": (0.004, 0.016, 0.048, 0.14, 0.4),
    "fire": (0.0005, 0.001, 0.002, 0.0035, FIRE_MAX_FF / 1000),
}

# output pin class of each cell's output
PIN_CLASS = {
    ("jw_inv_1", "Y"): "drive1",
    ("jw_gasp64_e", "fire"): "fire",
    ("jw_gasp64_f", "fire"): "fire",
    ("jw_gasp91_hl", "fire"): "fire",
    ("jw_gasp91_lh", "fire"): "fire",
    ("jw_latch_1", "Q"): "drive1",
    ("jw_fireamp_2", "X"): "drive2",
    ("jw_fireamp_4", "X"): "drive4",
    ("jw_mux2_1", "X"): "drive1",
    ("jw_mux2_2", "X"): "drive2",
    ("jw_tbuf_2", "Z"): "drive2",
}

# units of the decks and of the Liberty
NS = 1e-9
PF = 1e-12
NW = 1e-9

# two netlists' device sizes agree within this share
SAME_SIZE = 1e-6

# first input edge, after the operating point
START_NS = 0.05

# run a little past the last measure, which a time step can overshoot
END_MARGIN_NS = 0.01

# a settled output lies within this share of the swing from its rail
SETTLED = 0.02

# a state in which a source held on an inout pin carries more than this many amperes is a fight
# with the cell's own driver, not a state at rest, and gives no leakage figure
FIGHT_A = 1e-6

# thresholds of the library header, as shares of the swing
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# time after an input edge for the output to settle: a base and a share per pF of load, the share
# divided by the output's drive (a 9/1 stage's seven gates from pred to fire take most of a
# nanosecond at ss)
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 30.0
DRIVE = {"drive1": 1, "drive2": 2, "drive4": 4, "fire": 1}

# largest time step as a share of the input ramp, never above this many ns
STEP_SHARE = 1 / 10
STEP_MAX_NS = 0.004

# a three-state output's enable and disable. Before the enable a hold resistor keeps the floating
# output at the rail other than its data's level, and draws under 0.2 uA once it is driven. For the
# disable a weak pull resistor to the other rail moves it once the driver lets go; jw_tbuf_2 holds
# its driven level within 1.3% of the rail against it at ss, where 100 kohm took 2.6%, past SETTLED.
# The disable time runs from the enable pin's 50% crossing until the output has moved this share of
# the swing from its driven level
THREE_STATE_HOLD_OHM = 10e6
THREE_STATE_PULL_OHM = 200e3
THREE_STATE_MOVE = 0.1

# a disable run lasts until the pull has had twice the time it takes to move the load that share
THREE_STATE_SETTLE_NS_PER_PF = 2 * THREE_STATE_PULL_OHM * math.log(1 / (1 - THREE_STATE_MOVE)) * PF / NS

# input pin capacitance: taken at this slew, with the class's second load
CAPACITANCE_SLEW_NS = 0.03

# the Verilog specify delays: the typical corner's tables at this slew and each class's load
SPECIFY_CORNER = "tt"
SPECIFY_SLEW_NS = 0.03
SPECIFY_LOAD_PF = {"drive1": 0.012, "drive2": 0.024, "drive4": 0.048, "fire": FIRE_MAX_FF / 1000}

# a GasP stage's specify delays at the point a ring stage sees: each input edge at the slew of a
# state wire with its two stages' pins, 20 to 80 percent, as ring_full1 prints it at tt
# (tests/fixtures/ring_benches_tt.csv), and fire on the pin of one latch
RING_SLEW_NS = {"rise": 0.058, "fall": 0.034}
RING_LOAD_PIN = ("jw_latch_1", "fire")

# a stage model's fire drive lets go this long after its wire reaches the level
MODEL_RELEASE_NS = 0.001

# bisection of setup, hold and pulse width, each from its bracket in ns
BISECTION_STEPS = 8
BRACKETS_NS = {"setup": (-0.1, 0.4), "hold": (-0.4, 0.1), "pulse": (0.06, 0.56)}

# a latch's constraints: both edges at this slew; the deck's steps this far apart, and the output
# read this long after the last edge
CONSTRAINT_SLEW_NS = 0.03
LATCH_STEP_NS = 0.4
LATCH_REST_NS = 1.0

# a latch works where its output crosses 50% within this share of its delay with time to spare,
# and, holding, never strays past this share of the swing
PUSH_OUT = 1.1
GLITCH = 0.1

# CPU time for the whole library at both corners
CPU_LIMIT_MINUTES = 10


def check():
    """Raise where a grid breaks the library's bounds."""
    if len(SLEWS_NS) > 5 or list(SLEWS_NS) != sorted(set(SLEWS_NS)):
        raise ValueError(f"slews {SLEWS_NS}: at most 5, rising")
    for name, loads in LOADS_PF.items():
        if len(loads) > 5 or list(loads) != sorted(set(loads)):
            raise ValueError(f"loads of {name} {loads}: at most 5, rising")
    if set(DRIVE) != set(LOADS_PF) or min(DRIVE.values()) < 1:
        raise ValueError(f"drives {DRIVE}: one of 1 or more for each load class of {sorted(LOADS_PF)}")
    for name, load in SPECIFY_LOAD_PF.items():
        if load not in LOADS_PF[name]:
            raise ValueError(f"specify load {load} of {name} is no grid point")
    if SPECIFY_SLEW_NS not in SLEWS_NS:
        raise ValueError(f"specify slew {SPECIFY_SLEW_NS} is no grid point")


def loads(cell, pin):
    """The load grid of one output pin, in pF; an unlisted pin raises."""
    if (cell, pin) not in PIN_CLASS:
        raise KeyError(f"{cell} pin {pin} has no pin class in the grids")
    return LOADS_PF[PIN_CLASS[(cell, pin)]]


def settle_ns_per_pf(cell, pin):
    """The settle time per pF of one output pin, by the drive of its class."""
    loads(cell, pin)
    return SETTLE_NS_PER_PF / DRIVE[PIN_CLASS[(cell, pin)]]


def max_capacitance(cell, pin):
    return loads(cell, pin)[-1]


def refuse_load(cell, pin, load_pf):
    """Raise for a load past the pin's max_capacitance."""
    limit = max_capacitance(cell, pin)
    if load_pf > limit * (1 + 1e-9):
        raise ValueError(f"{cell} pin {pin}: load {load_pf:g} pF is past max_capacitance {limit:g} pF")
