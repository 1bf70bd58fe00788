"""Extracted netlists from signoff."""

import pathlib
import shutil
import subprocess

from jetway import build

ROOT = pathlib.Path(__file__).resolve().parent.parent


def signoff_extract(cells, folder):
    """The cells as signoff extract writes them, with the parasitics that signoff/jetway.toml sets;
    the tests run before the build, so each cell's layout and schematic are made first."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    for cell in cells:
        for view in ("gds", "cdl"):
            print(f"building {build.build(view, cell)}")
    print(f"extracting {' '.join(cells)} with signoff extract into {folder}")
    run = subprocess.run([signoff, "extract", "signoff/jetway.toml", *cells, "--to", str(folder)], cwd=ROOT,
                         capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0, run.stdout + run.stderr
    return pathlib.Path(folder)
