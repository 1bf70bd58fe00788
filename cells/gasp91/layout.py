"""Layout of the 9/1 GasP stages."""

import importlib


def build(name):
    return importlib.import_module(f"cells.gasp91.layout_{name[-2:]}").build(name)
