"""Length-literal scan."""

import ast
import pathlib
import sys

from . import rules as r

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCANNED = ("jetway", "cells")
EXEMPT = ("jetway/rules.py", "jetway/template.py", "jetway/char/grids.py")
TOLERANCE = r.DBU / 1000


def is_length(value):
    """True if a literal of this value counts as a length."""
    # every float is a length, 0.5 too: write a half as / 2; integers are counts
    if isinstance(value, bool) or not isinstance(value, float):
        return False
    return abs(value) >= TOLERANCE


def scan(path):
    """The length literals of one Python source file: a list of (line, text), in source order.

    Raises OSError if the file cannot be read, and SyntaxError or ValueError if it is not Python."""
    source = pathlib.Path(path).read_text(encoding="utf-8")
    tree = ast.parse(source, filename=str(path))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and is_length(node.value):
            text = ast.get_source_segment(source, node) or repr(node.value)
            found.append((node.lineno, node.col_offset, text))
    return [(line, text) for line, _, text in sorted(found)]


def library_files(root=ROOT):
    """Every .py file that the policy scans: under jetway/ and cells/, less the two exempt ones."""
    root = pathlib.Path(root)
    files = []
    for top in SCANNED:
        files += [p for p in sorted((root / top).rglob("*.py"))
                  if p.relative_to(root).as_posix() not in EXEMPT]
    return files


def _show(path):
    path = pathlib.Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def main(paths):
    """Scan the files (the library if paths is empty); return the exit status."""
    files = [pathlib.Path(p) for p in paths] if paths else library_files()
    if not files:
        # Nothing to scan means the scan did not run; that must not read as a pass.
        print(f"{ROOT}: no Python files under {', '.join(SCANNED)}", file=sys.stderr)
        return 2
    status = 0
    for path in files:
        try:
            found = scan(path)
        except (OSError, SyntaxError, ValueError) as e:
            print(f"{_show(path)}: cannot scan: {e}", file=sys.stderr)
            status = 2
            continue
        for line, text in found:
            print(f"{_show(path)}:{line}: length literal {text} outside the rule table")
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
