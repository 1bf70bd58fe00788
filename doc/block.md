# The demonstrator block jw_demo

jw_demo is the block that proves the library in a real place-and-route flow. OpenROAD places the
cells on jw_site rows, routes them, and fills the rows. `signoff run` then judges the block's GDS in
the kit's DRC and in LVS, as its routed check. The block grows with the library. It must use every
row cell as now drawn.

## What it holds

demo/block.py writes the block's Verilog, its CDL and its floorplan numbers from its parts. Each part
is one description in its own module.

| part | module | what it holds |
|---|---|---|
| chains | demo/chains.py | four chains of 32 jw_inv_1 between block pins |
| rings | demo/rings.py | the two rings of the "Six-Four GasP" handout's ringOf10: ten 6/4 stages with one jw_gasp64_f and nine jw_gasp64_e, and ten with one jw_gasp64_e and nine jw_gasp64_f; each stage's fire drives a jw_latch_1 |

Master clear comes in on the pin mc and is buffered by two jw_inv_1 before it reaches the twenty
stages. Each stage's latch takes its D from the latch of the stage before, so one data bit passes
round each ring. The fire of each ring's first stage and the Q of its first latch leave the block
through a jw_inv_1 each.

## The flow

You build the block with `make block`. The flow runs these steps.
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
| die | 142.08 x 33.6 um |
| core | 138.24 x 26.88 um, 8 rows of 288 sites |
| jw_inv_1 | 134 |
| jw_gasp64_e, jw_gasp64_f | 10, 10 |
| jw_latch_1 | 20 |
| jw_tap | 51 |
| jw_fill_4, jw_fill_2, jw_fill_1 | 232, 42, 38 |
| instances | 537 |
| widest gap between taps | 35.52 um |
| routed check | pass: DRC clean, LVS matches |

These figures come from `make block` at commit 1dbb296, which added jw_latch_1 to the rings, and
`signoff run signoff/jetway.toml` passed its routed check on the same build.
