"""GasP rings of jw_demo."""

WHAT = ("two rings of ten 6/4 GasP stages, one with one full stage and one with one empty stage, each "
        "stage's fire driving a latch of the ring's data bit, which flips each lap")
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


def flipped_wire(ring):
    return f"{ring}_data_flipped"


def latches(ring, prefix=""):
    """(instance, cell, {pin: net}) of each stage's latch and the inverter that flips the bit; latch i
    takes the bit from latch i - 1, and latch 0 takes its complement."""
    found = [(f"{prefix}{ring}_latch{i}", "jw_latch_1",
              {"D": data_wire(ring, i - 1) if i else flipped_wire(ring), "fire": f"{ring}_fire{i}",
               "Q": data_wire(ring, i)})
             for i in range(STAGES)]
    found.append((f"{prefix}{ring}_data_flip", "jw_inv_1", {"A": data_wire(ring, -1), "Y": flipped_wire(ring)}))
    return found


def ring_instances(ring, prefix=""):
    """(instance, cell, {pin: net}) of one ring's stages and latches, with mc_buffered as its master clear."""
    return stages(ring, prefix) + latches(ring, prefix)


def inputs():
    return ["mc"]


def outputs():
    return [f"{name}_data_out" for name in RINGS]


def instances():
    """The rings with their latches, master clear buffered by two jw_inv_1, and the data bit of each
    ring to a block pin. A fire drives its latch alone: a buffer beside it passes the fire pin's
    max_capacitance, so the bit, which flips each lap, shows that the ring runs."""
    found = [("mc_inv0", "jw_inv_1", {"A": "mc", "Y": "mc_bar"}),
             ("mc_inv1", "jw_inv_1", {"A": "mc_bar", "Y": "mc_buffered"})]
    for name in RINGS:
        found += ring_instances(name)
        found.append((f"{name}_data_buffer", "jw_inv_1", {"A": data_wire(name, 0), "Y": f"{name}_data_out"}))
    return found
