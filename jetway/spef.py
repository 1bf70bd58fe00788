"""SPEF total capacitance."""

import math
import pathlib
import re

NAME_ENTRY = re.compile(r"^\*(\d+)\s+(\S+)$")


class SpefError(RuntimeError):
    """A SPEF that gives no net's capacitance."""


def header_value(lines, keyword, path):
    found = [line[len(keyword):].strip() for line in lines if line.split()[:1] == [keyword]]
    if len(found) != 1:
        raise SpefError(f"{path}: {len(found)} {keyword} lines, not one")
    return found[0]


def read(path, design):
    """{net: total capacitance in pF} of a SPEF written with PIN_CAP NONE, by net name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpefError(f"no {path}")
    lines = [line.split("//")[0].strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]

    # check the header
    found = header_value(lines, "*DESIGN", path)
    if found != f'"{design}"':
        raise SpefError(f"{path}: *DESIGN {found}, not {design}")
    if "PIN_CAP NONE" not in re.findall(r'"([^"]*)"', header_value(lines, "*DESIGN_FLOW", path)):
        raise SpefError(f"{path}: *DESIGN_FLOW lacks \"PIN_CAP NONE\": its totals would hold the pins")
    unit = header_value(lines, "*C_UNIT", path)
    if unit.split() != ["1", "PF"]:
        raise SpefError(f"{path}: *C_UNIT {unit}, not 1 PF")

    # read the name map up to the first line that is no entry
    if "*NAME_MAP" not in lines:
        raise SpefError(f"{path}: no *NAME_MAP")
    names = {}
    for line in lines[lines.index("*NAME_MAP") + 1:]:
        entry = NAME_ENTRY.match(line)
        if not entry:
            break
        index, name = entry.groups()
        if f"*{index}" in names:
            raise SpefError(f"{path}: *{index} twice in the *NAME_MAP")
        names[f"*{index}"] = name

    nets = {}
    for line in lines:
        if line.split()[0] != "*D_NET":
            continue
        words = line.split()
        try:
            value = float(words[2]) if len(words) == 3 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise SpefError(f"{path}: {line!r} has no total capacitance")
        if words[1].startswith("*") and words[1] not in names:
            raise SpefError(f"{path}: {line!r} names {words[1]}, which the *NAME_MAP lacks")
        net = names.get(words[1], words[1])
        if net in nets:
            raise SpefError(f"{path}: two *D_NET of {net}")
        nets[net] = value
    if not nets:
        raise SpefError(f"{path}: no *D_NET")
    return nets
