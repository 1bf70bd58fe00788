"""Tests of the two FIFOs' datapath."""

import collections
import itertools

import pytest

from cells.fill.circuit import CELLS as FILLS
from cells.tap.circuit import CELLS as TAPS
from demo import block, twofifo
from jetway import build
from jetway.char import logic


def drivers(instances):
    """{net: [(instance, cell, pin)]} of the output pins on each net."""
    known = build.circuits()
    found = collections.defaultdict(list)
    for name, cell, pins in instances:
        for pin in known[cell].outputs:
            found[pins[pin]].append((name, cell, pin))
    return found


def loads(instances):
    """{net: [(instance, cell, pin)]} of the input pins on each net."""
    known = build.circuits()
    found = collections.defaultdict(list)
    for name, cell, pins in instances:
        for pin in known[cell].inputs:
            found[pins[pin]].append((name, cell, pin))
    return found


def settle(instances, values):
    """The level of every net that the combinational cells drive from values, latches transparent;
    a three-state output that is off leaves its net alone."""
    known = build.circuits()
    levels = dict(values)
    for _ in range(len(instances)):
        changed = False
        for name, cell, pins in instances:
            c = known[cell]
            if c.latch:
                expression, outputs = c.latch["data"], {c.latch["output"]: c.latch["data"]}
            else:
                outputs = c.function
            for pin, expression in outputs.items():
                if expression in ("1'b1", "1'b0"):
                    level = int(expression == "1'b1")
                else:
                    names = logic.variables(expression)
                    if any(pins[n] not in levels for n in names):
                        continue
                    level = logic.evaluate(expression, {n: levels[pins[n]] for n in names})
                if c.three_state and pin in c.three_state:
                    names = logic.variables(c.three_state[pin])
                    if any(pins[n] not in levels for n in names):
                        continue
                    if logic.evaluate(c.three_state[pin], {n: levels[pins[n]] for n in names}):
                        continue
                if levels.get(pins[pin]) != level:
                    levels[pins[pin]] = level
                    changed = True
        if not changed:
            return levels
    raise AssertionError("the datapath does not settle")


def test_block_uses_every_cell_of_the_library():
    used = {cell for _, cell, _ in block.instances()} | set(TAPS) | set(FILLS)
    print(f"jw_demo: {len(used)} cells of {len(build.cells())}, taps and fill from the flow")
    assert used == set(build.cells())


TREE = ("_g2_inv", "_g4_inv", "_xor12", "_xor34", "_x34_inv", "_xor1234", "_a1_inv")


@pytest.mark.parametrize("fifo", twofifo.FIFOS)
def test_parity_tree_gives_the_parity_of_every_word(fifo):
    tree = [item for item in twofifo.fifo_instances(fifo) if item[0].endswith(TREE)]
    wrong = []
    for word in itertools.product((0, 1), repeat=twofifo.BITS):
        values = {twofifo.net(fifo, f"q3_{bit}"): level for bit, level in enumerate(word, 1)}
        levels = settle(tree, values)

        # the final inverter gives the complement
        if levels[twofifo.net(fifo, "a1")] != 1 - sum(word) % 2:
            wrong.append(word)
    print(f"fifo {fifo}: {len(tree)} cells, {2 ** twofifo.BITS} words, {len(wrong)} wrong")
    assert len(tree) == len(TREE)
    assert not wrong


@pytest.mark.parametrize("fifo", twofifo.FIFOS)
def test_datapath_carries_the_parity_of_its_pins(fifo):
    instances = twofifo.instances()
    pins = sorted({twofifo.data_pin(fifo, bit) for bit in range(1, twofifo.BITS + 1) if bit != twofifo.LOW_BIT})
    for levels_in in itertools.product((0, 1), repeat=len(pins)):
        values = dict(zip(pins, levels_in))
        word = [0 if bit == twofifo.LOW_BIT else values[twofifo.data_pin(fifo, bit)]
                for bit in range(1, twofifo.BITS + 1)]
        levels = settle(instances, values)
        print(f"fifo {fifo}: pins {values}, word {word}, out {levels[twofifo.net(fifo, 'out')]}")

        # the output buffer inverts the latched complement back
        assert levels[twofifo.net(fifo, "a1")] == 1 - sum(word) % 2
        assert levels[twofifo.net(fifo, "out")] == sum(word) % 2


def test_low_bit_is_held_by_jw_tielo():
    found = drivers(twofifo.instances())
    for fifo in twofifo.FIFOS:
        ((_, cell, pin),) = found[twofifo.net(fifo, f"d{twofifo.LOW_BIT}")]
        assert (cell, pin) == ("jw_tielo", "L")


def test_exactly_one_driver_holds_the_bus():
    instances = twofifo.instances()
    on_bus = [(name, pins) for name, cell, pins in instances if cell == "jw_tbuf_2" and pins["Z"] == "twofifo_bus"]
    levels = settle(instances, {})
    enabled = [name for name, pins in on_bus if levels[pins["EN"]] == 1]
    print(f"bus drivers {[name for name, _ in on_bus]}, enabled {enabled}")
    assert len(on_bus) == 2
    assert enabled == ["bus_driver_a"]


def test_each_fire_pin_drives_one_fire_amplifier_or_a_latch():
    found = loads(twofifo.instances())
    for fifo in twofifo.FIFOS:
        for stage in (2, 3, 4, 5):
            pins = found[twofifo.fire_pin(fifo, stage)]
            print(f"{twofifo.fire_pin(fifo, stage)}: {pins}")
            assert len(pins) == 1
            (_, cell, _), = pins
            assert cell == twofifo.AMPLIFIERS.get(stage, "jw_latch_1")


def test_fire_amplifiers_drive_banks_of_four_latches():
    found = loads(twofifo.instances())
    for fifo in twofifo.FIFOS:
        for stage, cell in twofifo.AMPLIFIERS.items():
            pins = found[twofifo.net(fifo, f"fire{stage}_amplified")]
            assert [c for _, c, _ in pins] == ["jw_latch_1"] * twofifo.BITS


def test_fifo_b_alone_has_the_delay_pairs():
    for fifo in twofifo.FIFOS:
        pairs = [name for name, _, _ in twofifo.fifo_instances(fifo) if "_delay" in name]
        print(f"fifo {fifo}: {len(pairs)} delay inverters")
        assert len(pairs) == 2 * twofifo.BITS * twofifo.DELAY_PAIRS[fifo]
    assert twofifo.DELAY_PAIRS == {"a": 0, "b": 1}


def test_every_net_has_one_driver_but_the_bus():
    instances = block.instances()
    inputs, _ = block.ports()
    found = drivers(instances)
    many = {net: names for net, names in found.items() if len(names) > 1}
    undriven = {net for net in loads(instances) if net not in found and net not in inputs}
    print(f"nets with more than one driver: {sorted(many)}; undriven: {sorted(undriven)}")
    assert set(many) == {"twofifo_bus"}
    assert not undriven
