"""Tests of the loop check."""

import importlib.util
import pathlib
import re
import subprocess
import sys

import pytest

from extracted import signoff_extract

from cells.gasp64 import circuit as gasp64
from cells.gasp91 import circuit as gasp91
from jetway import circuit, loops
from jetway.template import LOOP_COUNTS, T, is_keeper

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loops"
STAGES = ("jw_gasp64_e", "jw_gasp64_f")
VARIANTS = ("upper_models", "comments", "lower", "upper", "continued", "commas")


def real_cdl(folder, cell):
    """The stage's CDL as jetway/build.py writes it, from cells/gasp64/circuit.py."""
    path = folder / f"{cell}.cdl"
    path.write_text(circuit.cdl(gasp64.CELLS[cell], "tests/test_loops.py"))
    return path


def extracted_form(cdl_path, folder):
    """The same devices in the form of signoff extract's netlist: X devices, area and perimeter
    parameters, l on a continuation line, wire capacitors, `.ends NAME`."""
    lines, nets, devices = [], set(), 0
    for line in cdl_path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".SUBCKT":
            cell = words[1]
            lines += [f"* {cell}, in the form of an extracted netlist, written by tests/test_loops.py",
                      f".subckt {' '.join(words[1:])}"]
        elif words[0][0] == "M":
            d, g, s, b, model = words[1:6]
            w, l = words[6], words[7]
            lines += [f"X{devices} {d} {g} {s} {b} {model} ad=0.1p pd=1.2u as=0.1p ps=1.2u {w}",
                      f"+ {l} pre_layout=0"]
            nets.update((d, g, s))
            devices += 1
    lines += [f"Cw{i} {net} VSS 1.5e-17" for i, net in enumerate(sorted(nets))]
    lines.append(f".ends {cell}")
    path = folder / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def extracted_rc_form(cdl_path, folder):
    """The extracted form with resistance, as signoff extract writes it with parasitics = "rc": each
    device terminal on a piece NET__*, one to three resistors from the piece named NET."""
    lines, resistors = [], []
    for line in extracted_form(cdl_path, folder).read_text().splitlines():
        words = line.split()
        if words[0] == "*":
            line = line.replace("an extracted netlist", "an extracted netlist with resistance")
        elif words[0][0] == "X":
            device = int(words[0][1:])
            for terminal in range(1, 5):
                net = words[terminal]
                chain = [net] + [f"{net}__a_{device}_{terminal}t{n}" for n in range(1 + (device + terminal) % 3)]
                for a, b in zip(chain, chain[1:]):
                    resistors.append(f"{a} {b}" if (device + terminal) % 2 else f"{b} {a}")
                words[terminal] = chain[-1]
            line = " ".join(words)
        elif words[0] == ".ends":
            lines += [f"Rw{n} {pair} {1 + n % 7}.25" for n, pair in enumerate(resistors)]
        lines.append(line)
    path = folder / f"{cdl_path.stem}_rc.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    """The check's (passed, text) lines for the one cell of a netlist."""
    cells = loops.read(path)
    assert len(cells) == 1
    print(f"{path.name}: {cells[0].name}")
    results = loops.check(cells[0])
    for passed, text in results:
        print(f"  {'PASS' if passed else 'FAIL'} {text}")
    return results


def failures(path):
    return [text for passed, text in run(path) if not passed]


# The real stage ----------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", STAGES)
@pytest.mark.parametrize("form", ["cdl", "extracted", "extracted_rc"])
def test_real_stage_passes_5_5_6_4(tmp_path, cell, form):
    path = real_cdl(tmp_path, cell)
    if form == "extracted":
        path = extracted_form(path, tmp_path)
    if form == "extracted_rc":
        path = extracted_rc_form(path, tmp_path)
        text = path.read_text()
        assert text.count("\nRw") > 100 and "__" in text
    counts = LOOP_COUNTS["jw_gasp64"]
    assert (counts["loop"], counts["forward"], counts["reverse"]) == (5, 6, 4)
    results = run(path)
    assert all(passed for passed, _ in results), results
    assert [text for _, text in results] == [
        f"{cell}: the shortest loop through pred has 5 gates",
        f"{cell}: the shortest loop through succ has 5 gates",
        f"{cell}: the shortest forward path from pred to succ has 6 gates",
        f"{cell}: the shortest reverse path from succ to pred has 4 gates"]


# the 6/4 stage's gates, counted by reading its CDL: name, devices, inputs that drive, outputs,
# devices that drive nothing
HAND_COUNT = {
    "I1": (("MI1N", "MI1P"), ("pred",), ("pred_bar",), ()),
    "N": (("MN1", "MN2", "MN3", "MNP1", "MNP2", "MNP3"), ("mc", "pred_bar", "succ"), ("go",), ()),
    "I2": (("MI2N", "MI2P"), ("go",), ("go_bar",), ()),
    "I3": (("MI3N", "MI3P"), ("go_bar",), ("fire",), ()),
    "I4": (("MI4N", "MI4P"), ("fire",), ("fire_bar",), ()),
    "P": (("MP", "MKL1", "MKL2"), ("fire_bar",), ("succ",), ("MKL1", "MKL2")),
    "D": (("MD", "MKH1", "MKH2", "MMC"), ("fire", "mc"), ("pred",), ("MKH1", "MKH2")),
    "KI": (("MKIN", "MKIP"), ("succ",), ("succ_bar",), ()),
}
HAND_COUNT_F = dict(HAND_COUNT,
                    D=(("MD", "MKH1", "MKH2", "MMC"), ("fire", "mc_bar"), ("pred",), ("MKH1", "MKH2")),
                    MCI=(("MMCIN", "MMCIP"), ("mc",), ("mc_bar",), ()))


@pytest.mark.parametrize("cell, hand", [("jw_gasp64_e", HAND_COUNT), ("jw_gasp64_f", HAND_COUNT_F)])
def test_gates_match_the_hand_count(tmp_path, cell, hand):
    found = loops.gates(loops.read(real_cdl(tmp_path, cell))[0])
    for gate in found:
        print(f"{cell}: {gate.name}: {' '.join(gate.inputs)} -> {' '.join(gate.outputs)}"
              f"{'; keepers ' + ' '.join(gate.keepers) if gate.keepers else ''}")
    assert {(tuple(sorted(g.devices)), g.inputs, g.outputs, tuple(sorted(g.keepers))) for g in found} == \
        {(tuple(sorted(devices)), inputs, outputs, keepers) for devices, inputs, outputs, keepers in hand.values()}

    # each driving input of a gate is one edge to its output
    edges = {(a, y) for _, inputs, outputs, _ in hand.values() for a in inputs for y in outputs}
    g = loops.graph(loops.read(real_cdl(tmp_path, cell))[0])
    print(f"{cell}: {g.number_of_edges()} edges")
    assert set(g.edges) == edges


# The 9/1 stages -----------------------------------------------------------------------------------
STAGES_91 = ("jw_gasp91_hl", "jw_gasp91_lh")


def real_cdl_91(folder, cell):
    path = folder / f"{cell}.cdl"
    path.write_text(circuit.cdl(gasp91.CELLS[cell], "tests/test_loops.py"))
    return path


@pytest.mark.parametrize("cell", STAGES_91)
@pytest.mark.parametrize("form", ["cdl", "extracted", "extracted_rc"])
def test_real_9_1_stage_passes_5_5_9_1(tmp_path, cell, form):
    path = real_cdl_91(tmp_path, cell)
    if form == "extracted":
        path = extracted_form(path, tmp_path)
    if form == "extracted_rc":
        path = extracted_rc_form(path, tmp_path)
    counts = LOOP_COUNTS["jw_gasp91"]
    assert (counts["loop"], counts["forward"], counts["reverse"]) == (5, 9, 1)
    results = run(path)
    assert [text for passed, text in results if passed] == [
        f"{cell}: the shortest loop through pred has 5 gates",
        f"{cell}: the shortest loop through succ has 5 gates",
        f"{cell}: the shortest forward path from pred to succ has 9 gates",
        f"{cell}: the shortest reverse path from succ to pred has 1 gates"]


# jw_gasp91_hl's gates, counted by reading its CDL
HAND_COUNT_HL = {
    "I1": (("MI1N", "MI1P"), ("pred",), ("pred_1",), ()),
    "I2": (("MI2N", "MI2P"), ("pred_1",), ("pred_2",), ()),
    "I3": (("MI3N", "MI3P"), ("pred_2",), ("pred_3",), ()),
    "G4": (("MG4NA", "MG4NB", "MG4PA", "MG4PB"), ("mc", "pred_3"), ("pred_4",), ()),
    "AND": (("MANDNA", "MANDNB", "MANDPA", "MANDPB"), ("pred_4", "succ"), ("go_bar",), ()),
    "D": (("MD1", "MD2", "MMC", "MKP1", "MKP2", "MKP3"), ("mc", "pred_4", "succ"), ("pred",),
          ("MKP1", "MKP2", "MKP3")),
    "I6": (("MI6N", "MI6P"), ("go_bar",), ("fire",), ()),
    "I7": (("MI7N", "MI7P"), ("fire",), ("fire_bar",), ()),
    "I8": (("MI8N", "MI8P"), ("fire_bar",), ("fill",), ()),
    "F": (("MF", "MKS1", "MKS2"), ("fill",), ("succ",), ("MKS1", "MKS2")),
    "KI": (("MKIN", "MKIP"), ("succ",), ("succ_bar",), ()),
}

# the paths of jw_gasp91_hl, read off the same CDL
PATHS_HL = {
    "loop through pred": ["pred", "pred_1", "pred_2", "pred_3", "pred_4", "pred"],
    "loop through succ": ["succ", "go_bar", "fire", "fire_bar", "fill", "succ"],
    "forward": ["pred", "pred_1", "pred_2", "pred_3", "pred_4", "go_bar", "fire", "fire_bar", "fill", "succ"],
    "reverse": ["succ", "pred"],
}


def test_9_1_gates_and_paths_match_the_hand_count(tmp_path):
    cell = loops.read(real_cdl_91(tmp_path, "jw_gasp91_hl"))[0]
    found = loops.gates(cell)
    for gate in found:
        print(f"jw_gasp91_hl: {gate.name}: {' '.join(gate.inputs)} -> {' '.join(gate.outputs)}")
    assert {(tuple(sorted(g.devices)), g.inputs, g.outputs, tuple(sorted(g.keepers))) for g in found} == \
        {(tuple(sorted(devices)), inputs, outputs, keepers) for devices, inputs, outputs, keepers in HAND_COUNT_HL.values()}
    digraph = loops.graph(cell)
    assert loops.shortest_loop(digraph, "pred") == PATHS_HL["loop through pred"]
    assert loops.shortest_loop(digraph, "succ") == PATHS_HL["loop through succ"]
    assert loops.shortest_path(digraph, "pred", "succ") == PATHS_HL["forward"]
    assert loops.shortest_path(digraph, "succ", "pred") == PATHS_HL["reverse"]


def test_9_1_stage_with_a_pred_chain_of_three_fails():
    found = failures(CASES / "gasp91_hl_pred_chain3.cdl")
    print(f"gasp91_hl_pred_chain3.cdl: {found}")
    assert found == ["jw_gasp91_hl: the shortest loop through pred has 4 gates, not 5",
                     "jw_gasp91_hl: the shortest forward path from pred to succ has 8 gates, not 9"]


# The real stage spelled otherwise ----------------------------------------------------------------
def generator():
    """tests/cases/loops/variants.py, which wrote the stages' spelling variants."""
    spec = importlib.util.spec_from_file_location("variants", CASES / "variants.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_variants_are_what_their_generator_writes():
    texts = generator().texts()
    print(f"variants: {' '.join(sorted(texts))}")
    assert sorted(texts) == sorted(f"{cell}_{variant}.cdl" for cell in STAGES for variant in VARIANTS)
    for name, text in texts.items():
        assert (CASES / name).read_text() == text, f"{name} differs from its generator's output"


def shape(device):
    return (device.name.upper(), device.kind, device.d, device.g, device.s, device.w, device.l)


@pytest.mark.parametrize("cell", STAGES)
@pytest.mark.parametrize("variant", VARIANTS)
def test_variant_reads_as_the_stage_and_names_each_device_line(tmp_path, cell, variant):
    path = CASES / f"{cell}_{variant}.cdl"
    want = loops.read(real_cdl(tmp_path, cell))[0]
    got = loops.read(path)[0]
    print(f"{path.name}: {got.name}, {len(got.devices)} devices, ports {' '.join(got.ports)}")
    assert got.name.lower() == cell
    assert got.ports == ("mc", "fire", "pred", "succ", "VDD", "VSS")
    assert [shape(device) for device in got.devices] == [shape(device) for device in want.devices]
    lines = path.read_text().splitlines()
    assert all(lines[device.line - 1].startswith(device.name + " ") for device in got.devices)


@pytest.mark.parametrize("cell", STAGES)
@pytest.mark.parametrize("variant", VARIANTS)
def test_variant_passes_5_5_6_4(cell, variant):
    results = run(CASES / f"{cell}_{variant}.cdl")
    assert all(passed for passed, _ in results), results
    assert [int(re.search(r"has (\d+) gates", text).group(1)) for _, text in results] == [5, 5, 6, 4]


@pytest.mark.parametrize("cell", STAGES)
def test_comma_variant_holds_each_form_that_ngspice_reads(cell):
    lines = [line for line in (CASES / f"{cell}_commas.cdl").read_text().splitlines() if line.startswith("M")]
    for form in ("u, l=", "u,l=", "u ,l=", "u,, l=", "m=1,"):
        found = [line.split()[0] for line in lines if form in line]
        print(f"{cell}_commas: {form!r} in {' '.join(found)}")
        assert found
    assert all("," in line for line in lines)


@pytest.mark.parametrize("cell", STAGES)
def test_extracted_stage_with_commas_fails_naming_its_first_device(tmp_path, cell):
    # put a comma before each X line's w
    path = extracted_form(real_cdl(tmp_path, cell), tmp_path)
    lines = [line.replace(" w=", ", w=") if line.startswith("X") else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loops.LoopError) as error:
        loops.read(path)
    print(f"{path.name}: {error.value}")
    assert lines[2].startswith("X0 ") and ", w=" in lines[2]
    assert str(error.value) == (f"{path}:3: cannot read the commas in X0: ngspice refuses them between the "
                                f"parameters of a subcircuit call")


@pytest.mark.parametrize("cell, hand", [("jw_gasp64_e", HAND_COUNT), ("jw_gasp64_f", HAND_COUNT_F)])
@pytest.mark.parametrize("variant", ["lower", "upper"])
def test_variant_in_lower_or_upper_case_has_the_hand_counted_gates(cell, hand, variant):
    found = loops.gates(loops.read(CASES / f"{cell}_{variant}.cdl")[0])
    print(f"{cell}_{variant}: {' '.join(gate.name for gate in found)}")
    assert {(tuple(sorted(name.upper() for name in g.devices)), g.inputs, g.outputs,
             tuple(sorted(name.upper() for name in g.keepers))) for g in found} == \
        {(tuple(sorted(devices)), inputs, outputs, keepers) for devices, inputs, outputs, keepers in hand.values()}


# Extraction with resistance ----------------------------------------------------------------------
def nets(cell):
    return {device.name: (device.d, device.g, device.s) for device in cell.devices}


@pytest.mark.parametrize("case, want, resistors", [
    ("resistor.spice", {"X0": ("pred_bar", "pred", "VDD")}, 1),
    ("rc_port_piece.spice", {"X0": ("pred_bar", "pred", "VDD"), "X1": ("pred_bar", "pred", "VSS")}, 4),
    ("rc_chain.spice", {"X0": ("fire", "go_bar", "VDD")}, 3),
])
def test_pieces_join_the_net_that_names_them(case, want, resistors):
    cell = loops.read(CASES / case)[0]
    print(f"{case}: {nets(cell)}, {cell.resistors} resistors")
    assert nets(cell) == want
    assert cell.resistors == resistors


def test_pieces_join_in_upper_case(tmp_path):
    path = tmp_path / "rc_port_piece_upper.spice"
    path.write_text((CASES / "rc_port_piece.spice").read_text().upper())
    cell = loops.read(path)[0]
    print(f"{path.name}: {nets(cell)}")
    assert nets(cell) == {"X0": ("pred_bar", "pred", "VDD"), "X1": ("pred_bar", "pred", "VSS")}


def reordered(case, folder):
    """The case with its resistor lines in reverse order and each resistor's ends swapped."""
    lines = (CASES / case).read_text().splitlines()
    first = next(n for n, line in enumerate(lines) if line.startswith("R"))
    last = max(n for n, line in enumerate(lines) if line.startswith("R"))
    swapped = [" ".join([words[0], words[2], words[1], words[3]])
               for words in (line.split() for line in reversed(lines[first:last + 1]))]
    path = folder / case.replace(".spice", "_reordered.spice")
    path.write_text("\n".join(lines[:first] + swapped + lines[last + 1:]) + "\n")
    return path


@pytest.mark.parametrize("case", ["rc_chain.spice", "rc_port_piece.spice"])
def test_pieces_join_in_either_order(tmp_path, case):
    want = nets(loops.read(CASES / case)[0])
    path = reordered(case, tmp_path)
    got = nets(loops.read(path)[0])
    print(f"{path.name}: {got}")
    assert got == want


@pytest.mark.parametrize("order", ["as_written", "reordered"])
def test_pieces_joined_to_no_named_piece_take_the_least_name(tmp_path, order):
    case = "rc_unnamed_pieces.spice"
    path = CASES / case if order == "as_written" else reordered(case, tmp_path)
    cell = loops.read(path)[0]
    print(f"{path.name}: {nets(cell)}")
    assert nets(cell) == {"X0": ("go__a_688_370t0", "succ", "VDD"), "X1": ("go__a_688_370t0", "mc", "VSS")}


@pytest.mark.parametrize("case, message", [
    ("rc_between_ports.spice", "resistor Rw1 joins two nets, pred and succ"),
    ("rc_between_nets.spice", "resistor Rw0 joins two nets, go_bar and pred_bar"),
    ("rc_between_pieces.spice", "resistor Rw2 joins two nets, pred__a_21_54t0 and succ__a_1154_54t0"),
])
def test_resistor_between_two_nets_fails_naming_its_line(case, message):
    with pytest.raises(loops.LoopError) as error:
        loops.read(CASES / case)
    print(f"{case}: {error.value}")
    line = next(n for n, text in enumerate((CASES / case).read_text().splitlines(), 1)
                if text.startswith(message.split()[1] + " "))
    assert str(error.value) == f"{CASES / case}:{line}: {message}"


def test_transistor_between_two_pieces_of_one_net_fails():
    case = CASES / "rc_shorted_device.spice"
    with pytest.raises(loops.LoopError) as error:
        loops.read(case)
    print(f"{case.name}: {error.value}")
    assert str(error.value) == f"{case}:3: cannot classify X0: its drain and source are both fire"


@pytest.fixture(scope="module")
def signoff_extracted(tmp_path_factory):
    """The stages as signoff extract writes them today."""
    return signoff_extract(STAGES, tmp_path_factory.mktemp("extracted"))


@pytest.mark.parametrize("cell", STAGES)
def test_signoff_extracted_stage_passes_5_5_6_4(signoff_extracted, cell):
    results = run(signoff_extracted / f"{cell}.spice")
    assert [text for passed, text in results if passed] == [
        f"{cell}: the shortest loop through pred has 5 gates",
        f"{cell}: the shortest loop through succ has 5 gates",
        f"{cell}: the shortest forward path from pred to succ has 6 gates",
        f"{cell}: the shortest reverse path from succ to pred has 4 gates"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="a listed miss: signoff's extraction with resistance refuses the stages, since Magic "
                          "leaves their untapped n-well a piece apart from VDD, so signoff/jetway.toml keeps "
                          "parasitics \"c\" and the netlists have no resistor; tests/test_rc.py runs the check "
                          "on the stand-in's netlists with resistance")
@pytest.mark.parametrize("cell", STAGES)
def test_signoff_extracted_stage_has_resistance(signoff_extracted, cell):
    found = loops.read(signoff_extracted / f"{cell}.spice")[0]
    print(f"{cell}: {len(found.devices)} transistors, {found.resistors} resistors joined")
    assert found.resistors > 0
    assert not [net for device in found.devices for net in (device.d, device.g, device.s) if "__" in net]


# Gates not driven both ways ----------------------------------------------------------------------
# the real stages are the cases at the limits: a logic gate pulled both ways by logic, a state wire
# pulled one way by its keeper alone
@pytest.mark.parametrize("case, line, message", [
    ("swapped_kinds.cdl", 11, "gate MI2N+MI2P: the channel path from go_bar to VSS has pmos MI2N"),
    ("swapped_kinds_reversed.cdl", 11, "gate MI2P+MI2N: the channel path from go_bar to VDD has nmos MI2P"),
    ("swapped_pull_up.cdl", 11, "gate MI2N+MI2P: go_bar has no channel path to VDD"),
    ("lost_pull_up.cdl", 11, "gate MI2N: go_bar has no channel path to VDD"),
    ("lost_pull_down.cdl", 13, "gate MI3P: fire has no channel path to VSS"),
    ("weak_pull_up.cdl", 11, "gate MI2N+MI2P: go_bar reaches VDD through keepers only"),
    ("swapped_fill.cdl", 17, "gate MP+MKL1+MKL2: succ has no channel path to VDD"),
    ("lost_drain.cdl", 20, "gate MKH1+MKH2+MMC: pred has no channel path to VSS"),
    ("swapped_clear.cdl", 25, "gate MD+MKH1+MKH2+MMC: the channel path from pred to VSS has pmos MMC"),
    ("keepers_only.cdl", 18, "gate MD+MKH1+MKH2+MMC: pred reaches VDD and VSS through keepers only"),
])
def test_gate_not_driven_both_ways_fails_naming_its_devices(case, line, message):
    cell = loops.read(CASES / case)[0]
    with pytest.raises(loops.LoopError) as error:
        loops.check(cell)
    print(f"{case}: {error.value}")
    assert str(error.value) == f"{CASES / case}:{line}: {message}"
    gate = message.split(":")[0].removeprefix("gate ").split("+")
    assert (CASES / case).read_text().splitlines()[line - 1].split()[0] in gate


def test_lower_case_gate_with_a_lost_pull_up_fails_naming_its_line(tmp_path):
    path = tmp_path / "lost_pull_up_lower.cdl"
    path.write_text((CASES / "lost_pull_up.cdl").read_text().lower())
    with pytest.raises(loops.LoopError) as error:
        loops.check(loops.read(path)[0])
    print(f"{path.name}: {error.value}")
    assert str(error.value) == f"{path}:11: gate mi2n: go_bar has no channel path to VDD"


# Counts just past the limits ---------------------------------------------------------------------
@pytest.mark.parametrize("case, wire, count", [
    ("pred_loop4.cdl", "pred", 4), ("pred_loop6.cdl", "pred", 6),
    ("succ_loop4.cdl", "succ", 4), ("succ_loop6.cdl", "succ", 6)])
def test_loop_of_4_or_6_gates_fails(case, wire, count):
    found = failures(CASES / case)
    cell = loops.read(CASES / case)[0].name
    assert f"{cell}: the shortest loop through {wire} has {count} gates, not 5" in found
    other = "succ" if wire == "pred" else "pred"
    assert not any(f"loop through {other}" in text for text in found)


@pytest.mark.parametrize("case", ["long_paths_first.cdl", "long_paths_last.cdl"])
def test_longer_loops_and_paths_in_either_order_give_the_shortest(case):
    # loops of 7 gates through pred and succ, a forward path of 8 and a reverse path of 6
    results = run(CASES / case)
    assert all(passed for passed, _ in results)
    assert [int(re.search(r"has (\d+) gates", text).group(1)) for _, text in results] == [5, 5, 6, 4]


# Keepers -----------------------------------------------------------------------------------------
@pytest.mark.parametrize("case, weak", [("keeper_at_limit.cdl", True), ("keeper_past_limit.cdl", False)])
def test_keeper_cases_sit_either_side_of_the_limit(case, weak):
    for device in loops.read(CASES / case)[0].devices:
        if device.name in ("MKH1", "MKH2"):
            print(f"{case}: {device.name} W/L = {device.w} / {device.l}, limit {T.keeper_wl_max}")
            assert is_keeper(device.w, device.l) is weak


def test_keeper_at_the_limit_is_a_keeper():
    assert failures(CASES / "keeper_at_limit.cdl") == []
    gate = [g for g in loops.gates(loops.read(CASES / "keeper_at_limit.cdl")[0]) if "MD" in g.devices][0]
    assert set(gate.keepers) == {"MKH1", "MKH2"}


def test_keeper_one_step_past_the_limit_is_logic_and_shortens_the_loop():
    found = failures(CASES / "keeper_past_limit.cdl")
    assert "jw_gasp64_keep51: the shortest loop through pred has 2 gates, not 5" in found


@pytest.mark.parametrize("case", ["keeper_long_at_rail.cdl", "keeper_long_at_wire.cdl"])
def test_keeper_stack_with_one_long_device_is_a_keeper(case):
    assert failures(CASES / case) == []
    keepers = {d for g in loops.gates(loops.read(CASES / case)[0]) for d in g.keepers}
    print(f"{case}: keepers {sorted(keepers)}")
    assert keepers == {"MKH1", "MKH2", "MKL1", "MKL2"}


# Netlists that cannot be read --------------------------------------------------------------------
@pytest.mark.parametrize("case, line, message", [
    ("garbled_device.cdl", 4, "cannot read the device line 'MI1P pred_bar pred VDD'"),
    ("no_width.cdl", 4, "device MI1P has no w"),
    ("no_length.cdl", 4, "device MI1P has no l"),
    ("bad_number.cdl", 3, "cannot read the number '0.24q'"),
    ("unknown_model.cdl", 4, "cannot classify MI1P: nokit_pmos is not"),
    ("rail_to_rail.cdl", 4, "cannot classify MX: its channel joins VDD and VSS only"),
    ("rc_garbled_value.spice", 4, "cannot read the number '12.5q'"),
    ("rc_garbled_short.spice", 4, "cannot read the resistor line 'R0 pred pred__a_21_54t0'"),
    ("rc_garbled_long.spice", 4, "cannot read the resistor line 'R0 pred pred__a_21_54t0 12.5 tc1=0.001'"),
    ("rc_zero_ohms.spice", 4, "resistor R0 has 0 ohms"),
    ("garbled_capacitor.spice", 4, "cannot read 'Cw0 pred VSS'"),
    ("unclosed.cdl", 2, ".subckt jw_gasp64_unclosed has no .ends"),
    ("stray_continuation.cdl", 1, "continuation line with nothing before it"),
    ("comment_cuts_device.cdl", 4, "cannot read the device line 'MI1P pred_bar pred VDD VDD'"),
    ("comment_cuts_continuation.cdl", 4, "device MI1P has no w"),
    ("glued_dollar.cdl", 4, "cannot read the number '0.13u$tight'"),
    ("empty_before_comma.cdl", 4, "cannot read 'w=' in device MI1P"),
    ("comma_in_call.spice", 4, "cannot read the commas in X0: ngspice refuses them"),
])
def test_unreadable_netlist_fails_naming_the_line(case, line, message):
    with pytest.raises(loops.LoopError) as error:
        loops.read(CASES / case)
    print(f"{case}: {error.value}")
    assert str(error.value).startswith(f"{CASES / case}:{line}: {message}")


def test_netlist_without_subcircuit_fails():
    with pytest.raises(loops.LoopError, match="no .subckt"):
        loops.read(CASES / "no_subckt.cdl")


@pytest.mark.parametrize("case, line, message", [
    ("dangling_gate.cdl", 3, "cannot classify the gate MI1N+MI1P: it drives no net that is read or a port"),
    ("missing_succ.cdl", 2, "state wire succ is missing from jw_gasp64_nosucc"),
    ("no_counts.cdl", 2, "no loop counts for jw_inv_9; the check knows jw_gasp64_*, jw_gasp91_*"),
])
def test_unclassified_gate_missing_wire_or_unknown_cell_fails(case, line, message):
    cell = loops.read(CASES / case)[0]
    with pytest.raises(loops.LoopError) as error:
        loops.check(cell)
    print(f"{case}: {error.value}")
    assert str(error.value) == f"{CASES / case}:{line}: {message}"


# The command line --------------------------------------------------------------------------------
def command(*paths):
    run = subprocess.run([sys.executable, "-m", "jetway.loops", *map(str, paths)], cwd=ROOT,
                         capture_output=True, text=True)
    print(run.stdout + run.stderr)
    return run


def test_command_passes_the_real_stages(tmp_path):
    run = command(*(real_cdl(tmp_path, cell) for cell in STAGES))
    assert run.returncode == 0
    assert run.stdout.count("PASS ") == 8 and "FAIL" not in run.stdout
    assert run.stdout.splitlines()[-1] == "loops: cells checked 2, failures 0"


def test_command_fails_on_a_short_loop_beside_a_good_stage(tmp_path):
    run = command(real_cdl(tmp_path, "jw_gasp64_e"), CASES / "pred_loop4.cdl")
    assert run.returncode == 1
    assert "FAIL jw_gasp64_loop4: the shortest loop through pred has 4 gates, not 5" in run.stdout.splitlines()


def test_command_fails_on_an_unreadable_netlist_and_a_missing_file(tmp_path):
    run = command(CASES / "garbled_device.cdl", tmp_path / "absent.cdl")
    assert run.returncode == 1
    assert f"FAIL {CASES / 'garbled_device.cdl'}:4: cannot read the device line" in run.stdout
    assert "absent.cdl" in run.stdout


def test_command_passes_the_variants():
    run = command(*(CASES / f"{cell}_{variant}.cdl" for cell in STAGES for variant in VARIANTS))
    assert run.returncode == 0
    assert run.stdout.splitlines()[-1] == f"loops: cells checked {len(STAGES) * len(VARIANTS)}, failures 0"


def test_command_passes_the_stages_with_resistance(tmp_path):
    paths = [extracted_rc_form(real_cdl(tmp_path, cell), tmp_path) for cell in STAGES]
    run = command(*paths)
    assert run.returncode == 0
    for path, cell in zip(paths, STAGES):
        transistors, resistors = (sum(line.startswith(head) for line in path.read_text().splitlines())
                                  for head in ("X", "Rw"))
        assert f"{path}: {cell}, {transistors} transistors, {resistors} resistors joined" in run.stdout.splitlines()
    assert run.stdout.count("PASS ") == 8 and "FAIL" not in run.stdout
    assert run.stdout.splitlines()[-1] == "loops: cells checked 2, failures 0"


def test_command_fails_on_a_resistor_between_two_ports_beside_a_good_stage(tmp_path):
    run = command(CASES / "rc_between_ports.spice", extracted_rc_form(real_cdl(tmp_path, "jw_gasp64_e"), tmp_path))
    assert run.returncode == 1
    assert f"FAIL {CASES / 'rc_between_ports.spice'}:5: resistor Rw1 joins two nets, pred and succ" in run.stdout
    assert run.stdout.count("PASS jw_gasp64_e: ") == 4
    assert run.stdout.splitlines()[-1] == "loops: cells checked 1, failures 1"


def test_command_fails_on_a_lost_pull_up_beside_a_good_stage(tmp_path):
    run = command(CASES / "lost_pull_up.cdl", real_cdl(tmp_path, "jw_gasp64_e"))
    assert run.returncode == 1
    assert f"FAIL {CASES / 'lost_pull_up.cdl'}:11: gate MI2N: go_bar has no channel path to VDD" in run.stdout
    assert run.stdout.count("PASS jw_gasp64_e: ") == 4
    assert run.stdout.splitlines()[-1] == "loops: cells checked 1, failures 1"


def test_command_without_netlists_fails():
    assert command().returncode == 2


def test_command_checks_every_cell_of_a_file_after_a_refused_one(tmp_path):
    both = tmp_path / "both.cdl"
    both.write_text((CASES / "no_counts.cdl").read_text() + real_cdl(tmp_path, "jw_gasp64_e").read_text())
    run = command(both)
    assert run.returncode == 1
    assert "no loop counts for jw_inv_9" in run.stdout
    assert run.stdout.count("PASS jw_gasp64_e: ") == 4
    assert run.stdout.splitlines()[-1] == "loops: cells checked 1, failures 1"


@pytest.mark.xfail(strict=True, reason="a listed miss: with D a pmos to VDD, MMC still gives pred its path "
                                       "to VSS, and the check cannot tell the clear device from D")
def test_drain_turned_pmos_in_the_empty_form_fails():
    case = CASES / "drain_turned_pmos.cdl"
    with pytest.raises(loops.LoopError) as error:
        loops.check(loops.read(case)[0])
    print(f"{case.name}: {error.value}")
