"""Ring benches on the logic cells extracted with resistance."""

import concurrent.futures
import csv
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

from demo import rings
from jetway import build, rc
from jetway.char import sim
from jetway.char.sim import CharacterisationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "jetway.limits.toml"
SCRIPT = ROOT / "flow" / "extract_rc.tcl"
CORNERS = ("tt", "ss")
BENCHES = {f"ring_{ring}": ring for ring in rings.RINGS}
SEED = 1

# two ngspice runs at once, one a core of the CI machine
WORKERS = 2

FIGURE = re.compile(r"^(\w+) = (\S+)$")
REPORTED = ("fo3_ps", "laps", "fwd_fo3", "rev_fo3", "fire_width_e_fo3", "fire_width_f_fo3", "fire_width_fo3",
            "gate_spread_pct")


class RcRingsError(RuntimeError):
    """An extraction, a run or a figure that the stand-in cannot use."""


# Extraction --------------------------------------------------------------------------------------
def logic_cells():
    """The cells of the ring benches: the 6/4 rings' stages and latches, and the inverters of their
    master clear and FO3 chain."""
    return sorted({cell for ring in rings.RINGS for _, cell, _ in rings.ring_instances(ring)} | {"jw_inv_1"})


def extract(cell, gds, capacitance, folder):
    """Extract one cell with flow/extract_rc.tcl into folder/magic/CELL/, then rewrite it into
    folder/CELL.spice in the form of its capacitance netlist; return that path."""
    gds, capacitance, folder = pathlib.Path(gds), pathlib.Path(capacitance), pathlib.Path(folder)
    magic = shutil.which("magic")
    if not magic:
        raise RcRingsError("magic is not on PATH")
    for path, how in ((gds, "make gds"), (capacitance, "make extract")):
        if not path.is_file():
            raise RcRingsError(f"no {path}: run {how}")
    if capacitance.stat().st_mtime < gds.stat().st_mtime:
        raise RcRingsError(f"{capacitance} is older than {gds}: run make extract")
    rcfile = sim.kit() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    work = folder / "magic" / cell
    work.mkdir(parents=True, exist_ok=True)
    raw = work / f"{cell}.spice"
    raw.unlink(missing_ok=True)

    # run Magic in its own folder, where it leaves its .ext, .sim and .res.ext files
    environment = dict(os.environ, RC_CELL=cell, RC_GDS=str(gds.resolve()), RC_OUT=raw.name)
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)], cwd=work,
                          env=environment, capture_output=True, text=True)
    (work / "extract.log").write_text(done.stdout + done.stderr)

    # Magic reads a truncated layout with errors in its log, and still exits 0
    problem = [line.strip() for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
    if done.returncode != 0 or problem or not raw.is_file():
        raise RcRingsError(f"{cell}: magic exited {done.returncode}"
                           + (f": {problem[0]}" if problem else f"; see {work / 'extract.log'}"))

    out = folder / f"{cell}.spice"
    try:
        netlist = rc.rewrite(raw, capacitance, out)
    except rc.RcError as error:
        raise RcRingsError(str(error)) from None
    ports = tuple(build.circuits()[cell].ports)
    if netlist.ports != ports:
        raise RcRingsError(f"{out}: ports {' '.join(netlist.ports)}, but the CDL has {' '.join(ports)}")
    print(f"rc: extracted {cell}: {len(netlist.devices)} devices, {len(netlist.resistors)} resistors, "
          f"{len(netlist.capacitors)} capacitors, into {out}")
    return out


# Runs --------------------------------------------------------------------------------------------
def header(corner):
    """The lines before the cells, as signoff sim writes them for a corner of the specification."""
    models = sim.kit() / "libs.tech" / "ngspice" / "models"
    settings = sim.corners(LIMITS)[corner]
    process = settings["process"]
    res, cap, hbt = (settings.get(key, "typ") for key in ("res", "cap", "hbt"))
    title = f"* run at {corner}, {settings['vdd']} V, {settings['temp']} C"
    if "res" in settings or "cap" in settings:
        title += f", res {res}, cap {cap}"
    return [title,
            f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
            f".lib {models / 'cornerMOShv.lib'} mos_{process}",
            f".lib {models / 'cornerRES.lib'} res_{res}",
            f".lib {models / 'cornerCAP.lib'} cap_{cap}",
            f".lib {models / 'cornerHBT.lib'} hbt_{hbt}",
            f".lib {models / 'cornerDIO.lib'} dio_{process}",
            f".include {models / 'sg13g2_bondpad.lib'}",
            f".option seed={SEED}",
            f".temp {settings['temp']}",
            f".param vdd={settings['vdd']}"]


def spiceinit():
    """ngspice's settings and the kit's compiled models, as signoff sim loads them."""
    osdi = sim.kit() / "libs.tech" / "ngspice" / "osdi"
    return "".join(["set num_threads=1\n", "set ng_nomodcheck\n", "set norefvalue\n", "set numdgt=10\n"]
                   + [f"osdi {osdi / name}\n" for name in sim.OSDI])


def problems(text):
    """The lines of an ngspice log that void its run."""
    found = []
    for line in text.splitlines():
        lower = line.strip().lower()
        if (lower.startswith(("error", "fatal")) or "failed!" in lower or "timestep too small" in lower
                or "aborted" in lower):
            found.append(line.strip())
    return found


def figures(text, where):
    """{name: value} of the "name = value" lines; a value that is no finite number, or two values
    under one name, raise."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            number = float(value)
        except ValueError:
            raise RcRingsError(f"{where}: {name} = {value!r} is no number") from None
        if not math.isfinite(number):
            raise RcRingsError(f"{where}: {name} = {value}")
        if found.setdefault(name, number) != number:
            raise RcRingsError(f"{where}: {name} printed as {found[name]} and {number}")
    return found


def run_deck(deck_text, netlists, corner, folder):
    """Run one deck at a corner on the netlists, with signoff's header, in folder with one ngspice
    batch run; return its figures. The deck's tran bounds the run by its stop time and step, and
    ngspice stops a run whose step falls too small."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RcRingsError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for netlist in netlists:
        if not pathlib.Path(netlist).is_file():
            raise RcRingsError(f"no netlist {netlist}")
    lines = header(corner) + [f".include {pathlib.Path(netlist).resolve()}" for netlist in netlists]
    deck = folder / "run.sp"
    deck.write_text("\n".join(lines) + "\n" + deck_text)
    (folder / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    found = problems(text)
    if done.returncode != 0 or found:
        raise RcRingsError(f"{deck}: ngspice exited {done.returncode}" + (f": {found[0]}" if found else ""))
    return figures(done.stdout, folder / "run.log")


# Judging -----------------------------------------------------------------------------------------
def rows(path=LIMITS):
    """The rows of the unloaded ring benches: a ring figure and no `at`."""
    spec = tomllib.loads(pathlib.Path(path).read_text())["spec"]
    return [row for row in spec if row["figure"].split(".", 1)[0] in BENCHES and "at" not in row]


def limits(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def verdicts(figures_by_corner, path=LIMITS):
    """(row, corner, value, met) of each unloaded ring row at each corner, from
    {corner: {bench: {name: value}}}; a missing figure raises."""
    found = []
    for row in rows(path):
        bench, name = row["figure"].split(".", 1)
        for corner in row.get("corners", list(figures_by_corner)):
            try:
                value = figures_by_corner[corner][bench][name]
            except KeyError:
                raise RcRingsError(f"row {row['name']}: no figure {row['figure']} at {corner}") from None
            if not math.isfinite(value):
                raise RcRingsError(f"row {row['name']}: {row['figure']} = {value} at {corner}")
            met = row.get("min", -math.inf) <= value <= row.get("max", math.inf)
            found.append((row, corner, value, met))
    return found


def judge(figures_by_corner, path=LIMITS):
    """Print each unloaded ring row at each corner; return the misses of the rows that are not
    stretch rows, as "NAME at CORNER" texts."""
    misses = []
    for row, corner, value, met in verdicts(figures_by_corner, path):
        unit = f" {row['unit']}" if "unit" in row else ""
        stretch = "stretch, " if row.get("stretch") else ""
        print(f"rc: row {row['name']} at {corner}: {stretch}{'met' if met else 'missed'} {value:.5g}{unit} "
              f"({limits(row)})")
        if not met and not row.get("stretch"):
            misses.append(f"{row['name']} at {corner}")
    return misses


def write_report(figures_by_corner, path):
    """A CSV of each unloaded ring row at each corner."""
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["row", "corner", "value", "min", "max", "met", "stretch"])
        for row, corner, value, met in verdicts(figures_by_corner):
            writer.writerow([row["name"], corner, f"{value:.6g}", row.get("min", ""), row.get("max", ""),
                             "yes" if met else "no", "yes" if row.get("stretch") else "no"])


# The command -------------------------------------------------------------------------------------
def main(folder):
    folder = pathlib.Path(folder)
    netlists = [extract(cell, ROOT / build.OUT["gds"].format(cell=cell), ROOT / "build" / "extracted" / f"{cell}.spice",
                        folder / "extracted_rc")
                for cell in logic_cells()]

    def one(bench, corner):
        start = time.monotonic()
        found = run_deck(rings.deck(BENCHES[bench]), netlists, corner, folder / "runs" / f"{bench}_{corner}")
        shown = ", ".join(f"{name} {found[name]:.5g}" for name in REPORTED if name in found)
        print(f"rc: ran {bench} at {corner} in {time.monotonic() - start:.0f} s: {shown}", flush=True)
        return bench, corner, found

    figures_by_corner = {corner: {} for corner in CORNERS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(one, bench, corner) for corner in CORNERS for bench in BENCHES]
        for job in jobs:
            bench, corner, found = job.result()
            figures_by_corner[corner][bench] = found

    misses = judge(figures_by_corner)
    write_report(figures_by_corner, folder / "rc_rings.csv")
    print(f"rc: wrote {folder / 'rc_rings.csv'}")
    print(f"rc: rows missed {len(misses)}" + (f": {', '.join(misses)}" if misses else ""))
    return 1 if misses else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python -m jetway.rcrings OUT_FOLDER")
    try:
        sys.exit(main(sys.argv[1]))
    except (RcRingsError, CharacterisationError) as error:
        print(f"rc: FAIL {error}")
        sys.exit(2)
