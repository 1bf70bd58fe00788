# The jetway template

This page tells you how the jetway row was chosen and what it costs. The numbers themselves are in
the template specification (doc/spec.md), which is generated from jetway/template.py. Every kit value
comes from the rule table, jetway/rules.py, which cites the kit's "SG13G2 Layout Rules" by rule name.

## The row, step by step

1. The row is 8 Metal1 tracks of the kit's 0.42 um pitch, so 3.36 um tall. The kit's own CoreSite is
   3.78 um tall. A jetway row is 0.89 times as tall.
2. A site is one Metal2 pitch wide, 0.48 um. Metal2 tracks lie on the site centres, so the router
   reaches every pin column from Metal2.
3. The VSS and VDD rails are Metal1 on the cell edges, 0.24 um wide, half inside each cell. Two
   flipped rows share a rail. The rail stays under the 0.30 um width at which rule M1.e asks for
   wider spacing.
4. The largest shape on a Metal1 track is a Via1 with its Metal1 pad. The library's only Via1 pad has
   its end caps along the track and its sides towards the rails. On track 1 that pad keeps more than
   M1.b to the rail. The template check proves this on import, for track 1 and for the top track.
   The same pad turned through a right angle would break M1.b, so the technology LEF defines no
   such via.
5. The NWell and pSD band runs from a fixed height to the cell top, edge to edge, in every cell. Abutted
   and flipped cells merge their bands into one.
6. The NMOS Activ lies between the gate end cap above the VSS edge and the well spacing below the
   band. The PMOS Activ lies inside the band, with NW.c and pSD.i round it.
7. Row cells hold no ties. jw_tap ties the NWell to VDD and the substrate to VSS. A row holds a jw_tap
   at each end and at most 36 um apart, so every device lies within the 20 um of LU.a and LU.b.

The template check names the rule that a changed value breaks. Its tests hold each rule at its
limit and one step past it.

## What one finger can take

| device | lowest Activ edge | highest Activ edge | widest finger |
|---|---|---|---|
| NMOS | 0.27 um | 1.135 um | 0.865 um |
| PMOS | 1.755 um | 3.05 um | 1.295 um |

A wider device takes more fingers.

## Area beside the kit

jw_inv_1 has the device widths of the kit's sg13g2_inv_1, N 0.74 um and P 1.12 um. Both fit in one
finger.

| cell | sites | area | area over sg13g2_inv_1 |
|---|---|---|---|
| jw_inv_1 | 3 | 4.8384 um2 | 0.889 |
| sg13g2_inv_1 | 3 of CoreSite | 5.4432 um2 | 1 |

The area of jw_inv_1 is the figure jw_inv_1.area_um2 of `signoff run signoff/jetway.toml` on
2026-12-22, in the landing that adds this page. The area of sg13g2_inv_1 is its SIZE in the kit's
LEF. The ratio is under 1.0, so this cell is no listed miss. A cell that comes out at 1.0 or more
beside its nearest kit cell is listed as a miss in signoff/pending, and the row is not changed for it.

## Delay beside the kit

FO3 is the library's unit of time. It is the delay of an inverter that drives three inverters like
itself, the mean of its rise and fall delays from 50% to 50%. The fo3 bench (benches/fo3.sp) runs a
chain of jw_inv_1 and a chain of the kit's sg13g2_inv_1 side by side in one deck, each on its
extracted netlist. Two stages ahead of the measured one shape its input edge. The measured inverter
drives the next one of the chain, which drives three, and two inverters whose outputs are open.

| corner | jw_inv_1 FO3 | sg13g2_inv_1 FO3 | ratio |
|---|---|---|---|
| tt (1.20 V, 25 C) | 51.5 ps | 51.7 ps | 0.995 |
| ss (1.08 V, 125 C) | 81.4 ps | 81.8 ps | 0.994 |

These figures come from the fo3 bench in `signoff run signoff/jetway.toml` at commit 2125b84,
after the A pin of jw_inv_1 was cut to tracks 2 and 3. With A on tracks 2 to 6 the same
bench gave 54.3 ps and 85.9 ps, ratios 1.049 and 1.050, at commit de4866d. The shorter pin carries
less wiring. The stretch row inv_fo3_vs_kit asks for a ratio of at most 1.0, and it is now met.

FO3 is a figure that `signoff` does not simulate again, so tests/test_fo3.py compares it once with a
second estimate. It takes sg13g2_inv_1's delay from the kit's own Liberty, at the input slew that the
bench measures and a load of three input capacitances with their wiring. At tt the Liberty gives
54.7 ps against the simulated 51.7 ps, and at ss 86.8 ps against 81.8 ps. The test allows 25%.
