"""Tests of the cells' Verilog models in Icarus Verilog."""

import pathlib
import re
import shutil
import subprocess

import pytest

from cells.gasp91.circuit import FULL
from demo import rings
from jetway import build, circuit, kitlib
from jetway.char import specify

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = sorted(ROOT.glob("cells/*/*.v"))
LAPS = 6

# a ring that stalls stops the run here, long after LAPS good laps
STALL_NS = 200


def bench(ring, laps=LAPS):
    """A testbench of one ring of jw_demo from its own description: master clear for 5 ns, then
    laps laps; it prints each fire's rise with the state wires, and each fire's fall with its
    latch's D and Q."""
    parts = [(name, cell, {pin: "mc_buffered" if net == rings.mc_net(ring) else net for pin, net in pins.items()})
             for name, cell, pins in rings.ring_instances(ring)]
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
                  f"    if (fired == {laps * rings.STAGES}) #2 $finish;",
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


def simulate(folder, ring, models=MODELS, flags=(), text=None):
    """Compile and run a ring's bench on the models; return the printed lines."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    (folder / "bench.v").write_text(text or bench(ring))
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


def full_levels(ring):
    """The level that means FULL on each state wire of a ring, from the stage whose succ it is."""
    return [FULL[cell[-2:]]["succ"] if cell.startswith("jw_gasp91") else 1 for cell in rings.stage_cells(ring)]


def check_ring(lines, odd_stage, step, ring="full1"):
    """Check a ring's run: one token (step 1) or one bubble (step -1) that every stage passes in turn;
    return the stages' order, the count of firings of each stage, and the latches' D and Q at each
    fall of fire."""
    found = events(lines)
    assert ("stalled", None, None, []) not in found, "the ring stalled"
    unknown = [(time, wire) for kind, time, wire, _ in found if kind == "unknown"]
    assert not unknown, f"state wires unknown after master clear (ps, wire): {unknown[:5]}"
    cleared = [values for kind, _, _, values in found if kind == "cleared"]
    assert len(cleared) == 1
    full = full_levels(ring)
    levels = [int(level) for level in cleared[0]]
    print(f"models: state wires after master clear: {''.join(map(str, levels))}")
    odd = [i for i, level in enumerate(levels) if (level == full[i]) == (step > 0)]
    assert odd == [(odd_stage - 1) % rings.STAGES], levels

    rises = [(time, stage, [int(v) for v in values]) for kind, time, stage, values in found if kind == "rise"]
    assert len(rises) >= LAPS * rings.STAGES, f"{len(rises)} firings"
    rises = rises[:LAPS * rings.STAGES]
    order = [stage for _, stage, _ in rises]
    expected_first = odd_stage if step > 0 else (odd_stage - 1) % rings.STAGES
    assert order[0] == expected_first, order[:3]
    for before, after in zip(order, order[1:]):
        assert after == (before + step) % rings.STAGES, f"stage {after} fired after stage {before}"

    # count the tokens: at each rise the only full (or empty) wire is the one the stage takes; a
    # 9/1 stage drains pred a gate before fire, so its token is on no wire then
    early = [any(drive.enable == "go" for drive in build.circuits()[cell].stage.drives)
             for cell in rings.stage_cells(ring)]
    for time, stage, levels in rises:
        pred, succ = (stage - 1) % rings.STAGES, stage
        if step > 0:
            taken = [] if early[stage] else [pred]
            assert [i for i, level in enumerate(levels) if level == full[i]] == taken, (time, stage, levels)
        else:
            assert [i for i, level in enumerate(levels) if level != full[i]] == [succ], (time, stage, levels)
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
@pytest.mark.parametrize("flags", [(), ("-gspecify",), ("-gspecify", f"-D{circuit.SPECIFY_DEFINE}")],
                         ids=["delays", "specify", "specify-define"])
@pytest.mark.parametrize("ring,odd_stage,step", [("full1", 0, 1), ("empty1", 0, -1)])
def test_ring_of_models_passes_one_token_or_bubble(tmp_path, ring, odd_stage, step, flags):
    """full1 holds one token, which moves forward stage by stage; empty1 holds one bubble, which moves
    backward. stage 0 is the odd stage in both."""
    assert rings.stage_cells(ring)[odd_stage] != rings.stage_cells(ring)[1]
    order, counts, falls = check_ring(simulate(tmp_path, ring, flags=flags), odd_stage, step, ring)
    print(f"models: {ring}: {sum(counts)} firings, {LAPS} laps, the {'token' if step > 0 else 'bubble'} "
          f"moving {'forward' if step > 0 else 'backward'}")


@pytest.mark.parametrize("flags", [(), ("-gspecify", f"-D{circuit.SPECIFY_DEFINE}")], ids=["delays", "specify-define"])
def test_ring_with_a_9_1_pair_passes_one_token(tmp_path, flags):
    """ring91_full1's token moves forward through both 9/1 stages, whose middle wire is LO-is-FULL."""
    assert rings.stage_cells("ring91_full1")[3:5] == ["jw_gasp91_hl", "jw_gasp91_lh"]
    assert full_levels("ring91_full1")[2:5] == [1, 0, 1]
    order, counts, _ = check_ring(simulate(tmp_path, "ring91_full1", flags=flags), 0, 1, "ring91_full1")
    print(f"models: ring91_full1: {sum(counts)} firings, the token moving forward")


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
        check_ring(simulate(tmp_path, "empty1", models), 0, -1, "empty1")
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


def test_model_gate_is_the_mean_gate_from_succ_to_fire(monkeypatch):
    # succ reaches fire through N, I2 and I3: (0.20 + 0.25) / 2 / 3 = 0.075 ns a gate
    delays = fake_arcs(monkeypatch, {"pred": (0.30, 0.40), "succ": (0.20, 0.25), "mc": (0.22, 0.27)})
    drives = {(drive.wire, drive.enable): value for drive, value in delays["drives"].items()}
    assert drives[("pred", "fire")] == pytest.approx((0.075, 0.0))
    assert drives[("succ", "fire")] == pytest.approx((0.150, 0.0))
    assert drives[("pred", "mc")] == pytest.approx((0.075, 0.0))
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


@pytest.mark.parametrize("succ", [(0.0, 0.25), (0.20, -0.01)], ids=["rise", "fall"])
def test_model_refuses_a_gate_input_without_delay(monkeypatch, succ):
    with pytest.raises(ValueError, match="no gate delay"):
        fake_arcs(monkeypatch, {"pred": (0.30, 0.40), "succ": succ, "mc": (0.22, 0.27)})


def test_model_refuses_a_liberty_without_the_stage(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((ROOT / "lib" / "jw_stage_tt.lib").read_text().replace("cell (jw_gasp64_e)", "cell (jw_other)"))
    with pytest.raises(kitlib.LibertyError):
        specify.stage_delays(garbled, STAGE)
    with pytest.raises((FileNotFoundError, kitlib.LibertyError)):
        specify.stage_delays(tmp_path / "missing.lib", STAGE)


# Timing beside the ring benches ------------------------------------------------------------------
BENCH_FIGURES = ROOT / "tests" / "fixtures" / "ring_benches_tt.csv"
LATENCY = {"full1": "fwd_fo3", "empty1": "rev_fo3"}
TOLERANCE = 0.10
TIMED_LAPS = 12
SPECIFY = ("-gspecify", f"-D{circuit.SPECIFY_DEFINE}")


def bench_latency(ring, path=BENCH_FIGURES):
    """A stage's latency in ps from the ring bench's committed figures: forward in full1, reverse in empty1."""
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#") or line == "bench,figure,value":
            continue
        words = line.split(",")
        assert len(words) == 3, f"{path}:{number}: cannot read {line!r}"
        figures[(words[0], words[1])] = float(words[2])
    bench_name = f"ring_{ring}"
    return figures[(bench_name, LATENCY[ring])] * figures[(bench_name, "fo3_ps")]


def lap_latency(lines):
    """A stage's latency in ps from a run: the lap stage's rises in the second half, their span
    over their count less one, shared by the ring's stages."""
    found = events(lines)
    assert not [kind for kind, *_ in found if kind in ("stalled", "unknown")], "the ring stalled or went unknown"
    rises = [time for kind, time, stage, _ in found if kind == "rise" and stage == rings.LAP_STAGE]
    later = rises[len(rises) // 2:]
    assert len(later) >= 3, f"{len(rises)} rises of stage {rings.LAP_STAGE}"
    return (later[-1] - later[0]) / (len(later) - 1) / rings.STAGES


def show_latency(ring, mode, found):
    expected = bench_latency(ring)
    print(f"models: {ring} {mode}: {found:.1f} ps a stage, the bench {expected:.1f} ps, "
          f"{100 * (found - expected) / expected:+.1f}%")
    return expected


def rise_lines(stage_period):
    """Printed rises of every stage of a ring, one lap each stage_period * STAGES ps."""
    return [f"rise {stage_period * k} {k % rings.STAGES} " + " ".join("0" * rings.STAGES)
            for k in range(1, 8 * rings.STAGES)]


@pytest.mark.parametrize("period", [300, 237])
def test_lap_latency_is_the_stage_period(period):
    assert lap_latency(rise_lines(period)) == pytest.approx(period)


def test_lap_latency_refuses_a_short_run():
    with pytest.raises(AssertionError, match="rises of stage"):
        lap_latency(rise_lines(300)[:3 * rings.STAGES])


def test_bench_figures_refuse_a_garbled_or_missing_line(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("bench,figure,value\nring_full1,fo3_ps 51.5\n")
    with pytest.raises(AssertionError, match="cannot read"):
        bench_latency("full1", garbled)
    missing = tmp_path / "missing.csv"
    missing.write_text("bench,figure,value\nring_full1,fo3_ps,51.5\n")
    with pytest.raises(KeyError):
        bench_latency("full1", missing)


@pytest.mark.parametrize("flags", [(), SPECIFY], ids=["delays", "specify"])
@pytest.mark.parametrize("ring", ["full1", "empty1"])
def test_stage_latency_lies_near_the_ring_bench(tmp_path, ring, flags):
    found = lap_latency(simulate(tmp_path, ring, flags=flags, text=bench(ring, TIMED_LAPS)))
    expected = show_latency(ring, "specify" if flags else "delays", found)
    assert found == pytest.approx(expected, rel=TOLERANCE)


# a stage alone, its predecessor a fill at pull strength that lets go of pred 100 ps after pred
# rose and a keeper of pred LO
PULSE_BENCH = """`timescale 1ns/1ps
module pulse_bench;
  reg mc, fill;
  wire pred, succ, fire;
  bufif1 (highz0, pull1) (pred, 1'b1, fill);
  bufif1 (weak0, highz1) (pred, 1'b0, pred === 1'b0);
  assign (weak0, weak1) succ = 1'b0;
  jw_gasp64_e stage (.fire(fire), .mc(mc), .pred(pred), .succ(succ));
  initial begin
    $timeformat(-12, 0, "", 0);
    mc = 1'b1; fill = 1'b0;
    #5 mc = 1'b0;
    #5 fill = 1'b1;
    #0.1 fill = 1'b0;
    #2 $finish;
  end
  always @(posedge pred) $display("pred %t", $realtime);
  always @(posedge fire) $display("fire %t", $realtime);
endmodule
"""


@pytest.mark.parametrize("flags", [(), SPECIFY], ids=["delays", "specify"])
def test_strength_alone_does_not_restart_the_path_to_fire(tmp_path, flags):
    lines = simulate(tmp_path, None, flags=flags, text=PULSE_BENCH)
    times = {line.split()[0]: int(line.split()[1]) for line in lines if line.startswith(("pred ", "fire "))}
    arc = specify._arcs(ROOT / "lib" / "jw_stage_tt.lib", STAGE)["pred"][0]
    print(f"models: pred rises at {times['pred']} ps, fire at {times['fire']} ps; the arc is {1000 * arc:.0f} ps")
    assert times["fire"] - times["pred"] == pytest.approx(1000 * arc, abs=1.5)


# SDF from OpenSTA ---------------------------------------------------------------------------------
SDF_TOP = "ring_bench"

# Icarus annotates no timing check, and reads no typical value in OpenSTA's header
SDF_NOTES = (r"SDF WARNING: .*: TIMINGCHECK not supported\.", r"SDF ERROR: .*:(\d+): Chosen value not defined\.")


def netlist(ring):
    """The ring as a netlist for OpenSTA, by the names of the bench."""
    parts = rings.ring_instances(ring)
    nets = sorted({net for _, _, pins in parts for net in pins.values()} - {"mc_buffered"})
    lines = [f"module {SDF_TOP} (mc_buffered);", "  input mc_buffered;"]
    lines += [f"  wire {net};" for net in nets]
    lines += [f"  {cell} {name} ({', '.join(f'.{pin}({net})' for pin, net in pins.items())});"
              for name, cell, pins in parts]
    return "\n".join(lines + ["endmodule"]) + "\n"


def write_sdf(folder, ring):
    assert shutil.which("sta"), "OpenSTA is not on PATH"
    (folder / "ring.v").write_text(netlist(ring))
    script = folder / "sdf.tcl"
    script.write_text(f"read_liberty {ROOT / 'lib' / 'jw_stage_tt.lib'}\n"
                      f"read_verilog {folder / 'ring.v'}\n"
                      f"link_design {SDF_TOP}\n"
                      f"write_sdf -include_typ -no_timestamp -no_version {folder / 'ring.sdf'}\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert run.returncode == 0 and (folder / "ring.sdf").exists(), run.stdout + run.stderr
    return (folder / "ring.sdf").read_text()


def sdf_cells(text):
    """(start, end, CELLTYPE) of each CELL group of an SDF text."""
    found, depth, start = [], 0, None
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
            if depth == 2 and text.startswith("(CELL", index) and not text.startswith("(CELLTYPE", index):
                start = index
        elif character == ")":
            depth -= 1
            if depth == 1 and start is not None:
                found.append((start, index + 1, re.search(r'\(CELLTYPE "([^"]+)"\)', text[start:index]).group(1)))
                start = None
    assert depth == 0, "unbalanced SDF"
    return found


def without_interconnect(text):
    """The SDF without the top cell, which holds only the nets' INTERCONNECT lines. Icarus finds no
    modpath for an INTERCONNECT onto an inout state wire and prints an error for each, and without
    parasitics every one of them is zero, so the test drops them after checking that."""
    kept, end = [], 0
    for start, stop, cell in sdf_cells(text):
        if cell != SDF_TOP:
            continue
        body = text[start:stop]
        lines = [line.strip() for line in body.splitlines() if "INTERCONNECT" in line]
        assert lines and all(line.endswith("(0.000:0.000:0.000))") for line in lines), lines[:3]
        assert "IOPATH" not in body
        print(f"models: dropped {len(lines)} INTERCONNECT lines, all zero")
        kept.append(text[end:start])
        end = stop
    assert kept, f"no CELL {SDF_TOP} in the SDF"
    return "".join(kept) + text[end:]


def scaled(text, factor):
    """The SDF with every IOPATH delay multiplied by factor."""
    def scale(match):
        return "(" + ":".join(f"{factor * float(value):.3f}" for value in match.group(1).split(":")) + ")"
    lines = [re.sub(r"\(([-\d.]+:[-\d.]+:[-\d.]+)\)", scale, line) if "IOPATH" in line else line
             for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def annotated(folder, ring, sdf_text, name):
    """A ring run with the SDF annotated: its printed lines without the annotator's notes, checked
    against the notes that SDF_NOTES allows."""
    path = folder / f"{name}.sdf"
    path.write_text(sdf_text)
    text = bench(ring, TIMED_LAPS).replace("  initial begin\n", f'  initial $sdf_annotate("{path}", {SDF_TOP});\n'
                                                               "  initial begin\n", 1)
    assert "$sdf_annotate" in text
    lines, notes = [], []
    for line in simulate(folder, ring, flags=SPECIFY, text=text):
        (notes if line.startswith("SDF ") else lines).append(line)
    header = sdf_text.splitlines()
    for note in notes:
        match = next((re.fullmatch(pattern, note) for pattern in SDF_NOTES if re.fullmatch(pattern, note)), None)
        assert match, f"unexpected note from the SDF annotator: {note}"
        if match.groups():
            assert re.match(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE) ", header[int(match.group(1)) - 1]), note
    print(f"models: {name}: {len(notes)} notes from the annotator, each one of {len(SDF_NOTES)} kinds")
    return lap_latency(lines)


@pytest.mark.parametrize("ring", ["full1", "empty1"])
def test_sdf_from_opensta_gives_the_ring_bench_latency(tmp_path, ring):
    text = without_interconnect(write_sdf(tmp_path, ring))
    assert "IOPATH pred fire" in text and "IOPATH succ fire" in text

    # doubled arcs show that the SDF took
    found = annotated(tmp_path, ring, text, "ring")
    doubled = annotated(tmp_path, ring, scaled(text, 2), "doubled")
    print(f"models: {ring} with SDF: {found:.1f} ps a stage, with doubled arcs {doubled:.1f} ps")
    assert doubled > 1.4 * found
    expected = show_latency(ring, "SDF", found)
    assert found == pytest.approx(expected, rel=TOLERANCE)


def test_sdf_without_its_top_cell_fails():
    text = '(DELAYFILE\n (CELL\n  (CELLTYPE "jw_inv_1")\n  (INSTANCE a)\n )\n)\n'
    with pytest.raises(AssertionError, match="no CELL"):
        without_interconnect(text)


def test_sdf_with_a_nonzero_interconnect_fails():
    text = ('(DELAYFILE\n (CELL\n  (CELLTYPE "ring_bench")\n  (INSTANCE)\n  (DELAY\n   (ABSOLUTE\n'
            '    (INTERCONNECT a/Y b/A (0.000:0.001:0.001))\n   )\n  )\n )\n)\n')
    with pytest.raises(AssertionError):
        without_interconnect(text)
