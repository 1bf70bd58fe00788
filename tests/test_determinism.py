"""Tests that two builds give equal views."""

import os
import pathlib
import subprocess
import sys

import pytest

from jetway import build

ROOT = pathlib.Path(__file__).resolve().parent.parent

WRITE_VIEWS = """
import importlib, pathlib, sys
from jetway import abstract, build, circuit
from jetway.char import specify
cell, out = sys.argv[1], pathlib.Path(sys.argv[2])
family = build.family_of(cell)
c = importlib.import_module(f"cells.{family}.circuit").CELLS[cell]
importlib.import_module(f"cells.{family}.layout").build(cell).write(out / f"{cell}.gds")
(out / f"{cell}.cdl").write_text(circuit.cdl(c, "test"))
delays = specify.stage_delays(pathlib.Path("lib/jw_stage_tt.lib"), c) if c.stage else None
(out / f"{cell}.v").write_text(circuit.verilog(c, "test", None, delays))
(out / f"{cell}.lef").write_text(abstract.lef(out / f"{cell}.gds", c, "test"))
"""


def write_views(cell, folder, hash_seed):
    folder.mkdir()
    env = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONHASHSEED=str(hash_seed))
    subprocess.run([sys.executable, "-c", WRITE_VIEWS, cell, str(folder)], cwd=ROOT, env=env, check=True)
    return {p.name: p.read_bytes() for p in sorted(folder.iterdir())}


@pytest.mark.parametrize("cell", build.cells())
def test_two_builds_are_byte_equal(cell, tmp_path):
    first = write_views(cell, tmp_path / "first", 1)
    second = write_views(cell, tmp_path / "second", 2)
    print(f"{cell}: {', '.join(f'{name} {len(data)} bytes' for name, data in first.items())}")
    assert sorted(first) == [f"{cell}.{ext}" for ext in ("cdl", "gds", "lef", "v")]
    assert first == second


def test_technology_lef_is_repeatable(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    texts = []
    for n in (1, 2):
        out = tmp_path / f"tech{n}.lef"
        subprocess.run([sys.executable, "-m", "jetway.techlef", str(out)], cwd=ROOT, env=env, check=True)
        texts.append(out.read_bytes())
    assert texts[0] == texts[1]
    assert b"SITE jw_site" in texts[0]
