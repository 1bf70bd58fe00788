"""Circuits of the fill cells."""

from jetway.circuit import Circuit

CELLS = {f"jw_fill_{n}": Circuit(name=f"jw_fill_{n}", what=f"fill, {n} site{'s' if n > 1 else ''}", sites=n, lef_class="CORE SPACER")
         for n in (1, 2, 4)}
