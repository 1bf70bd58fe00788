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
| rings | demo/rings.py | the two rings of the "Six-Four GasP" handout's ringOf10: ten 6/4 stages with one jw_gasp64_f and nine jw_gasp64_e, and ten with one jw_gasp64_e and nine jw_gasp64_f; and ring91_full1, ten stages with one jw_gasp64_f, seven jw_gasp64_e and a jw_gasp91_hl, jw_gasp91_lh pair as stages 3 and 4; each stage's fire drives a jw_latch_1 |
| twofifo | demo/twofifo.py | the datapath of the two FIFOs A and B: a bank of four latches on fire[2] and on fire[3], each fire through a fire amplifier, the parity tree of mux cells between them, one latch on fire[4] and on fire[5], and both latched parities onto one bus through two jw_tbuf_2; the fires and data come from block pins |

Master clear comes in on the pin mc and is buffered by two jw_inv_1 before it reaches the twenty
stages of the 6/4 rings. ring91_full1 takes it from the first inverter through a jw_inv_1 of its
own, since one jw_inv_1 would pass its max_capacitance on thirty mc pins. Each stage's latch takes its D from the latch of the stage before. The first latch takes the
last latch's Q through a jw_inv_1, so the bit changes while the ring runs. In the ring with one full
stage it flips once a lap. The Q of each ring's first latch leaves the block through a jw_inv_1, on
the pins full1_data_out, empty1_data_out and ring91_full1_data_out.

In each FIFO, jw_tielo holds d[1] LO, and one block pin drives d[2] and d[4], as in the Nine/One
handout's twoFIFOs. FIFO B has a pair of jw_inv_1 in each bit after the latches of fire[2]. The bus
select comes from jw_tiehi: FIFO A's driver takes it on EN and FIFO B's takes it through a jw_inv_1,
so exactly one drives. The control of the two FIFOs is not built yet, so their fires are block pins.

Each fire of a ring drives its latch alone. A fire pin may carry 5 fF, its max_capacitance in the Liberty. A
latch's fire pin takes 2.6 fF, and the routed wire the rest. A jw_inv_1 beside the latch would take
3.1 fF more and pass the limit, so no fire leaves the block.

## The flow

You build the block with `make block`. The flow runs these steps.
1. It reads lef/jw_tech.lef and the cells' LEF. It reads no kit LEF. It reads the committed Liberty
   of each corner, lib/jw_stage_tt.lib and lib/jw_stage_ss.lib.
2. It makes rows of jw_site and the tracks that the technology LEF states. It stops if a row starts
   off the site grid or off any routing layer's track grid.
3. tapcell places jw_tap at both ends of every row and at most 36 um apart inside it. tapcell's
   distance is the half-pitch of a checkerboard, so the flow gives it 18 um. The flow stops if a row
   lacks a tap at an end or two taps lie more than 36 um apart.
4. pdngen draws the Metal1 rails, Metal2 straps over the end taps and Metal3 straps across.
5. Every instance is dont_touch, so nothing is buffered or resized. Global and detailed placement
   follow.
6. Global and detailed routing use Metal2 to Metal4. The flow stops if the router leaves a violation.
7. jw_fill_4, jw_fill_2 and jw_fill_1 fill the rows, and the flow writes the database and the DEF.
8. OpenRCX extracts the routed wires with the kit's rule set, and OpenSTA reads them as SPEF. The
   flow prints the largest fire load at each corner. It stops, and removes the database and the DEF,
   if any pin drives more than its max_capacitance. Extraction rewrites the routed wires in the
   database and drops the router's small Metal2 patches, so it runs after the layout is written.
9. flow/def2gds.py writes the GDS from the DEF and the cells' own GDS.

## Results

| figure | value |
|---|---|
| die | 236.16 x 33.6 um |
| core | 232.32 x 26.88 um, 8 rows of 484 sites |
| jw_inv_1 | 156 |
| jw_gasp64_e, jw_gasp64_f | 17, 11 |
| jw_gasp91_hl, jw_gasp91_lh | 1, 1 |
| jw_latch_1 | 50 |
| jw_fireamp_2, jw_fireamp_4 | 2, 2 |
| jw_mux2_1, jw_mux2_2 | 4, 2 |
| jw_tbuf_2 | 2 |
| jw_tiehi, jw_tielo | 1, 2 |
| jw_tap | 81 |
| jw_fill_4, jw_fill_2, jw_fill_1 | 372, 100, 89 |
| largest fire load, tt | 4.766 fF on full1_fire3, of 5 fF |
| largest fire load, ss | 4.766 fF on full1_fire3, of 5 fF |
| routed check | pass: DRC clean, LVS matches |

These figures come from `make block` in the clean-clone `.ci/run` of commit f65ad38, which added
the datapath cells, and its `signoff run` passed the routed check. The largest fire load is a ring latch's
fire pin and its routed wire. tests/test_flow.py sums the pin from the Liberty and the wire from the
SPEF and gets the printed load.

The margin of 0.23 fF is thin. Placement knows nothing of the fire limit, so a change that moves a
latch further from its stage can stop the flow.
