"""Datapath of the two FIFOs of jw_demo."""

WHAT = ("the datapath of the two FIFOs A and B: latch banks on fire[2] to fire[5], the parity tree of mux "
        "cells between fire[3] and fire[4], and both parities onto one bus; the fires come from block pins")
FIFOS = ("a", "b")
BITS = 4

# the bit that is always LO, and the two bits that one source drives
LOW_BIT = 1
SHARED_BITS = (2, 4)

# inverter pairs of FIFO B after the latches of fire[2], where the step to fire[3] is eight gates
DELAY_PAIRS = {"a": 0, "b": 1}

# the fire amplifier on each fire that drives a bank of four latches
AMPLIFIERS = {2: "jw_fireamp_2", 3: "jw_fireamp_4"}


def net(fifo, name):
    return f"fifo_{fifo}_{name}"


def fire_pin(fifo, stage):
    return net(fifo, f"fire{stage}")


def data_pin(fifo, bit):
    """The block pin that drives a data bit: bits 2 and 4 share one."""
    if bit in SHARED_BITS:
        return net(fifo, "d" + "_".join(str(shared) for shared in SHARED_BITS))
    return net(fifo, f"d{bit}")


def inputs():
    found = []
    for fifo in FIFOS:
        found += [fire_pin(fifo, stage) for stage in (2, 3, 4, 5)]
        found += sorted({data_pin(fifo, bit) for bit in range(1, BITS + 1) if bit != LOW_BIT})
    return found


def outputs():
    return ["twofifo_bus"] + [net(fifo, "out") for fifo in FIFOS]


def fires(fifo):
    """(instances, {stage: net that drives its latches' fire pins})."""
    found, driven = [], {}
    for stage in (2, 3, 4, 5):
        if stage in AMPLIFIERS:
            amplified = net(fifo, f"fire{stage}_amplified")
            found.append((net(fifo, f"fire{stage}_amplifier"), AMPLIFIERS[stage],
                          {"A": fire_pin(fifo, stage), "X": amplified}))
            driven[stage] = amplified
        else:
            driven[stage] = fire_pin(fifo, stage)
    return found, driven


def latch(fifo, bank, bit, data, fire):
    return (net(fifo, f"latch{bank}_{bit}"), "jw_latch_1", {"D": data, "fire": fire, "Q": net(fifo, f"q{bank}_{bit}")})


def inverter(name, a, y):
    return (name, "jw_inv_1", {"A": a, "Y": y})


def xor(name, cell, a, b, b_bar, y):
    """A ^ B from a mux: S takes a, and the data inputs b and its complement."""
    return (name, cell, {"A0": b, "A1": b_bar, "S": a, "X": y})


def fifo_instances(fifo):
    found, fire = fires(fifo)

    # fire[2]: the data bits, d[1] tied LO
    low = net(fifo, f"d{LOW_BIT}")
    found.append((net(fifo, "tie_low"), "jw_tielo", {"L": low}))
    for bit in range(1, BITS + 1):
        found.append(latch(fifo, 2, bit, low if bit == LOW_BIT else data_pin(fifo, bit), fire[2]))

    # fire[3]: after the inverter pairs that slow FIFO B
    for bit in range(1, BITS + 1):
        data = net(fifo, f"q2_{bit}")
        for pair in range(DELAY_PAIRS[fifo]):
            middle, late = net(fifo, f"delay{bit}_{pair}_bar"), net(fifo, f"delay{bit}_{pair}")
            found += [inverter(net(fifo, f"delay{bit}_{pair}_inv0"), data, middle),
                      inverter(net(fifo, f"delay{bit}_{pair}_inv1"), middle, late)]
            data = late
        found.append(latch(fifo, 3, bit, data, fire[3]))

    # the parity tree: two XOR ranks of muxes, complements from inverters, a final inverter
    g = {bit: net(fifo, f"q3_{bit}") for bit in range(1, BITS + 1)}
    found += [inverter(net(fifo, "g2_inv"), g[2], net(fifo, "g2_bar")),
              inverter(net(fifo, "g4_inv"), g[4], net(fifo, "g4_bar")),
              xor(net(fifo, "xor12"), "jw_mux2_1", g[1], g[2], net(fifo, "g2_bar"), net(fifo, "x12")),
              xor(net(fifo, "xor34"), "jw_mux2_1", g[3], g[4], net(fifo, "g4_bar"), net(fifo, "x34")),
              inverter(net(fifo, "x34_inv"), net(fifo, "x34"), net(fifo, "x34_bar")),
              xor(net(fifo, "xor1234"), "jw_mux2_2", net(fifo, "x12"), net(fifo, "x34"), net(fifo, "x34_bar"),
                  net(fifo, "x1234")),
              inverter(net(fifo, "a1_inv"), net(fifo, "x1234"), net(fifo, "a1"))]

    # fire[4] latches the parity, fire[5] passes it on
    found.append(latch(fifo, 4, 1, net(fifo, "a1"), fire[4]))
    found.append(latch(fifo, 5, 1, net(fifo, "q4_1"), fire[5]))
    found.append(inverter(net(fifo, "out_buffer"), net(fifo, "q5_1"), net(fifo, "out")))
    return found


def bus_instances():
    """Both latched parities onto one bus: A's driver on a select that jw_tiehi holds HI, B's on its
    complement, so that exactly one drives."""
    return [("bus_select_tie", "jw_tiehi", {"H": "bus_select"}),
            inverter("bus_select_inv", "bus_select", "bus_select_bar"),
            ("bus_driver_a", "jw_tbuf_2", {"A": net("a", "q4_1"), "EN": "bus_select", "Z": "twofifo_bus"}),
            ("bus_driver_b", "jw_tbuf_2", {"A": net("b", "q4_1"), "EN": "bus_select_bar", "Z": "twofifo_bus"})]


def instances():
    """(instance, cell, {pin: net}) of both FIFOs' datapaths and the bus."""
    return [item for fifo in FIFOS for item in fifo_instances(fifo)] + bus_instances()
