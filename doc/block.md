# The demonstrator block jw_demo

jw_demo is the block that proves the library in a real place-and-route flow. OpenROAD places the
cells on jw_site rows, routes them, and fills the rows. `signoff run` then judges the block's GDS in
the kit's DRC and in LVS, as its routed check. The block grows with the library. It must use every
row cell as now drawn.

## Its first form

The first form holds four chains of 32 jw_inv_1 between block pins. demo/chains.py writes its
Verilog, its CDL and its floorplan numbers from one description.

You build it with `make block`. The flow runs these steps.

1. It reads lef/jw_tech.lef and the cells' LEF. It reads no kit LEF.
2. It makes rows of jw_site and the tracks that the technology LEF states. It stops if a row starts
   off the site grid or off any routing layer's track grid.
3. tapcell places jw_tap at both ends of every row and at most 36 um apart inside it. tapcell's
   distance is the half-pitch of a checkerboard, so the flow gives it 18 um. The flow stops if a row
   lacks a tap at an end or two taps lie more than 36 um apart.
4. pdngen draws the Metal1 rails, Metal2 straps over the end taps and Metal3 straps across.
5. Every instance is dont_touch, so nothing is buffered or resized. Global and detailed placement
   follow.
6. Global and detailed routing use Metal2 to Metal4. The flow stops if the router leaves a violation.
7. jw_fill_4, jw_fill_2 and jw_fill_1 fill the rows.
8. flow/def2gds.py writes the GDS from the DEF and the cells' own GDS.

## Results

| figure | value |
|---|---|
| die | 90.24 x 26.88 um |
| core | 86.4 x 20.16 um, 6 rows of 180 sites |
| jw_inv_1 | 128 |
| jw_tap | 28, of which 12 are row ends |
| jw_fill_4, jw_fill_2, jw_fill_1 | 141, 26, 24 |
| instances | 347 |
| widest gap between taps | 35.52 um |
| routed check | pass: DRC clean, LVS matches |

These figures come from `make block` and `signoff run signoff/jetway.toml` at commit dd41786.
