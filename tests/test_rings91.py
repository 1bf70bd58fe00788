"""Tests of the ring91 benches."""

import collections
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from demo import rings
from jetway import build
from test_rings import cdl_ports, echo_names, echoed, errors, instance_lines, is_fo3_chain

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jetway.limits.toml"
FO3_BENCH = ROOT / "benches" / "fo3.sp"
FULL = "ring91_full1"
EMPTY = "ring91_empty1"
TRIAL = "ring91_trial"
# a trial ring has no run length of its own
TRIAL_STOP_NS = 40
VDD = 1.2


def run_ngspice(folder, name, text):
    """(exit status, numbers, names printed without a number, printed text) of ngspice on a deck."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    path = folder / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True)
    numbers, unparsed = echoed(run.stdout)
    print(f"{name}: exit {run.returncode}, {numbers}" + (f", no number for {sorted(unparsed)}" if unparsed else ""))
    return run.returncode, numbers, unparsed, run.stdout + run.stderr


def pin(text, cell, port):
    """The net on port of the one instance of cell in a deck."""
    nets = [nets for _, nets, found in instance_lines(text) if found == cell]
    assert len(nets) == 1, cell
    return nets[0][cdl_ports(cell).index(port)]


# The refusal of rings that the bench cannot set --------------------------------------------------
# one letter a stage: e and f the 6/4 forms, h jw_gasp91_hl, l jw_gasp91_lh
LETTERS = {"e": "jw_gasp64_e", "f": "jw_gasp64_f", "h": "jw_gasp91_hl", "l": "jw_gasp91_lh"}


def cells_of(stages):
    return tuple(LETTERS[letter] for letter in stages)


NOT_TEN = "a pair ring has ten stages"
NOT_AFTER = "must follow jw_gasp91_hl"
NOT_ONE_ODD = "one odd 6/4 stage"
NOT_BETWEEN = "its pred must be a wire between two 6/4 stages"
NOT_BENCH = "a ring of one bubble needs the bench's switches"

# the table to patch, the stages, and the refusal or None where the ring is accepted
PAIR_RING_CASES = {
    # the committed bench ring: e at stage 0, its pred wire 9 between stages 9 and 0
    "empty_committed": ("BENCH_RINGS91", "effhlfffff", None),
    # e at stage 6, just past the refused stage 5: its pred wire 5 between stages 5 and 6
    "empty_e_at_6": ("BENCH_RINGS91", "fffhlfefff", None),
    # e at stage 2, just before hl: its pred wire 1 between stages 1 and 2
    "empty_e_at_2": ("BENCH_RINGS91", "ffehlfffff", None),
    # e right after lh: its pred would be lh's succ (design review R2)
    "empty_e_after_lh": ("BENCH_RINGS91", "fffhleffff", NOT_BETWEEN),
    # the pair at stages 8 and 9 and e at stage 0: its pred wire 9 is lh's succ across the wrap
    "empty_e_after_lh_wrapped": ("BENCH_RINGS91", "efffffffhl", NOT_BETWEEN),
    "empty_lh_not_right_after_hl": ("BENCH_RINGS91", "effhflffff", NOT_AFTER),
    "empty_lh_before_hl": ("BENCH_RINGS91", "efflhfffff", NOT_AFTER),
    "empty_two_odd_stages": ("BENCH_RINGS91", "eefhlfffff", NOT_ONE_ODD),
    "empty_nine_stages": ("BENCH_RINGS91", "effhlffff", NOT_TEN),
    "empty_eleven_stages": ("BENCH_RINGS91", "effhlffffff", NOT_TEN),
    "empty_two_hl": ("BENCH_RINGS91", "effhhlffff", NOT_TEN),
    "empty_no_lh": ("BENCH_RINGS91", "effhffffff", NOT_TEN),
    "full_committed": ("RINGS91", "feehleeeee", None),
    # hl at stage 9 and lh at stage 0 still follow each other around the ring
    "full_pair_across_the_wrap": ("RINGS91", "lfeeeeeeeh", None),
    "full_lh_not_right_after_hl": ("RINGS91", "feeheleeee", NOT_AFTER),
    "full_lh_before_hl": ("RINGS91", "feelheeeee", NOT_AFTER),
    "full_two_odd_stages": ("RINGS91", "ffehleeeee", NOT_ONE_ODD),
    "full_nine_stages": ("RINGS91", "feehleeee", NOT_TEN),
    # one bubble in jw_demo's table: mc alone would clear both 9/1 preds EMPTY there
    "one_bubble_in_the_block": ("RINGS91", "effhlfffff", NOT_BENCH),
}


def use_trial_ring(monkeypatch, table, stages):
    monkeypatch.setattr(rings, table, {TRIAL: cells_of(stages)})
    print(f"{TRIAL} in {table}: {stages}")


def test_committed_rings_are_the_cases_of_the_table():
    print(f"{EMPTY}: {PAIR_RING_CASES['empty_committed'][1]}, {FULL}: {PAIR_RING_CASES['full_committed'][1]}")
    assert rings.BENCH_RINGS91[EMPTY] == cells_of(PAIR_RING_CASES["empty_committed"][1])
    assert rings.RINGS91[FULL] == cells_of(PAIR_RING_CASES["full_committed"][1])


@pytest.mark.parametrize("case", PAIR_RING_CASES)
def test_check_pair_ring_refuses_what_the_bench_cannot_set(monkeypatch, case):
    table, stages, refusal = PAIR_RING_CASES[case]
    use_trial_ring(monkeypatch, table, stages)
    if refusal is None:
        rings.check_pair_ring(TRIAL)
        return
    with pytest.raises(ValueError, match=re.escape(refusal)) as refused:
        rings.check_pair_ring(TRIAL)
    print(f"refused: {refused.value}")


@pytest.mark.parametrize("case", PAIR_RING_CASES)
def test_pair_deck_refuses_what_the_bench_cannot_set(monkeypatch, case):
    table, stages, refusal = PAIR_RING_CASES[case]
    use_trial_ring(monkeypatch, table, stages)
    if refusal is None:
        text = rings.pair_deck(TRIAL, stop_ns=TRIAL_STOP_NS)
        print(f"wrote {len(text.splitlines())} lines")
        assert f"X{TRIAL}_stage0 " in text
        return
    with pytest.raises(ValueError, match=re.escape(refusal)) as refused:
        rings.pair_deck(TRIAL, stop_ns=TRIAL_STOP_NS)
    print(f"refused: {refused.value}")


def start_levels_of(text):
    """{state wire: level} of a deck's .ic lines."""
    found = re.findall(r"^\.ic v\((\w+)\)=(\{vdd\}|0)$", text, re.M)
    return {wire: 1 if level == "{vdd}" else 0 for wire, level in found}


def full_levels(text):
    """{state wire: level that means FULL} of a deck's ring: HI but on the wire from hl to lh."""
    stages = [(cell, nets) for name, nets, cell in instance_lines(text) if "_stage" in name]
    between = pin(text, "jw_gasp91_hl", "succ")
    wires = {nets[cdl_ports(cell).index("pred")] for cell, nets in stages}
    return {wire: 0 if wire == between else 1 for wire in wires}


@pytest.mark.parametrize("case", [case for case, (_, _, refusal) in PAIR_RING_CASES.items() if refusal is None])
def test_accepted_ring_clears_to_one_token_or_one_bubble(monkeypatch, case):
    table, stages, _ = PAIR_RING_CASES[case]
    use_trial_ring(monkeypatch, table, stages)
    text = rings.pair_deck(TRIAL, stop_ns=TRIAL_STOP_NS)
    starts = start_levels_of(text)
    full = full_levels(text)

    # count the full wires after clear
    cleared = {wire: 1 - level for wire, level in starts.items()}
    tokens = sum(cleared[wire] == level for wire, level in full.items())
    print(f"{case}: {tokens} full wires of {len(full)} after clear")
    assert set(starts) == set(full) and len(full) == rings.STAGES
    assert tokens == (1 if table == "RINGS91" else rings.STAGES - 1)


# The clear reader on drawn waveforms --------------------------------------------------------------
CLEAR_STOP_NS = 3
RAMP_NS = 0.02
MAX_STEP_PS = 5
HALF = f"let half = {VDD / 2}"


def drawn_node(node, drawn):
    """A PWL source and load on node drawing pulses given as (rise, fall) 50% times in ns, each edge a
    ramp of RAMP_NS: rise None is HI from time 0 and fall None stays HI."""
    points = ["0 0"] if not drawn or drawn[0][0] is not None else [f"0 {VDD}"]
    for rise, fall in drawn:
        if rise is not None:
            points += [f"{rise - RAMP_NS / 2:.4f}n 0", f"{rise + RAMP_NS / 2:.4f}n {VDD}"]
        if fall is not None:
            points += [f"{fall - RAMP_NS / 2:.4f}n {VDD}", f"{fall + RAMP_NS / 2:.4f}n 0"]
    return [f"V{node} {node} 0 pwl({' '.join(points)})", f"R{node} {node} 0 1k"]


def clear_deck(fires, read=None, clear="clear", settings=(HALF,)):
    """A deck of the clear node, HI to 1 ns, the drawn fire nodes and the clear reader on read, by
    default the fire nodes drawn."""
    lines = ["* clear reader case, written by tests/test_rings91.py", *drawn_node("clear", [(None, 1.0)])]
    for node, drawn in fires.items():
        lines += drawn_node(node, drawn)
    lines += [".control",
              "set num_threads=1",
              f"tran 1p {CLEAR_STOP_NS}n 0 {MAX_STEP_PS}p",
              *settings,
              *rings.clear_reader(list(fires) if read is None else read, clear),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# the drawn fire nodes, (rise, fall) 50% times in ns, and the hand count; clear falls through 50% at 1 ns
CLEAR_CASES = {
    "one_pulse_in_clear": ({"f1": [(0.3, 0.5)]}, 1),
    "no_pulse": ({"f1": []}, 0),
    "rise_just_after_clear_falls": ({"f1": [(1.02, 1.3)]}, 0),
    "rise_just_before_clear_falls": ({"f1": [(0.98, 1.3)]}, 1),
    "one_pulse_on_each_node": ({"f1": [(0.3, 0.5)], "f2": [(0.6, 0.8)]}, 2),
    "high_at_start": ({"f1": [(None, 0.4)]}, 1),
    "high_at_start_on_the_second_node": ({"f1": [], "f2": [(None, 0.4)]}, 1),
    "high_at_start_then_a_pulse": ({"f1": [(None, 0.3), (0.6, 0.8)]}, 2),
    "two_pulses_on_one_node": ({"f1": [(0.2, 0.3), (0.6, 0.7)]}, 2),
    "pulses_after_clear_only": ({"f1": [(1.5, 1.7), (2.2, 2.4)], "f2": [(1.8, 2.0)]}, 0),
    "one_in_and_one_after": ({"f1": [(0.4, 0.6)], "f2": [(1.4, 1.6)]}, 1),
}


@pytest.mark.parametrize("case", CLEAR_CASES)
def test_clear_reader_gives_the_hand_count(tmp_path, case):
    fires, count = CLEAR_CASES[case]
    status, numbers, unparsed, text = run_ngspice(tmp_path, case, clear_deck(fires))
    assert status == 0 and not errors(text), text
    assert not unparsed
    assert numbers == {"clear_fires": count}


# a reader that cannot read: a missing fire node, a missing clear node, no half
BROKEN_READERS = {
    "missing_fire_node": {"read": ["nonexistent"]},
    "missing_second_fire_node": {"read": ["f1", "nonexistent"]},
    "missing_clear_node": {"clear": "nonexistent"},
    "missing_half": {"settings": ()},
}


@pytest.mark.parametrize("case", BROKEN_READERS)
def test_clear_reader_that_cannot_read_shows_an_error(tmp_path, case):
    status, _, _, text = run_ngspice(tmp_path, case, clear_deck({"f1": [(0.3, 0.5)]}, **BROKEN_READERS[case]))
    print("\n".join(errors(text)[:3]))
    assert status != 0 or errors(text)


@pytest.mark.parametrize("case", BROKEN_READERS)
def test_clear_reader_that_cannot_read_prints_no_count(tmp_path, case):
    _, numbers, _, _ = run_ngspice(tmp_path, case, clear_deck({"f1": [(0.3, 0.5)]}, **BROKEN_READERS[case]))
    assert "clear_fires" not in numbers


# The worse of the two 9/1 spreads -----------------------------------------------------------------
def spread_lines(text):
    """The deck's control lines from the worse of the two 9/1 spreads to its echo."""
    lines = text.splitlines()
    start = lines.index("* the worse of the two 9/1 forms")
    return lines[start:lines.index('echo "gate_spread_pct = $&gate_spread_pct"', start) + 1]


@pytest.mark.parametrize("hl, lh", [(3.0, 7.0), (7.0, 3.0), (5.0, 5.0)])
def test_gate_spread_is_the_worse_of_the_two_forms(tmp_path, hl, lh):
    lines = ["* spread case, written by tests/test_rings91.py", "V1 a 0 1", "R1 a 0 1k", ".control",
             "set num_threads=1", "op", f"let gate_spread_hl_pct = {hl}", f"let gate_spread_lh_pct = {lh}",
             *spread_lines(rings.pair_deck(FULL)), ".endc", ".end"]
    status, numbers, _, text = run_ngspice(tmp_path, f"spread_{hl}_{lh}", "\n".join(lines) + "\n")
    assert status == 0 and not errors(text), text
    assert numbers == {"gate_spread_pct": max(hl, lh)}


# The decks --------------------------------------------------------------------------------------
def deck_instances(text):
    return [(name, nets, cell) for name, nets, cell in instance_lines(text) if not is_fo3_chain(name)]


def port_nets(cell, pins):
    return [dict(pins, VDD="vdd", VSS="0")[port] for port in cdl_ports(cell)]


def full1_instances():
    """(instance, [nets], cell) of jw_demo's ring91_full1 and the first master clear inverter."""
    return [(name, port_nets(cell, pins), cell) for name, cell, pins in rings.instances()
            if name == "mc_inv0" or name.startswith(f"{FULL}_")]


def test_full_deck_holds_jw_demo_ring_and_its_mc_buffer():
    found = deck_instances(rings.pair_deck(FULL))
    wanted = full1_instances()
    print(f"{FULL}: {len(found)} instances besides the FO3 chain")
    assert sorted(found) == sorted(wanted)
    for name, _, cell in found:
        assert list(build.circuits()[cell].ports) == cdl_ports(cell), name

    # count the stages, latches, data flip, data buffer, mc_inv0 and the ring's mc buffer
    assert collections.Counter(cell for _, _, cell in found) == {
        "jw_gasp64_f": 1, "jw_gasp64_e": 7, "jw_gasp91_hl": 1, "jw_gasp91_lh": 1, "jw_latch_1": 10, "jw_inv_1": 4}
    assert "mc_buffered" not in rings.pair_deck(FULL)


def test_empty_deck_is_the_full_ring_with_one_bubble_and_its_pair_on_0():
    swapped = {"jw_gasp64_e": "jw_gasp64_f", "jw_gasp64_f": "jw_gasp64_e"}
    wanted = []
    for name, nets, cell in full1_instances():
        nets = [net.replace(FULL, EMPTY) for net in nets]
        if cell.startswith("jw_gasp91_"):
            nets[cdl_ports(cell).index("mc")] = "0"
        wanted.append((name.replace(FULL, EMPTY), nets, swapped.get(cell, cell)))
    found = deck_instances(rings.pair_deck(EMPTY))
    print(f"{EMPTY}: {len(found)} instances besides the FO3 chain")
    assert sorted(found) == sorted(wanted)
    assert collections.Counter(cell for _, _, cell in found) == {
        "jw_gasp64_e": 1, "jw_gasp64_f": 7, "jw_gasp91_hl": 1, "jw_gasp91_lh": 1, "jw_latch_1": 10, "jw_inv_1": 4}
    assert not [line for line in rings.pair_deck(EMPTY).splitlines() if FULL in line and not line.startswith("*")]


def switches(text):
    """{wire: rail the switch pulls it toward} of a deck's B sources."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(("B", "b")):
            continue
        match = re.fullmatch(r"Bhold_(\w+) (\w+) 0 I = v\(hold\) \* \(v\((\w+)\)( - v\(vdd\))?\) \* 1m", line)
        assert match, line
        name, wire, sensed, to_vdd = match.groups()
        assert name == wire == sensed, line
        found[wire] = "vdd" if to_vdd else "0"
    return found


def pwl_points(text, source):
    """[(time in s, value)] of a PWL source line, {vdd} as VDD."""
    line = next(line for line in text.splitlines() if line.startswith(f"{source} "))
    words = re.search(r"pwl\((.*)\)", line).group(1).replace("{vdd}", str(VDD)).split()
    scale = {"n": 1e-9, "p": 1e-12}
    values = [float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word) for word in words]
    return list(zip(values[0::2], values[1::2]))


def test_empty_deck_holds_the_pair_preds_until_before_mc_falls():
    text = rings.pair_deck(EMPTY)
    held = switches(text)
    print(f"{EMPTY}: switches {held}")
    assert held == {pin(text, "jw_gasp91_hl", "pred"): "vdd", pin(text, "jw_gasp91_lh", "pred"): "0"}
    assert held == {f"{EMPTY}_sw2": "vdd", f"{EMPTY}_sw3": "0"}

    # check the hold falls before Vmc
    hold, clear = pwl_points(text, "Vhold"), pwl_points(text, "Vmc")
    print(f"Vhold {hold}, Vmc {clear}")
    assert hold[0] == (0, 1) and hold[-1][1] == 0
    assert clear[0] == (0, VDD) and clear[-1][1] == 0
    hold_off = min(time for time, value in hold if value == 0)
    clear_falls = max(time for time, value in clear if value == VDD)
    assert hold_off < clear_falls


def switch_deck(text):
    """The deck's hold and switches on 10 fF wires, each started opposite to its hold and pulled away
    by 1 uA."""
    lines = ["* switch case, written by tests/test_rings91.py", f"Vdd vdd 0 {VDD}"]
    lines += [line for line in text.splitlines() if line.startswith(("Vhold ", "Bhold_"))]
    for wire, rail in switches(text).items():
        lines += [f"C{wire} {wire} 0 10f", f"I{wire} {wire} 0 {'1u' if rail == 'vdd' else '-1u'}",
                  f".ic v({wire})={0 if rail == 'vdd' else VDD}"]
    lines += [".control", "set num_threads=1", "tran 1p 2n 0 5p"]
    for wire in switches(text):
        lines += [f"meas tran {wire}_held find v({wire}) at=0.85n", f"meas tran {wire}_let_go find v({wire}) at=1.95n"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_empty_deck_switches_hold_toward_their_rails_and_let_go(tmp_path):
    text = rings.pair_deck(EMPTY)
    status, _, _, printed = run_ngspice(tmp_path, "switches", switch_deck(text))
    assert status == 0 and not errors(printed), printed
    measured = {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", printed, re.M)}
    for wire, rail in switches(text).items():
        target = VDD if rail == "vdd" else 0
        held, let_go = measured[f"{wire}_held"], measured[f"{wire}_let_go"]
        print(f"{wire}: {held:.4f} V held, {let_go:.4f} V a ns after the hold falls, rail {target} V")

        # 1 uA against 1 mS leaves 1 mV; let go, 1 uA moves 10 fF by 0.1 V a ns
        assert held == pytest.approx(target, abs=0.002)
        assert abs(let_go - target) > 0.05


def test_full_deck_has_no_switches_and_its_pair_on_the_ring_mc():
    text = rings.pair_deck(FULL)
    print(f"{FULL}: pair mc on {pin(text, 'jw_gasp91_hl', 'mc')}, {pin(text, 'jw_gasp91_lh', 'mc')}")
    assert not switches(text)
    assert not [line for line in text.splitlines() if "hold" in line and not line.startswith("*")]
    assert pin(text, "jw_gasp91_hl", "mc") == pin(text, "jw_gasp91_lh", "mc") == rings.mc_net(FULL) == f"{FULL}_mc"


# csw_wire's state wire: 1 into hl, 2 between hl and lh, 3 out of lh
LOADED = {1: 2, 2: 3, 3: 4}


@pytest.mark.parametrize("ring", rings.pair_rings())
def test_deck_loads_the_three_pair_wires(ring):
    text = rings.pair_deck(ring)
    capacitors = [line for line in text.splitlines() if line.startswith(("C", "c"))]
    print(f"{ring}: {capacitors}")
    assert rings.loaded_wires(ring) == {number: f"{ring}_sw{wire}" for number, wire in LOADED.items()}
    assert capacitors == [f"Ccsw{number} {ring}_sw{wire} 0 {{csw * (csw_wire == {number})}}"
                          for number, wire in LOADED.items()]
    assert text.splitlines().count(".param csw=0 csw_wire=1") == 1
    assert len(re.findall(r"^\.param", text, re.M)) == 1

    # check the wires against the pair's pins
    assert rings.loaded_wires(ring) == {1: pin(text, "jw_gasp91_hl", "pred"), 2: pin(text, "jw_gasp91_hl", "succ"),
                                        3: pin(text, "jw_gasp91_lh", "succ")}
    assert pin(text, "jw_gasp91_hl", "succ") == pin(text, "jw_gasp91_lh", "pred")


def test_deck_loads_the_pair_wires_across_the_wrap(monkeypatch):
    use_trial_ring(monkeypatch, "RINGS91", PAIR_RING_CASES["full_pair_across_the_wrap"][1])
    text = rings.pair_deck(TRIAL, stop_ns=TRIAL_STOP_NS)
    capacitors = [line.split()[:2] for line in text.splitlines() if line.startswith("C")]
    print(capacitors)
    assert capacitors == [["Ccsw1", f"{TRIAL}_sw8"], ["Ccsw2", f"{TRIAL}_sw9"], ["Ccsw3", f"{TRIAL}_sw0"]]


def csw_deck(text, csw, csw_wire):
    """The deck's three csw capacitors at csw and csw_wire, each wire 1 fF more, charged by 1 uA."""
    capacitors = [line for line in text.splitlines() if line.startswith("Ccsw")]
    lines = ["* csw case, written by tests/test_rings91.py", f".param csw={csw} csw_wire={csw_wire}", *capacitors]
    wires = [line.split()[1] for line in capacitors]
    for wire in wires:
        lines += [f"Cbase_{wire} {wire} 0 1f", f"I{wire} 0 {wire} 1u"]
    lines += [".control", "set num_threads=1", "tran 1p 0.12n uic"]
    lines += [f"meas tran {wire}_end find v({wire}) at=0.1n" for wire in wires]
    return "\n".join(lines + [".endc", ".end"]) + "\n", wires


@pytest.mark.parametrize("csw, csw_wire", [("10f", 1), ("10f", 2), ("10f", 3), ("0", 2)])
def test_csw_lands_on_the_wire_csw_wire_names(tmp_path, csw, csw_wire):
    deck, wires = csw_deck(rings.pair_deck(EMPTY), csw, csw_wire)
    status, _, _, printed = run_ngspice(tmp_path, f"csw_{csw}_{csw_wire}", deck)
    assert status == 0 and not errors(printed), printed
    measured = {name.lower(): float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", printed, re.M)}

    # 1 uA for 0.1 ns: 100 mV on 1 fF, 9.09 mV on 11 fF
    for number, wire in enumerate(wires, 1):
        loaded = csw != "0" and number == csw_wire
        print(f"csw_wire {number}: {measured[f'{wire}_end'] * 1e3:.3f} mV, {'loaded' if loaded else 'bare'}")
        assert measured[f"{wire}_end"] == pytest.approx(0.1 / 11 if loaded else 0.1, rel=0.01)


# the start level of each state wire by index
STARTS = {FULL: (1, 1, 1, 0, 1, 1, 1, 1, 1, 0), EMPTY: (0, 0, 0, 1, 0, 0, 0, 0, 0, 1)}


@pytest.mark.parametrize("ring", rings.pair_rings())
def test_deck_starts_each_wire_opposite_to_its_clear(ring):
    text = rings.pair_deck(ring)
    starts = start_levels_of(text)
    print(f"{ring}: starts {starts}")
    assert starts == {f"{ring}_sw{i}": level for i, level in enumerate(STARTS[ring])}
    assert len(re.findall(r"^\.ic ", text, re.M)) == rings.STAGES

    # check each wire against its clearing stage or switch
    held = switches(text)
    for name, nets, cell in instance_lines(text):
        if "_stage" not in name:
            continue
        ports = cdl_ports(cell)
        wire = nets[ports.index("pred")]
        if nets[ports.index("mc")] == "0":
            assert starts[wire] == (0 if held[wire] == "vdd" else 1), wire
            continue
        assert nets[ports.index("mc")] == f"{ring}_mc", name
        cleared = [drive.level for drive in build.circuits()[cell].stage.drives if drive.enable == "mc"]
        assert cleared == [1 - starts[wire]], wire


@pytest.mark.parametrize("ring", rings.pair_rings())
def test_deck_fo3_chain_is_the_fo3_bench_chain(ring):
    chain = [(name, nets, cell) for name, nets, cell in instance_lines(rings.pair_deck(ring)) if is_fo3_chain(name)]
    bench = [line for line in instance_lines(FO3_BENCH.read_text()) if line[2] == "jw_inv_1"]
    print(f"{ring}: FO3 chain of {len(chain)} jw_inv_1")
    assert chain == bench and len(chain) == 16


@pytest.mark.parametrize("ring, stop_ns, step_ps", [(FULL, None, 5), (EMPTY, None, 5), (FULL, 20, 1), (EMPTY, 9, 2)])
def test_deck_runs_for_the_stop_and_step_given(ring, stop_ns, step_ps):
    text = rings.pair_deck(ring, stop_ns=stop_ns, step_ps=step_ps)
    stop = stop_ns or rings.STOP91_NS[ring]
    runs = re.findall(r"^tran .*$", text, re.M)
    print(f"{ring}: {runs}")
    assert runs == [f"tran 1p {stop}n 0 {step_ps}p"]
    assert f"let stop_time = {stop}e-9" in text.splitlines()
    assert f"let half_time = {stop / 2}e-9" in text.splitlines()


def test_stops_are_the_committed_run_lengths():
    print(f"run lengths {rings.STOP91_NS}")
    assert rings.STOP91_NS == {FULL: 72, EMPTY: 42}
    assert "tran 1p 72n 0 5p" in rings.pair_deck(FULL).splitlines()
    assert "tran 1p 42n 0 5p" in rings.pair_deck(EMPTY).splitlines()


@pytest.mark.parametrize("ring", rings.pair_rings())
def test_committed_bench_is_the_generated_deck(ring):
    path = ROOT / "benches" / f"{ring}.sp"
    assert path.exists(), f"{path} is missing"
    text = path.read_text()
    print(f"{path.name}: {len(text.splitlines())} lines")
    assert text.splitlines()[1] == f"* Generated by {rings.BENCH_GENERATOR}; do not edit."
    assert text == rings.pair_deck(ring), f"{path.name} is stale: run python -m demo.rings benches"


def test_generator_writes_all_four_decks(tmp_path):
    run = subprocess.run([sys.executable, "-m", "demo.rings", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "ring91_empty1.sp", "ring91_full1.sp", "ring_empty1.sp", "ring_full1.sp"]
    for ring in rings.RINGS:
        assert (tmp_path / f"ring_{ring}.sp").read_text() == rings.deck(ring)
    for ring in rings.pair_rings():
        assert (tmp_path / f"{ring}.sp").read_text() == rings.pair_deck(ring)


def bench_figures(ring):
    """The figures that the locked rows read from a ring's bench."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith(f"{ring}.")}


@pytest.mark.parametrize("ring, read", [(FULL, {"laps", "fwd_hl_fo3", "fwd_lh_fo3", "fire_width_hl_fo3",
                                                "fire_width_lh_fo3", "gate_spread_pct"}),
                                        (EMPTY, {"laps", "rev_hl_fo3", "rev_lh_fo3", "clear_fires"})])
def test_deck_echoes_every_figure_of_its_locked_rows(ring, read):
    figures = bench_figures(ring)
    names = echo_names(rings.pair_deck(ring))
    print(f"{ring}: rows read {sorted(figures)}")
    assert read <= figures
    assert figures <= names, sorted(figures - names)


@pytest.mark.parametrize("ring, echoes, never", [
    (FULL, {"fwd_hl_fo3", "fwd_lh_fo3", "gate_spread_pct"}, re.compile(r"rev_\w+|clear_fires")),
    (EMPTY, {"rev_hl_fo3", "rev_lh_fo3", "clear_fires"}, re.compile(r"fwd_\w+|gate_spread_pct")),
])
def test_deck_echoes_its_own_direction(ring, echoes, never):
    names = echo_names(rings.pair_deck(ring))
    print(f"{ring}: echoes {sorted(names)}")
    assert echoes <= names
    assert not [name for name in names if never.fullmatch(name)]


GATES91 = ("d", "i1", "i2", "i3", "g4", "and", "i6", "i7", "i8", "f")


@pytest.mark.parametrize("ring", rings.pair_rings())
def test_deck_echoes_the_ten_gates_of_each_pair_form(ring):
    names = echo_names(rings.pair_deck(ring))
    for form in ("hl", "lh"):
        gates = {name for name in names if re.fullmatch(rf"gate_{form}_\w+_ps", name)}
        print(f"{ring} {form}: {sorted(gates)}")
        assert gates == {f"gate_{form}_{gate}_ps" for gate in GATES91}
