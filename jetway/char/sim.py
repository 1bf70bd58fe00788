"""ngspice decks and runs of the characteriser."""

import concurrent.futures
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "jetway.limits.toml"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# one ngspice run may take this many seconds of wall time before it counts as hung
RUN_TIMEOUT_S = 600

_VALUE = re.compile(r"^@@ (\S+) (\S*)\s*$")


class CharacterisationError(RuntimeError):
    """A deck that failed: an ngspice error, a failed measure or an unread value."""


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterisationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise CharacterisationError(f"{path} is no kit folder")
    return path


def corners(path=LIMITS):
    """The corners of the locked specification, by name."""
    found = {}
    for corner in tomllib.loads(pathlib.Path(path).read_text())["corner"]:
        found[corner["name"]] = corner
    return found


def header(corner, netlist, title):
    """Title, models, temperature, supply and the cell's netlist."""
    models = kit() / "libs.tech" / "ngspice" / "models"
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    return [f"* {title}",
            f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}",
            f".lib {models / 'cornerRES.lib'} res_{res}",
            f".lib {models / 'cornerCAP.lib'} cap_{cap}",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}",
            f".include {pathlib.Path(netlist).resolve()}"]


def subcircuit_ports(netlist, cell):
    """The port order of a cell's subcircuit in a SPICE netlist."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise CharacterisationError(f"no netlist {path}: run signoff extract for {cell}")
    # join continuation lines first
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacterisationError(f"{path} holds no subcircuit {cell}")


def spiceinit():
    osdi = kit() / "libs.tech" / "ngspice" / "osdi"
    return "".join(["set num_threads=1\n", "set ng_nomodcheck\n", "set numdgt=10\n"]
                   + [f"osdi {osdi / name}\n" for name in OSDI])


def parse(text, names, deck):
    """The values a deck echoed as '@@ NAME VALUE', in order; anything missing or garbled raises."""
    for line in text.splitlines():
        if line.startswith("Error") or " failed!" in line or "fatal" in line.lower():
            raise CharacterisationError(f"{deck}: ngspice said: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            values[name] = float(value)
        except ValueError:
            raise CharacterisationError(f"{deck}: {name} is {value!r}, no number") from None
        if not math.isfinite(values[name]):
            raise CharacterisationError(f"{deck}: {name} is {value!r}, no finite number")
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacterisationError(f"{deck}: no value for {', '.join(missing[:4])}"
                                    + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return [values[name] for name in names]


def run(deck, names):
    """Run one deck in its own folder, one thread; the echoed values by name."""
    deck = pathlib.Path(deck)
    if shutil.which("ngspice") is None:
        raise CharacterisationError("ngspice is not installed")
    (deck.parent / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(deck.parent), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment,
                              capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{deck}: ngspice hung past {RUN_TIMEOUT_S} s") from None
    (deck.with_suffix(".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CharacterisationError(f"{deck}: ngspice exited {done.returncode}")
    return dict(zip(names, parse(done.stdout + done.stderr, names, deck)))


def run_all(jobs, workers=None):
    """Run (deck, names) jobs, one ngspice process a worker; any failure fails the whole set."""
    workers = workers or os.cpu_count() or 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, deck, names) for deck, names in jobs]
        return [future.result() for future in futures]


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
