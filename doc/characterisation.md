# Characterisation

The library's timing and power views are two Liberty files, one a corner:

| file | corner | process | supply | temperature |
|---|---|---|---|---|
| lib/jw_stage_tt.lib | tt | mos_tt | 1.2 V | 25 C |
| lib/jw_stage_ss.lib | ss | mos_ss, res and cap wcs | 1.08 V | 125 C |

The kit's res and cap wcs set its resistor and MIM capacitor models. The extracted wiring is the
same at both corners.

The project's characteriser, jetway/char, writes them. You rebuild them with `make lib`. That
target first runs `signoff extract` on every cell with logic, and then `python -m jetway.char tt ss`.
Each Verilog model takes its `specify` delays from the typical Liberty just written. The sign-off
holds the committed files equal to a fresh build, within 1%.

## The Liberty for synthesis

Synthesis reads lib/jw_stage_synth_tt.lib or lib/jw_stage_synth_ss.lib. Each is the corner's
Liberty without the stage cells jw_gasp64_e and jw_gasp64_f. Synthesis never places a stage cell,
and Yosys's `abc` stops on their inout pins pred and succ. jetway/char/synthesis.py writes the two
files in `make lib`. It drops each cell that has an inout pin and copies the others unchanged.

Read the synthesis Liberty beside the kit's Liberty of the same corner, for example:

    abc -liberty lib/jw_stage_synth_tt.lib -liberty $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

Alone it serves `abc` too, now that the fire amplifiers, muxes, bus driver and ties join jw_inv_1.
ABC maps an inverter chain of five to five jw_inv_1, alone and beside the kit's Liberty.
tests/test_synthesis.py holds both findings. For timing and for `signoff`, read the full Liberty.

## What the characteriser does

It simulates the netlist that `signoff extract` writes for each cell (build/extracted/CELL.spice)
with the kit's ngspice models of the corner. Every run is one ngspice process with one thread, in
its own folder under build/char/CORNER/CELL/. One deck holds every point of one arc. A failed
measure, an ngspice error or an output that has not settled fails the whole run and names the deck.

The conventions are those of the library header:

| quantity | how it is taken |
|---|---|
| delay | input 50% to output 50% |
| slew | 20% to 80% of the swing |
| input edge | a straight ramp whose 20% to 80% time is the table's slew |
| start | each edge runs from the operating point of its start state |
| pin capacitance | charge from the pin's source over the swing, rising and falling |
| leakage | the power of every source, the supply and the held inputs, in each state at rest |
| energy | the supply's energy over the edge, less its static power before and after the output's 50% crossing, less the load's CV2 where the output rises |

The input capacitance of an inverter, buffer, mux or bus driver is the mean of its charge over every
state of the cell's other inputs, so a mux data input counts its selected and its deselected states
alike.

## Grids

All grids are in jetway/char/grids.py.

| pin class | pins | input slews (ns) | loads (pF) | max_capacitance (pF) |
|---|---|---|---|---|
| drive1 | jw_inv_1 Y, jw_latch_1 Q, jw_mux2_1 X | 0.01, 0.03, 0.08, 0.2, 0.5 | 0.001, 0.004, 0.012, 0.035, 0.1 | 0.1 |
| drive2 | jw_fireamp_2 X, jw_mux2_2 X, jw_tbuf_2 Z | 0.01, 0.03, 0.08, 0.2, 0.5 | 0.002, 0.008, 0.024, 0.07, 0.2 | 0.2 |
| drive4 | jw_fireamp_4 X | 0.01, 0.03, 0.08, 0.2, 0.5 | 0.004, 0.016, 0.048, 0.14, 0.4 | 0.4 |
| fire | fire of the 6/4 and 9/1 stages | 0.01, 0.03, 0.08, 0.2, 0.5 | 0.0005, 0.001, 0.002, 0.0035, 0.005 | 0.005 |

The fire pin's max_capacitance is the template's fire load: one fire amplifier or two latches. The
drive2 and drive4 loads are drive1's times two and four. Each edge runs until the output has
settled: 1 ns past the input ramp, and 30 ns per pF of load divided by the class's drive (1, 2 or
4; fire 1).

The Verilog `specify` delays are the tt tables at a slew of 0.03 ns, with 0.012 pF on drive1 pins,
0.024 pF on drive2, 0.048 pF on drive4 and 0.005 pF on fire.

## How the datapath cells are modelled

jw_fireamp_2 and jw_fireamp_4 are buffers, X = A, with one positive-unate arc. jw_mux2_1 and
jw_mux2_2 have X = (S & A1) | (!S & A0). A0 and A1 are positive unate, and each has two side
states, the other data input LO and HI. S is non-unate: with A0 LO and A1 HI, X follows S, and with
A0 HI and A1 LO it falls as S rises. Each table entry takes the slowest side state that moves the
output that way, for S and for the data inputs alike.

jw_tbuf_2 drives Z = A while EN is HI and floats Z while EN is LO. Its pin Z has function "A" and
three_state "!EN". Its arcs are:

| arc | timing_type | sense | cell_rise | cell_fall |
|---|---|---|---|---|
| A to Z, EN held HI | combinational | positive_unate | Z rises | Z falls |
| EN rising to Z | three_state_enable | positive_unate | Z from LO to HI, A HI | Z from HI to LO, A LO |
| EN falling to Z | three_state_disable | negative_unate | Z leaves LO, A LO | Z leaves HI, A HI |

The enable starts from the operating point with EN LO and a hold resistor of 10 Mohm from Z to the
other rail, so Z starts at the rail that it leaves. Its delay, slew and energy are taken as for any
arc, and its energy fills the internal_power group of EN.

The disable time is measured so: Z is driven at its level, loaded by the table's capacitance and
pulled weakly to the other rail by 200 kohm. The time runs from EN's 50% crossing until Z has moved
10% of the swing from the level it was driven at. jw_tbuf_2 holds that level within 1.3% of its rail
against the pull at ss. The pull is part of the figure: R times the load and Z's own capacitance,
times ln(1/0.9), is most of it. At 0.024 pF that is 0.61 ns of the 0.76 ns of Z leaving LO at
tt. A three_state_disable group has cell_rise and cell_fall tables and no transition tables, as Z
makes no edge of its own.

Z's capacitance is taken with EN LO, the driver off. A's and EN's are the means over both levels of the
other input.
The Verilog model is `bufif1 (Z, A, EN)`. Its EN path has six delays, (0 to 1, 1 to 0, 0 to Z, Z to
1, 1 to Z, Z to 0): the enable's cell_rise and cell_fall, the disable's cell_rise, the enable's
cell_rise, the disable's cell_fall and the enable's cell_fall. 0 to 1 and 1 to 0 never follow EN.

`signoff run` simulates the enable arcs again, from the other rail. Its arcs check notes
"entry types that are not simulated: three_state_disable"; tests/test_char_tristate.py compares one
disable time with a deck of its own. OpenSTA warns on each disable group, for example "Warning 1210:
lib/jw_stage_tt.lib line 2634, missing rise_transition." and the same for fall_transition, and
signoff's liberty check fails its tt/opensta and ss/opensta items on them.

jw_tiehi and jw_tielo have the functions "1" and "0" and no arcs. Their one leakage state has no
condition. Their Verilog models are `assign H = 1'b1;` and `assign L = 1'b0;`. The arcs check notes
"no Liberty arc to simulate: jw_tiehi, jw_tielo".

## How the 6/4 stages are modelled

To a timer a 6/4 stage is a gate with one output:

    fire = pred & !succ & !mc

pred and succ are inout pins with no function. Their capacitance is taken with the stage's
drivers off: pred with succ HI, succ with pred LO, mc LO in both. The arcs are pred, succ and mc to
fire. The latencies from one state wire to the other are not Liberty arcs. They are rows of the
ring benches.

A state in which the stage drives a held inout pin against its source is no state at rest. The
characteriser finds such states by the current of the pin's source, over 1 uA, and gives them no
leakage figure. Five of the eight states remain in each form:

| form | states left out |
|---|---|
| jw_gasp64_e | the state that fires (pred HI, succ and mc LO), and mc HI with pred HI, where mc drains the held pred |
| jw_gasp64_f | the state that fires, and mc HI with pred LO, where mc fills the held pred |

## How the latch is modelled

jw_latch_1 has a Liberty `latch` group with fire as enable and D as data. Its arcs are D to Q while
fire is HI, and fire rising to Q. Setup and hold of D to fire falling and the least HI pulse of fire
are one-point tables at a stated slew of 0.03 ns on both pins. doc/latch.md gives the figures and
how the bisection judges the cell.

## Key figures

Delays at a slew of 0.03 ns, from the Liberty committed with this page. The load is 0.012 pF on
jw_inv_1 and 0.005 pF on fire.

| cell | arc | tt rise (ps) | tt fall (ps) | ss rise (ps) | ss fall (ps) |
|---|---|---|---|---|---|
| jw_inv_1 | A to Y | 54.8 | 47.4 | 79.5 | 70.5 |
| jw_gasp64_e | pred to fire | 219.9 | 269.0 | 349.7 | 435.7 |
| jw_gasp64_e | succ to fire | 169.9 | 185.4 | 269.1 | 300.7 |
| jw_gasp64_e | mc to fire | 185.7 | 209.7 | 292.0 | 340.1 |
| jw_gasp64_f | pred to fire | 237.8 | 291.8 | 379.2 | 474.0 |
| jw_gasp64_f | succ to fire | 179.4 | 195.1 | 284.7 | 317.0 |
| jw_gasp64_f | mc to fire | 191.7 | 216.1 | 301.9 | 351.1 |

Pin capacitance and leakage from the same Liberty:

| cell | pin capacitance at tt (fF) | mean leakage at tt (nW) | mean leakage at ss (nW) |
|---|---|---|---|
| jw_inv_1 | A 3.10 | 0.058 | 0.303 |
| jw_gasp64_e | mc 2.35, pred 4.74, succ 6.52 | 0.271 | 1.600 |
| jw_gasp64_f | mc 2.90, pred 5.34, succ 6.52 | 0.313 | 1.871 |

Beside the kit's sg13g2_inv_1 at the same slew and load, read from the kit's Liberty tables, jw_inv_1
is faster on both edges:

| corner | sg13g2_inv_1 rise (ps) | sg13g2_inv_1 fall (ps) | jw_inv_1 rise / kit | jw_inv_1 fall / kit |
|---|---|---|---|---|
| tt | 56.6 | 50.3 | 0.968 | 0.942 |
| ss | 82.5 | 75.0 | 0.964 | 0.940 |

Its input capacitance is 1.08 times the kit's 2.87 fF at tt, from its extracted wiring.

## Checks

`signoff run` judges the Liberty in its liberty, logic and arcs checks. Its arcs check simulates
each table again at one grid point and at sharp bends, and the pin capacitance, three leakage states
and each pin's energy.

The energy of the 6/4 stages' fire arcs is the loosest figure. When fire rises while the bench holds
succ LO, the stage's P device fights the source until fire falls again. The characteriser splits the
supply's energy at the 50% crossing, and the sign-off reckons the same edges its own way. In the
`signoff run` of the clean-clone CI run of commit cfb7123, the sign-off's
figure was up to 1.26 times the characteriser's, within its factor of 1.35. For jw_inv_1 and
jw_latch_1 the two agreed within 0.3%.

The project's own tests are tests/test_char.py and tests/test_char_hand.py. The second compares
jw_inv_1's input capacitance with its gate area times the kit's oxide capacitance, one delay point
with a separate deck at a finer time step, and one leakage state with the off current of one device.

An inverter's energy on its falling output can be negative. As the input rises, it pushes charge
into VDD through the pmos gate, and the supply takes back more than the edge costs it. The sum of
the rise and the fall energy is what the sign-off compares, and it is positive.

## Cost

The characteriser prints its ngspice CPU time for each corner. The stated limit is 10 CPU-minutes
for the whole library at both corners. These are the times that clean-clone CI runs on two cores
printed:

| commit | cells with logic | tt CPU (min) | ss CPU (min) | both corners (min) |
|---|---|---|---|---|
| 2478ba2 | jw_inv_1, jw_gasp64_e, jw_gasp64_f | 3.01 | 2.72 | 5.73 |
| 1dbb296 | the same and jw_latch_1 | 4.20 | 3.53 | 7.72 |
| 3190358 | the same four | 1.84 | 2.12 | 3.96 |
| cfb7123 | the same four | 2.12 | 2.15 | 4.26 |

Commit 3190358 sets each run's sources with `alter` instead of re-reading the deck, and takes a
largest time step of 4 ps instead of 2 ps. The next commits keep the step at a tenth of the input
ramp where that is shorter, so that the fastest edges' energies stay within 0.3% of the sign-off's. At tt its delay and slew tables differ from the earlier ones by at most
0.3 ps.

The CPU time of one commit varies from run to run on a shared machine. The code of 1dbb296 also
took 9.55 minutes in the CI run of commit 4f42731, which changed only documents. Each further cell
adds to the time.
