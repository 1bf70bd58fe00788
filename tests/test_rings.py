"""Tests of the ring benches."""

import collections
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

import pytest

from demo import rings
from jetway import build

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jetway.limits.toml"
FO3_BENCH = ROOT / "benches" / "fo3.sp"


def echoed(text):
    """The numbers of the "name = value" lines of a run's output, by name, and the names printed
    without a number."""
    numbers, unparsed = {}, set()
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            number = float(value)
        except ValueError:
            unparsed.add(name)
            continue
        assert numbers.get(name, number) == number, f"{name} printed twice with different values"
        numbers[name] = number
    return numbers, unparsed


# The lap reader on drawn waveforms ---------------------------------------------------------------
STOP_NS = 12
FO3 = 25e-12
VDD = 1.2
RAMP_NS = 0.02
MAX_STEP_PS = 10
SETTINGS = (f"let half = {VDD / 2}", f"let fo3 = {FO3}")
LAP_NAMES = {"laps", "fwd_fo3", "lap_fo3", "fire_width_lap_fo3"}


def pulses(rises, width):
    return [(rise, rise + width) for rise in rises]


def regular(count, first=0.5, period=0.8):
    return [round(first + period * k, 6) for k in range(count)]


def reader_deck(drawn, node="f", settings=SETTINGS):
    """A deck of a PWL source on node f drawing pulses given as (rise, fall) 50% times in ns, each
    edge a ramp of RAMP_NS, and the lap reader on node."""
    points = ["0 0"]
    for rise, fall in drawn:
        points += [f"{rise - RAMP_NS / 2:.4f}n 0", f"{rise + RAMP_NS / 2:.4f}n {VDD}",
                   f"{fall - RAMP_NS / 2:.4f}n {VDD}", f"{fall + RAMP_NS / 2:.4f}n 0"]
    lines = ["* lap reader case, written by tests/test_rings.py",
             f"Vf f 0 pwl({' '.join(points)})",
             "Rf f 0 1k",
             ".control",
             "set num_threads=1",
             f"tran 1p {STOP_NS}n 0 {MAX_STEP_PS}p",
             *settings,
             *rings.lap_reader(node, STOP_NS, "fwd_fo3"),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def read_laps(folder, name, drawn, **options):
    """(exit status, numbers, names printed without a number, printed text) of ngspice on a case."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    path = folder / f"{name}.sp"
    path.write_text(reader_deck(drawn, **options))
    run = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    numbers, unparsed = echoed(run.stdout)
    print(f"{name}: exit {run.returncode}, {numbers}" + (f", no number for {sorted(unparsed)}" if unparsed else ""))
    return run.returncode, numbers, unparsed, text


def errors(text):
    return [line for line in text.splitlines() if line.startswith("Error")]


# rises in ns, the pulse width in ns, then the hand numbers: laps, lap time in ns and pulse width in
# ns of the second half (6 ns on)
READER_CASES = {
    # rises at 6.1 to 10.9 ns
    "regular": (regular(14), 0.25, 7, 0.8, 0.25),
    # each lap a second pulse half a lap after the first: 6.1 to 11.3 ns, 13 intervals
    "twin_half_lap": (sorted(regular(14) + regular(14, first=0.9)), 0.1, 14, 0.4, 0.1),
    # the second pulse 0.15 ns after the first: 6.1 to 11.05 ns, 4.95 ns over 13
    "twin_short": (sorted(regular(14) + regular(14, first=0.65)), 0.1, 14, 4.95 / 13, 0.1),
    # the pulse of 5.9 ns falls at 6.15 ns, inside the second half; rises at 6.7 to 11.5 ns
    "starts_in_pulse": (regular(15, first=0.3), 0.25, 7, 0.8, 0.25),
    # the pulse of 11.7 ns falls at 12.3 ns, after the stop
    "last_not_fallen": (regular(15), 0.6, 8, 0.8, 0.6),
    # laps > 1 is the limit of the lap time: 2 just past it
    "two_rises": ([1.0, 2.0, 3.0, 8.0, 9.3], 0.25, 2, 1.3, 0.25),
    # the first and last rise among unequal intervals: 4 ns over 3 either way
    "long_first": ([1.0, 2.0, 3.0, 7.0, 10.0, 10.5, 11.0], 0.25, 4, 4 / 3, 0.25),
    "long_last": ([1.0, 2.0, 3.0, 7.0, 7.5, 8.0, 11.0], 0.25, 4, 4 / 3, 0.25),
}


@pytest.mark.parametrize("case", READER_CASES)
def test_reader_gives_the_hand_numbers(tmp_path, case):
    rises, width, laps, lap_ns, width_ns = READER_CASES[case]
    status, numbers, unparsed, text = read_laps(tmp_path, case, pulses(rises, width))
    assert status == 0 and not errors(text), text
    assert not unparsed
    assert set(numbers) == LAP_NAMES
    assert numbers["laps"] == laps
    assert numbers["lap_fo3"] == pytest.approx(lap_ns * 1e-9 / FO3, rel=1e-5)
    assert numbers["fwd_fo3"] == pytest.approx(lap_ns * 1e-9 / rings.STAGES / FO3, rel=1e-5)
    assert numbers["fire_width_lap_fo3"] == pytest.approx(width_ns * 1e-9 / FO3, rel=1e-5)


def test_twin_pulse_doubles_laps_and_halves_the_lap_time(tmp_path):
    results = {}
    for case in ("regular", "twin_half_lap"):
        rises, width, *_ = READER_CASES[case]
        status, numbers, _, text = read_laps(tmp_path, case, pulses(rises, width))
        assert status == 0 and not errors(text), text
        results[case] = numbers
    assert results["twin_half_lap"]["laps"] == 2 * results["regular"]["laps"]
    assert results["twin_half_lap"]["fwd_fo3"] == pytest.approx(results["regular"]["fwd_fo3"] / 2, rel=1e-5)


@pytest.mark.parametrize("case, rises", [
    # the pulses stop at 5.3 ns, before the second half
    ("stall", regular(7)),
    # laps = 1: no interval to time
    ("one_rise", [1.0, 2.0, 3.0, 8.0]),
])
def test_reader_prints_laps_alone_under_two_rises(tmp_path, case, rises):
    status, numbers, unparsed, text = read_laps(tmp_path, case, pulses(rises, 0.25))
    assert status == 0 and not errors(text), text
    assert not unparsed
    assert numbers == {"laps": 0 if case == "stall" else 1}


def test_reader_of_a_missing_node_prints_no_laps(tmp_path):
    status, numbers, _, text = read_laps(tmp_path, "missing_node", pulses(regular(14), 0.25), node="nonexistent")
    print("\n".join(errors(text)[:3]))
    assert status != 0 or errors(text)
    assert not set(numbers) & LAP_NAMES


@pytest.mark.parametrize("missing", ["half", "fo3"])
def test_reader_without_its_settings_prints_no_latency(tmp_path, missing):
    settings = [line for line in SETTINGS if not line.startswith(f"let {missing} ")]
    status, numbers, _, text = read_laps(tmp_path, f"no_{missing}", pulses(regular(14), 0.25), settings=settings)
    print("\n".join(errors(text)[:3]))
    assert status != 0 or errors(text)
    assert not {"fwd_fo3", "lap_fo3", "fire_width_lap_fo3"} & set(numbers)


# The deck generator ------------------------------------------------------------------------------
def instance_lines(text):
    """(instance, [nets], cell) of each X line of a deck, the X dropped."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            found.append((words[0][1:], words[1:-1], words[-1]))
    return found


def cdl_ports(cell):
    """The port order of a cell's committed CDL."""
    path = ROOT / "cells" / build.family_of(cell) / f"{cell}.cdl"
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT" and words[1] == cell:
            return words[2:]
    raise AssertionError(f"{path.name}: no .SUBCKT {cell}")


def is_fo3_chain(name):
    return re.fullmatch(r"j\d+[abc]?", name) is not None


def bench_figures(ring):
    """The figures that the locked rows read from a ring's bench."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith(f"ring_{ring}.")}


def echo_names(text):
    return {name.lower() for name in re.findall(r'^echo "(\w+) = \$&\w+"$', text, re.M)}


@pytest.mark.parametrize("ring", rings.RINGS)
def test_deck_holds_the_ring_and_its_master_clear_buffers(ring):
    text = rings.deck(ring)
    found = [(name, nets, cell) for name, nets, cell in instance_lines(text) if not is_fo3_chain(name)]
    wanted = [(name, cell, pins) for name, cell, pins in rings.instances()
              if name in ("mc_inv0", "mc_inv1") or name.startswith(f"{ring}_")]
    print(f"ring_{ring}: {len(found)} instances besides the FO3 chain")
    assert sorted(name for name, _, _ in found) == sorted(name for name, _, _ in wanted)

    # count the stages, latches, data flip, data buffer and master-clear buffers
    odd, rest = rings.RINGS[ring]
    assert collections.Counter(cell for _, _, cell in found) == {odd: 1, rest: 9, "jw_latch_1": 10, "jw_inv_1": 4}
    other = next(name for name in rings.RINGS if name != ring)
    assert f"{other}_" not in text

    # check the port order against the CDL
    by_name = {name: (cell, pins) for name, cell, pins in wanted}
    for name, nets, cell in found:
        wanted_cell, pins = by_name[name]
        ports = cdl_ports(cell)
        assert list(build.circuits()[cell].ports) == ports
        assert cell == wanted_cell
        assert nets == [dict(pins, VDD="vdd", VSS="0")[port] for port in ports], name


@pytest.mark.parametrize("ring", rings.RINGS)
def test_deck_fo3_chain_is_the_fo3_bench_chain(ring):
    chain = [(name, nets, cell) for name, nets, cell in instance_lines(rings.deck(ring)) if is_fo3_chain(name)]
    bench = [line for line in instance_lines(FO3_BENCH.read_text()) if line[2] == "jw_inv_1"]
    print(f"ring_{ring}: FO3 chain of {len(chain)} jw_inv_1")
    assert chain == bench and len(chain) == 16


@pytest.mark.parametrize("ring", rings.RINGS)
def test_deck_loads_one_state_wire(ring):
    text = rings.deck(ring)
    capacitors = [line for line in text.splitlines() if line.startswith(("C", "c"))]
    print(f"ring_{ring}: {capacitors}")
    assert capacitors == [f"Ccsw {rings.state_wire(ring, rings.LOADED_WIRE)} 0 {{csw}}"]
    assert text.splitlines().count(".param csw=0") == 1


@pytest.mark.parametrize("ring, stop_ns, step_ps", [("full1", None, 5), ("empty1", None, 5),
                                                     ("full1", 14, 1), ("empty1", 9, 2)])
def test_deck_runs_for_the_stop_and_step_given(ring, stop_ns, step_ps):
    text = rings.deck(ring, stop_ns=stop_ns, step_ps=step_ps)
    stop = stop_ns or rings.STOP_NS[ring]
    runs = re.findall(r"^tran .*$", text, re.M)
    print(f"ring_{ring}: {runs}")
    assert runs == [f"tran 1p {stop}n 0 {step_ps}p"]

    # check the lap reader's stop
    assert f"let stop_time = {stop}e-9" in text.splitlines()
    assert f"let half_time = {stop / 2}e-9" in text.splitlines()


@pytest.mark.parametrize("ring", rings.RINGS)
def test_committed_bench_is_the_generated_deck(ring):
    path = ROOT / "benches" / f"ring_{ring}.sp"
    assert path.exists(), f"{path} is missing"
    text = path.read_text()
    print(f"{path.name}: {len(text.splitlines())} lines")
    assert text.splitlines()[1] == f"* Generated by {rings.BENCH_GENERATOR}; do not edit."
    assert text == rings.deck(ring), f"{path.name} is stale: run python -m demo.rings benches"


def test_generator_writes_both_six_four_decks(tmp_path):
    run = subprocess.run([sys.executable, "-m", "demo.rings", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert sorted(path.name for path in tmp_path.glob("ring_*.sp")) == [f"ring_{ring}.sp" for ring in sorted(rings.RINGS)]
    for ring in rings.RINGS:
        assert (tmp_path / f"ring_{ring}.sp").read_text() == rings.deck(ring)


@pytest.mark.parametrize("ring", rings.RINGS)
def test_deck_echoes_every_figure_of_its_locked_rows(ring):
    figures = bench_figures(ring)
    names = echo_names(rings.deck(ring))
    print(f"ring_{ring}: rows read {sorted(figures)}")
    assert {"laps", "fire_width_fo3"} <= figures
    assert figures <= names, sorted(figures - names)


@pytest.mark.parametrize("ring, echoes, never", [
    ("full1", {"fwd_fo3", "gate_spread_pct"}, {"rev_fo3"}),
    ("empty1", {"rev_fo3"}, {"fwd_fo3", "gate_spread_pct"}),
])
def test_deck_echoes_its_own_direction(ring, echoes, never):
    names = echo_names(rings.deck(ring))
    print(f"ring_{ring}: echoes {sorted(names)}")
    assert echoes <= names
    assert not never & names


# Two second calculations on a real run -----------------------------------------------------------
SLOW_STOP_NS = 14
STEPS_PS = (5, 1)
FORMS = ("e", "f")
FULL1_PATH = ("I1", "N", "I2", "I3", "I4", "P")


def copy_project(folder):
    """The tracked files of the checkout, as they stand in the working tree, copied to folder."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True)
    assert listed.returncode == 0, listed.stderr
    copied = 0
    for name in filter(None, listed.stdout.split("\0")):
        source = ROOT / name
        if not source.exists():
            print(f"copy: {name} is deleted in the working tree")
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
        copied += 1
    print(f"copy: {copied} tracked files to {folder}")


def simulate_full1(folder, step_ps):
    """The figures of one unloaded run of ring_full1 at tt by signoff sim, from its run log, checked
    against the figures that signoff printed."""
    deck = folder / "benches" / "ring_full1.sp"
    deck.write_text(rings.deck("full1", stop_ns=SLOW_STOP_NS, step_ps=step_ps))
    out = f"build/signoff/ring_full1_{step_ps}ps"
    start = time.monotonic()

    # run csw=0 alone, since nothing here reads the loaded run
    run = subprocess.run(["signoff", "sim", "signoff/jetway.toml", "ring_full1", "--corner", "tt", "--at", "csw=0",
                          "--out", out], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    print(f"signoff sim at {step_ps} ps: exit {run.returncode}, {time.monotonic() - start:.0f} s")
    for line in text.splitlines():
        print(f"  {line[:160]}")

    # accept exit 1: laps = 2 in 14 ns misses the rows' 3
    assert run.returncode in (0, 1), text
    summary = re.search(r"^ring_full1 tt csw=0(?:\.0)?: (.*)$", run.stdout, re.M)
    assert summary, text
    logs = sorted((folder / out / "spec" / "ring_full1").glob("*/run.log"))
    assert len(logs) == 1, logs
    log = logs[0].read_text()
    assert not errors(log), errors(log)
    numbers, unparsed = echoed(log)
    assert not unparsed, unparsed
    figures = {name.lower(): value for name, value in numbers.items()}

    # compare the summary line, to its 5 digits
    shown = re.sub(r" and \d+ more$", "", summary.group(1))
    for item in shown.split(", "):
        name, value = item.split("=")
        if name in figures:
            assert float(value) == pytest.approx(figures[name], rel=1e-4), name
    return figures


@pytest.fixture(scope="module")
def real_runs(tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not on PATH"
    folder = tmp_path_factory.mktemp("project")
    copy_project(folder)
    start = time.monotonic()
    run = subprocess.run(["make", f"PYTHON={sys.executable}", "gds", "cdl"], cwd=folder, capture_output=True,
                         text=True)
    print(f"make gds cdl: exit {run.returncode}, {time.monotonic() - start:.0f} s")
    assert run.returncode == 0, run.stdout + run.stderr
    return {step: simulate_full1(folder, step) for step in STEPS_PS}


def show(figures, names):
    return ", ".join(f"{name} {figures[name]:.5g}" for name in names)


@pytest.mark.slow
@pytest.mark.parametrize("form", FORMS)
def test_fire_width_holds_at_a_finer_step(real_runs, form):
    name = f"fire_width_{form}_fo3"
    coarse, fine = (real_runs[step][name] for step in STEPS_PS)
    print(f"{name}: {coarse:.5g} at {STEPS_PS[0]} ps, {fine:.5g} at {STEPS_PS[1]} ps, "
          f"{100 * (coarse - fine) / fine:+.3f}%")
    assert coarse == pytest.approx(fine, rel=0.03)


@pytest.mark.slow
@pytest.mark.parametrize("step", STEPS_PS)
def test_lap_is_the_sum_of_the_stage_latencies(real_runs, step):
    figures = real_runs[step]
    print(f"{step} ps: " + show(figures, ["fo3_ps", "laps", "lap_fo3", "fwd_fo3", "fwd_e_fo3", "fwd_f_fo3",
                                          "fire_width_lap_fo3", "fire_width_e_fo3", "fire_width_f_fo3",
                                          "gate_spread_e_pct", "gate_spread_f_pct"]))
    assert figures["laps"] >= 2
    stages = (rings.STAGES - 1) * figures["fwd_e_fo3"] + figures["fwd_f_fo3"]
    print(f"{step} ps: lap {figures['lap_fo3']:.5g} FO3, 9 e + 1 f stages {stages:.5g} FO3, "
          f"{100 * (figures['lap_fo3'] - stages) / stages:+.3f}%")
    assert figures["lap_fo3"] == pytest.approx(stages, rel=0.03)

    # add up each stage's six gates
    for form in FORMS:
        gates = [figures[f"path_{form}_{gate.lower()}_ps"] for gate in FULL1_PATH]
        print(f"{step} ps: {form} path " + " + ".join(f"{delay:.4g}" for delay in gates)
              + f" = {sum(gates):.5g} ps = {sum(gates) / figures['fo3_ps']:.5g} FO3")
        assert figures[f"fwd_{form}_fo3"] == pytest.approx(sum(gates) / figures["fo3_ps"], rel=1e-3)
