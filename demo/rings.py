"""GasP rings of jw_demo."""

WHAT = ("two rings of ten 6/4 GasP stages, one with one full stage and one with one empty stage, each "
        "stage's fire driving a latch of the ring's data bit")
STAGES = 10
RINGS = {"full1": ("jw_gasp64_f", "jw_gasp64_e"), "empty1": ("jw_gasp64_e", "jw_gasp64_f")}


def stage_cells(ring):
    """The cell of each stage of a ring: the odd one first."""
    odd, rest = RINGS[ring]
    return [odd] + [rest] * (STAGES - 1)


def state_wire(ring, i):
    return f"{ring}_sw{i % STAGES}"


def stages(ring, prefix=""):
    """(instance, cell, {pin: net}) of each stage; stage i's pred is wire i - 1 and its succ wire i."""
    return [(f"{prefix}{ring}_stage{i}", cell,
             {"mc": "mc_buffered", "fire": f"{ring}_fire{i}",
              "pred": state_wire(ring, i - 1), "succ": state_wire(ring, i)})
            for i, cell in enumerate(stage_cells(ring))]


def data_wire(ring, i):
    return f"{ring}_data{i % STAGES}"


def latches(ring, prefix=""):
    """(instance, cell, {pin: net}) of each stage's latch; latch i takes the bit from latch i - 1."""
    return [(f"{prefix}{ring}_latch{i}", "jw_latch_1",
             {"D": data_wire(ring, i - 1), "fire": f"{ring}_fire{i}", "Q": data_wire(ring, i)})
            for i in range(STAGES)]


def inputs():
    return ["mc"]


def outputs():
    return [f"{ring}_{what}_out" for ring in RINGS for what in ("fire", "data")]


def instances():
    """The rings with their latches, master clear buffered by two jw_inv_1, and one fire and one data
    bit of each ring to a block pin."""
    found = [("mc_inv0", "jw_inv_1", {"A": "mc", "Y": "mc_bar"}),
             ("mc_inv1", "jw_inv_1", {"A": "mc_bar", "Y": "mc_buffered"})]
    for ring in RINGS:
        found += stages(ring)
        found += latches(ring)
        found.append((f"{ring}_fire_buffer", "jw_inv_1", {"A": f"{ring}_fire0", "Y": f"{ring}_fire_out"}))
        found.append((f"{ring}_data_buffer", "jw_inv_1", {"A": data_wire(ring, 0), "Y": f"{ring}_data_out"}))
    return found
