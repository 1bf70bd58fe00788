"""jw_fill_1, jw_fill_2, jw_fill_4: fill of 1, 2 and 4 sites.

No devices: rails, and the NWell and pSD band, so that the band runs unbroken along a row.
"""

from jetway.circuit import Circuit

CELLS = {f"jw_fill_{n}": Circuit(name=f"jw_fill_{n}", what=f"fill, {n} site{'s' if n > 1 else ''}", sites=n)
         for n in (1, 2, 4)}
