"""Tests of the cells' Verilog models in Icarus Verilog."""

import pathlib
import re
import shutil
import subprocess

import pytest

from demo import rings
from jetway import build, kitlib
from jetway.char import specify

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = sorted(ROOT.glob("cells/*/*.v"))
LAPS = 6

# a ring that stalls stops the run here, long after LAPS good laps
STALL_NS = 200


def bench(ring):
    """A testbench of one ring of jw_demo from its own description: master clear for 5 ns, then
    LAPS laps; it prints each fire's rise with the state wires, and each fire's fall with its
    latch's D and Q."""
    parts = rings.ring_instances(ring)
    nets = sorted({net for _, _, pins in parts for net in pins.values()} - {"mc_buffered"})
    lines = ["`timescale 1ns/1ps", "module ring_bench;", "  reg mc_buffered;"]
    lines += [f"  wire {net};" for net in nets]
    for name, cell, pins in parts:
        lines.append(f"  {cell} {name} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});")
    wires = " ".join(f"%b" for _ in range(rings.STAGES))
    wire_names = ", ".join(rings.state_wire(ring, i) for i in range(rings.STAGES))
    lines += ["  integer fired;", "  initial fired = 0;"]
    for i in range(rings.STAGES):
        wire = rings.state_wire(ring, i)
        lines.append(f"  always @({wire}) if (!mc_buffered && {wire} !== 1'b0 && {wire} !== 1'b1) "
                     f'$display("unknown %t {i} %b", $realtime, {wire});')
    for i in range(rings.STAGES):
        fire, latch = f"{ring}_fire{i}", f"{ring}_latch{i}"
        lines += [f"  always @(posedge {fire}) begin",
                  f'    $display("rise %t {i} {wires}", $realtime, {wire_names});',
                  "    fired = fired + 1;",
                  f"    if (fired == {LAPS * rings.STAGES}) #2 $finish;",
                  "  end",
                  f"  always @(negedge {fire}) #0.01 "
                  f'$display("fall %t {i} %b %b", $realtime, {latch}.D, {latch}.Q);']

    # start every latch at 0, as a real ring starts at some level
    lines += ["  initial begin", '    $timeformat(-12, 0, "", 0);', "    mc_buffered = 1'b1;"]
    lines += [f"    {ring}_latch{i}.state = 1'b0;" for i in range(rings.STAGES)]
    lines += ["    mc_buffered = 1'b1;",
              "    #5 mc_buffered = 1'b0;",
              f'    $display("cleared %t {wires}", $realtime, {wire_names});',
              f"    #{STALL_NS} $display(\"stalled\");",
              "    $finish;",
              "  end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def simulate(folder, ring, models=MODELS, flags=()):
    """Compile and run a ring's bench on the models; return the printed lines."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    (folder / "bench.v").write_text(bench(ring))
    compiled = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(folder / "bench.vvp"), str(folder / "bench.v")]
                              + [str(model) for model in models], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    print(f"models: {ring}: {len(run.stdout.splitlines())} lines from vvp")
    return run.stdout.splitlines()


def events(lines):
    """(kind, time in ps, stage, values) of each printed rise, fall and clear."""
    found = []
    for line in lines:
        words = line.split()
        if words and words[0] in ("rise", "fall"):
            found.append((words[0], int(words[1]), int(words[2]), words[3:]))
        elif words and words[0] == "cleared":
            found.append(("cleared", int(words[1]), None, words[2:]))
        elif words and words[0] == "unknown":
            found.append(("unknown", int(words[1]), int(words[2]), words[3:]))
        elif words and words[0] == "stalled":
            found.append(("stalled", None, None, []))
        elif line.strip() and not line.startswith(("VCD", "WARNING")) and "$finish" not in line:
            raise AssertionError(f"unread line from vvp: {line!r}")
    return found


def check_ring(lines, odd_stage, step):
    """Check a ring's run: one token (step 1) or one bubble (step -1) that every stage passes in turn;
    return the stages' order, the count of firings of each stage, and the latches' D and Q at each
    fall of fire."""
    found = events(lines)
    assert ("stalled", None, None, []) not in found, "the ring stalled"
    unknown = [(time, wire) for kind, time, wire, _ in found if kind == "unknown"]
    assert not unknown, f"state wires unknown after master clear (ps, wire): {unknown[:5]}"
    cleared = [values for kind, _, _, values in found if kind == "cleared"]
    assert len(cleared) == 1
    levels = [int(level) for level in cleared[0]]
    print(f"models: state wires after master clear: {''.join(map(str, levels))}")
    odd = [i for i, level in enumerate(levels) if level == (1 if step > 0 else 0)]
    assert odd == [(odd_stage - 1) % rings.STAGES], levels

    rises = [(time, stage, [int(v) for v in values]) for kind, time, stage, values in found if kind == "rise"]
    assert len(rises) >= LAPS * rings.STAGES, f"{len(rises)} firings"
    rises = rises[:LAPS * rings.STAGES]
    order = [stage for _, stage, _ in rises]
    expected_first = odd_stage if step > 0 else (odd_stage - 1) % rings.STAGES
    assert order[0] == expected_first, order[:3]
    for before, after in zip(order, order[1:]):
        assert after == (before + step) % rings.STAGES, f"stage {after} fired after stage {before}"

    # count the tokens: at each rise the only full (or empty) wire is the one the stage takes
    for time, stage, levels in rises:
        pred, succ = (stage - 1) % rings.STAGES, stage
        if step > 0:
            assert [i for i, level in enumerate(levels) if level] == [pred], (time, stage, levels)
        else:
            assert [i for i, level in enumerate(levels) if not level] == [succ], (time, stage, levels)
    counts = [order.count(i) for i in range(rings.STAGES)]
    print(f"models: firings per stage {counts}, first {order[:12]}")
    assert counts == [LAPS] * rings.STAGES

    # each latch holds what it took while its fire was HI
    start = next(time for kind, time, _, _ in found if kind == "cleared")
    falls = [(stage, values) for kind, time, stage, values in found if kind == "fall" and time > start]
    assert len(falls) >= len(rises) - 1
    assert falls
    for stage, (d, q) in falls:
        assert d == q and d in "01", f"latch {stage}: D {d}, Q {q}"
    return order, counts, falls


# the models' own delays, and the specify paths with the timing checks
@pytest.mark.parametrize("flags", [(), ("-gspecify",)], ids=["delays", "specify"])
@pytest.mark.parametrize("ring,odd_stage,step", [("full1", 0, 1), ("empty1", 0, -1)])
def test_ring_of_models_passes_one_token_or_bubble(tmp_path, ring, odd_stage, step, flags):
    """full1 holds one token, which moves forward stage by stage; empty1 holds one bubble, which moves
    backward. stage 0 is the odd stage in both."""
    assert rings.stage_cells(ring)[odd_stage] != rings.stage_cells(ring)[1]
    order, counts, falls = check_ring(simulate(tmp_path, ring, flags=flags), odd_stage, step)
    print(f"models: {ring}: {sum(counts)} firings, {LAPS} laps, the {'token' if step > 0 else 'bubble'} "
          f"moving {'forward' if step > 0 else 'backward'}")


def test_full1_bit_flips_each_lap(tmp_path):
    found = check_ring(simulate(tmp_path, "full1"), 0, 1)[2]
    bits = [q for stage, (d, q) in found if stage == 0]
    print(f"models: latch 0 took {''.join(bits)}")
    assert bits == ["1", "0"] * (len(bits) // 2) + ["1"] * (len(bits) % 2)


def test_stages_are_wrapped_as_cells():
    for model in MODELS:
        text = model.read_text()
        assert re.search(r"^`celldefine$", text, re.M) and re.search(r"^`endcelldefine$", text, re.M), model


# Faults of the model that the ring must show --------------------------------------------------
def broken(folder, changes):
    """The models with lines changed: changes maps a cell to (old, new) pairs."""
    models = []
    for model in MODELS:
        text = model.read_text()
        for old, new in changes.get(model.stem, ()):
            assert old in text, f"{model.name} has no {old!r}"
            text = text.replace(old, new)
        copy = folder / model.name
        copy.write_text(text)
        models.append(copy)
    return models


def test_ring_without_the_fill_stalls(tmp_path):
    lost = ("bufif1 (highz0, pull1) (succ,", "bufif1 (highz0, pull1) (succ_lost,")
    models = broken(tmp_path, {"jw_gasp64_e": [lost], "jw_gasp64_f": [lost]})
    with pytest.raises(AssertionError, match="stalled") as error:
        check_ring(simulate(tmp_path, "full1", models), 0, 1)
    print(f"models: without the fill: {str(error.value).splitlines()[0]}")


def test_ring_without_keepers_fails(tmp_path):
    lost = [("wire keep_pred = pred === 1'b1;", "wire keep_pred = 1'b0;"),
            ("wire keep_succ = succ === 1'b0;", "wire keep_succ = 1'b0;")]
    models = broken(tmp_path, {"jw_gasp64_e": lost, "jw_gasp64_f": lost})
    with pytest.raises(AssertionError) as error:
        check_ring(simulate(tmp_path, "empty1", models), 0, -1)
    print(f"models: without keepers: {str(error.value).splitlines()[0]}")


# The model's delays ----------------------------------------------------------------------------
STAGE = build.circuits()["jw_gasp64_e"]


def fake_arcs(monkeypatch, arcs):
    monkeypatch.setattr(specify, "_arcs", lambda liberty, circuit: arcs)
    return specify.stage_delays(None, STAGE)


def test_model_delays_give_each_liberty_arc():
    liberty = ROOT / "lib" / "jw_stage_tt.lib"
    arcs = specify._arcs(liberty, STAGE)
    delays = specify.stage_delays(liberty, STAGE)
    for name, (rise, fall) in arcs.items():
        held = delays["inputs"][name]
        if name == "pred":
            total = (held[0] + delays["output"][0], held[1] + delays["output"][1])
        else:
            total = (held[1] + delays["output"][0], held[0] + delays["output"][1])
        print(f"models: {name} to fire: Liberty {rise:.4f} {fall:.4f} ns, model {total[0]:.4f} {total[1]:.4f} ns")
        assert total == pytest.approx((rise, fall), abs=1e-12)


def test_model_gate_is_the_inverter_between_pred_and_succ(monkeypatch):
    delays = fake_arcs(monkeypatch, {"pred": (0.30, 0.40), "succ": (0.20, 0.25), "mc": (0.22, 0.27)})
    drives = {(drive.wire, drive.enable): value for drive, value in delays["drives"].items()}
    assert drives[("pred", "fire")] == pytest.approx((0.10, 0.0))
    assert drives[("succ", "fire")] == pytest.approx((0.25, 0.0))
    assert drives[("pred", "mc")] == pytest.approx((0.10, 0.0))
    assert delays["output"] == pytest.approx((0.20, 0.25))
    assert delays["inputs"]["mc"] == pytest.approx((0.02, 0.02))


@pytest.mark.parametrize("arcs,output", [
    ({"pred": (0.30, 0.40), "succ": (0.20, 0.26), "mc": (0.21, 0.25)}, (0.20, 0.25)),
    ({"pred": (0.30, 0.40), "succ": (0.21, 0.25), "mc": (0.20, 0.26)}, (0.20, 0.25)),
], ids=["succ-then-mc", "mc-then-succ"])
def test_model_output_takes_the_fastest_arc_of_each_edge(monkeypatch, arcs, output):
    delays = fake_arcs(monkeypatch, arcs)
    assert delays["output"] == pytest.approx(output)
    assert min(min(pair) for pair in delays["inputs"].values()) == pytest.approx(0.0)


@pytest.mark.parametrize("pred", [(0.20, 0.40), (0.30, 0.25)], ids=["rise", "fall"])
def test_model_refuses_a_slow_input_that_is_no_slower(monkeypatch, pred):
    with pytest.raises(ValueError, match="gate delay"):
        fake_arcs(monkeypatch, {"pred": pred, "succ": (0.20, 0.25), "mc": (0.22, 0.27)})


def test_model_refuses_a_liberty_without_the_stage(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((ROOT / "lib" / "jw_stage_tt.lib").read_text().replace("cell (jw_gasp64_e)", "cell (jw_other)"))
    with pytest.raises(kitlib.LibertyError):
        specify.stage_delays(garbled, STAGE)
    with pytest.raises((FileNotFoundError, kitlib.LibertyError)):
        specify.stage_delays(tmp_path / "missing.lib", STAGE)
