"""Copy of built views over committed ones."""

import shutil

from .build import OUT, ROOT, cells, family_of


def main():
    for cell in cells():
        family = family_of(cell)
        for view, ext in (("cdl", "cdl"), ("lef", "lef"), ("v", "v")):
            shutil.copyfile(ROOT / OUT[view].format(cell=cell), ROOT / "cells" / family / f"{cell}.{ext}")
    (ROOT / "lef").mkdir(exist_ok=True)
    for name in ("jw_tech.lef", "jw_site.lef"):
        shutil.copyfile(ROOT / "build/tech" / name, ROOT / "lef" / name)
    shutil.copyfile(ROOT / "build/doc/spec.md", ROOT / "doc/spec.md")
    for deck in sorted((ROOT / "build/benches").glob("ring_*.sp")):
        shutil.copyfile(deck, ROOT / "benches" / deck.name)
    (ROOT / "lib").mkdir(exist_ok=True)
    for liberty in sorted((ROOT / "build/lib").glob("jw_stage_*.lib")):
        shutil.copyfile(liberty, ROOT / "lib" / liberty.name)


if __name__ == "__main__":
    main()
