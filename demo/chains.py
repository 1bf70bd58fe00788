"""Inverter chains of jw_demo."""

WHAT = "four chains of 32 jw_inv_1 between block pins"
CHAINS = 4
LENGTH = 32


def inputs():
    return [f"in{chain}" for chain in range(CHAINS)]


def outputs():
    return [f"out{chain}" for chain in range(CHAINS)]


def instances():
    """(instance, cell, {pin: net}) of each inverter, chain by chain, head first."""
    found = []
    for chain in range(CHAINS):
        nets = [f"in{chain}"] + [f"chain{chain}_n{i:02d}" for i in range(1, LENGTH)] + [f"out{chain}"]
        found += [(f"chain{chain}_inv{i:02d}", "jw_inv_1", {"A": nets[i], "Y": nets[i + 1]}) for i in range(LENGTH)]
    return found
