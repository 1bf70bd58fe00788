# The 6/4 GasP stages jw_gasp64_e and jw_gasp64_f

A 6/4 GasP stage moves one word of a self-timed FIFO. It has two state wires, pred towards the
stage before it and succ towards the stage after it. Both wires use HI-is-FULL. When pred is FULL,
succ is EMPTY and master clear is off, the stage fires. The fire pulse drains pred, fills succ and
opens the stage's data latches. The circuit follows the section SIX-FOUR GasP of the "Six-Four GasP"
handout.

## Pins

| pin | direction | function |
|---|---|---|
| pred | inout | state wire to the predecessor, HI is FULL. The stage only drains it. |
| succ | inout | state wire to the successor, HI is FULL. The stage only fills it. |
| fire | output | a positive pulse of about five gate delays: fire = pred & !succ & !mc |
| mc | input | master clear, HI while clearing. No stage fires while it is HI. |
| VDD, VSS | supply | |

The two cells differ only in master clear. jw_gasp64_e pulls pred LO (EMPTY) with an nmos on mc.
jw_gasp64_f pulls pred HI (FULL) with a pmos on inverted mc. You connect succ of one stage to pred of
the next. Each state wire joins exactly two stages.

## The gates

| gate | input | output | what it does |
|---|---|---|---|
| I1 | pred | pred_bar | inverter |
| N | pred_bar, succ, mc | go | three-input NOR: pred FULL, succ EMPTY, not clearing |
| I2 | go | go_bar | inverter |
| I3 | go_bar | fire | inverter: fire is two inverters after the AND function |
| I4 | fire | fire_bar | inverter |
| P | fire_bar | succ | pmos that fills succ |
| D | fire | pred | nmos that drains pred |
| KI | succ | succ_bar | inverter that lets the succ keeper sense the wire |

The predecessor loop is pred, I1, N, I2, I3, D: five gates. The successor loop is succ, N, I2, I3,
I4, P: five gates. From state wire to state wire the forward path has six gates (I1 N I2 I3 I4 P) and
the reverse path four (N I2 I3 D). The loop check (`make loops`) finds these counts in the CDL and in
the extracted netlist.

mc is the third input of N in both forms. So fire = pred & !succ & !mc holds even where pred and succ
are held by sources, and no stage fires against the clear devices.

## Keepers

Between fire pulses no stage drives a state wire, so keepers hold it. Each stage keeps, on each wire
it drives, the level that its neighbour drove. It keeps it only while it is not about to drive the
wire the other way.

- On pred, two weak pmos in series from VDD keep pred HI. One is on while pred is HI (gate pred_bar).
  The other turns off when go rises (gate go), two gates before D drains pred.
- On succ, two weak nmos in series to VSS keep succ LO. One is on while succ is LO (gate succ_bar).
  The other turns off when go_bar falls (gate go_bar), two gates before P fills succ.

So on every state wire one stage keeps HI and the other keeps LO. The keeper devices are 0.15 um
wide and 0.35 um long, under the template's keeper limit of W/L 0.5. The loop check tells them from
logic by that limit.

## The ends of a FIFO

A wire at the end of a FIFO has only one stage, so only one of its two keepers is there. The
environment must keep the other level. Your source must keep its wire EMPTY until it fills it, and
your sink must keep its wire FULL until it drains it.

## The Verilog model

You can simulate a FIFO of 6/4 stages from the library's Verilog. Each stage's model does what the
stage does to its state wires.

| part of the stage | what the model does | strength |
|---|---|---|
| D | drives pred LO from one gate after fire rises until pred is LO | pull |
| I4 and P | drive succ HI from two gates after fire rises until succ is HI | pull |
| MMC (jw_gasp64_e) | drives pred LO while mc is HI | pull |
| MCI and MCP (jw_gasp64_f) | drive pred HI while mc is HI | pull |
| pred keeper | holds pred HI while pred is HI | weak |
| succ keeper | holds succ LO while succ is LO | weak |

A source that holds a state wire drives it at strong strength and wins over the stage. The
neighbour's drive wins over the stage's keeper. So the sign-off's logic check, whose sources hold
pred and succ, sees fire = pred & !succ & !mc.

D and P let go 1 ps after their wire reaches its level, while fire may still be HI. The
neighbour's keeper then holds the wire. The silicon drives until fire falls. The model lets go
early because path delays can lengthen the pulse into the neighbour's next drive, and that fight
would leave the wire unknown.

Start every FIFO with mc HI. Master clear then sets every wire that is some stage's pred. A wire
that no stage clears, such as the wire after a FIFO's last stage, is z until your sink drives it.

### Timing

Choose the mode when you compile.

| compile | fire's delays come from |
|---|---|
| `iverilog` | the model's body |
| `iverilog -gspecify -DJW_SPECIFY` | the `specify` block, or your SDF through `$sdf_annotate` |

With `JW_SPECIFY` defined, the body computes fire without delay, and the `specify` block or the
SDF gives the arcs from pred, succ and mc to fire. The drives keep their delays in the body, because
no Liberty arc carries them. Define `JW_SPECIFY` whenever you annotate SDF. Without it the body's
delays still hold, and an SDF cannot make fire faster than they do.

The paths from pred and succ are edge-sensitive. A neighbour that lets go of a wire changes only
its strength, and that must not start the path to fire again. Icarus Verilog restarts a plain path
on such an event.

Every delay comes from the typical Liberty at the point a ring stage sees. Each input edge has the
slew of a state wire, 58 ps rising and 34 ps falling from 20% to 80%, as ring_full1 printed it at
tt. fire drives the pin of one jw_latch_1. A drive starts one gate after fire rises for D and MMC,
and two for P and the full form's clear. One gate is the mean of the rise and fall arcs from succ to
fire, divided by its three gates N, I2 and I3.

### SDF

OpenSTA writes SDF that Icarus Verilog reads with `write_sdf -include_typ`. Its default SDF has
minimum and maximum values only. Icarus reads the typical value, so it then annotates nothing and
exits without error.

OpenSTA's SDF gives each net INTERCONNECT lines. Icarus Verilog cannot annotate an INTERCONNECT
onto an inout state wire and prints an error for each one. Without parasitics every one is zero, so
you can drop the top cell's INTERCONNECT lines. Icarus also prints an error for the header's
VOLTAGE and TEMPERATURE, which have no typical value, and a warning for each latch's TIMINGCHECK,
which it does not annotate.

### Results

tests/test_models.py builds both rings of jw_demo from the Verilog in Icarus Verilog. It runs each
ring after master clear in every mode.

| ring | after master clear | order of firing | state wires unknown |
|---|---|---|---|
| one full stage | one FULL wire, the odd stage's pred | stage 0, 1, 2 and on: the token moves forward | none |
| one empty stage | one EMPTY wire, the odd stage's pred | stage 9, 8, 7 and on: the bubble moves backward | none |

At each firing the test counts the FULL wires (or EMPTY wires). It finds exactly one, the wire that
the firing stage takes. The same test breaks a copy of the models: without P the ring stalls, and
without keepers it fails.

The test also takes a stage's latency from the lap time, over twelve laps. It compares the latency
with the ring benches at tt. The test fails beyond 10%.

| latency a stage | ring bench | body delays | `-gspecify -DJW_SPECIFY` | SDF from OpenSTA |
|---|---|---|---|---|
| forward, ring full1 | 324.2 ps | 346.4 ps | 346.4 ps | 321.4 ps |
| reverse, ring empty1 | 225.3 ps | 235.7 ps | 235.7 ps | 225.7 ps |

The ring bench figures come from `signoff sim` of ring_full1 and ring_empty1 at tt on the tree of
commit b4d5f57. The test keeps a copy of them. The model's figures come from `pytest
tests/test_models.py` at commit 5fb3d32. OpenSTA's SDF takes the input slew of a state wire as
zero, since no arc drives it, so its arcs from pred are faster than the `specify` block's.

## Sizing

Each gate of the two loops should take about one FO3, the delay of jw_inv_1 driving three of itself.
Then the forward latency is about six FO3, the reverse latency four and the fire pulse five. The
specification allows 20% on each latency and 4 to 6 FO3 for the pulse.

The loads are fixed at the two ends of the loops. fire carries at most 5 fF outside the cell, one
fire amplifier or two latches. A state wire carries the pins of its two stages and at most 10 fF of
routed wire. Inside the cell the drawn wiring adds 1 to 3.4 fF to each inner net, more than most gate
inputs. So the inner gates are sized for their wiring as much as for the next gate, and every channel
is at the least length. The widths are in jetway/template.py (GASP64_WIDTH).

| gate | N width | P width |
|---|---|---|
| I1 | 0.40 um | 0.45 um |
| N | 0.15 um each | 1.20 um each, three in series |
| I2 | 0.70 um, two fingers | 0.80 um, two fingers |
| I3 | 0.70 um, two fingers | 1.40 um, two fingers |
| I4 | 0.15 um | 0.22 um |
| P | | 0.80 um |
| D | 0.70 um | |
| KI | 0.15 um | 0.22 um |

The order of the NOR's pmos stack matters. succ drives the pmos next to go, so the reverse path is
as fast as the stack allows. pred_bar drives the middle one.

The sizes were found with trial decks of the two ten-stage rings, which the ring benches now replace.

## The ring benches

benches/ring_full1.sp and benches/ring_empty1.sp run the two rings of jw_demo on the extracted
stages. demo/rings.py writes them from the same description as the block, so each stage drives its
latch, and master clear passes the block's two buffers. Each bench measures its own FO3 with a
jw_inv_1 chain, so every figure is a ratio taken in one run. `signoff` runs each bench at tt and ss,
once unloaded and once with csw = 10 fF on state wire 5.

| figure | how the bench takes it |
|---|---|
| laps | rising fire pulses of stage 5 in the second half of the run. A stalled ring gives 0. |
| fwd_fo3, rev_fo3 | the lap time over ten stages, in FO3. The lap time is the span from the first to the last of those pulses over their count less one. |
| fire_width_fo3 | the wider of the two forms' fire pulses, 50% to 50% |
| gate_spread_pct | (max - min) / mean of the seven gate delays around both five-gate loops, the larger of the two forms |
| fwd_e_fo3, rev_f_fo3 and the like | one stage's latency from state wire to state wire, along its gates, in the first firing of the second half |

The stage of each form is stage 0, the odd one, and stage 5. The run lasts 40 ns for ring_full1 and
30 ns for ring_empty1. At ss with the 10 fF load that is at least six laps in the whole run and four
in its second half.

| ring | corner | csw | laps | latency a stage | fire pulse | gate spread |
|---|---|---|---|---|---|---|
| one full stage: forward | tt | 0 | 6 | 6.30 FO3 | 5.06 FO3 | 75% |
| one full stage: forward | tt | 10 fF | 6 | 6.41 FO3 | 5.31 FO3 | 84% |
| one full stage: forward | ss | 0 | 4 | 6.52 FO3 | 5.29 FO3 | 75% |
| one full stage: forward | ss | 10 fF | 4 | 6.64 FO3 | 5.56 FO3 | 76% |
| one empty stage: reverse | tt | 0 | 7 | 4.38 FO3 | 5.17 FO3 | |
| one empty stage: reverse | tt | 10 fF | 7 | 4.45 FO3 | 5.75 FO3 | |
| one empty stage: reverse | ss | 0 | 4 | 4.49 FO3 | 5.41 FO3 | |
| one empty stage: reverse | ss | 10 fF | 4 | 4.56 FO3 | 6.03 FO3 | |

FO3 is 51.5 ps at tt and 81.4 ps at ss. Every row of the specification is met. Two figures lie outside
10% of their gate count, though inside their rows. The reverse latency at ss is 4.49 FO3, where 4
gates and 10% give 4.4. The fire pulse of the full form with 10 fF on its succ wire at ss is
6.03 FO3, and the specification bounds the pulse only on unloaded wires. No resizing was tried for
either. A wider NOR pull-up would shorten the reverse path and the pulse.

The gate delays around the two loops, unloaded, in ps:

| form | corner | D | I1 | N | I2 | I3 | I4 | P | spread |
|---|---|---|---|---|---|---|---|---|---|
| jw_gasp64_e | tt | 43.5 | 55.3 | 67.4 | 46.8 | 46.8 | 37.4 | 46.8 | 61% |
| jw_gasp64_f | tt | 46.8 | 61.0 | 77.8 | 48.6 | 48.5 | 38.2 | 47.2 | 75% |
| jw_gasp64_e | ss | 71.3 | 89.7 | 112.0 | 77.0 | 77.4 | 63.7 | 75.7 | 60% |
| jw_gasp64_f | ss | 76.2 | 98.3 | 129.4 | 80.0 | 80.3 | 64.9 | 75.9 | 75% |

These come from ring_full1, where a token arrives on pred. The stretch row of the specification
asks for a spread of 25% at most, and every form misses it. N, the three-input NOR, is the slowest
gate and I4 the fastest. On the forward path the NOR's rise through its three series pmos takes 87 ps
in jw_gasp64_e at tt.

Along the forward path of jw_gasp64_e at tt the six gates take 54.1, 86.7, 56.0, 40.5, 37.4 and
46.8 ps, 6.25 FO3 in all. jw_gasp64_f takes 6.68 FO3. Nine of the first and one of the second make
62.9 FO3, and the lap of the same run is 62.96 FO3.

All these figures come from the `signoff run` of the clean-clone `.ci/run` of commit 0690cb0, on
netlists with capacitance alone. signoff cannot extract the logic cells with resistance yet, which
signoff/pending records.

### Master clear in the benches

Each bench starts every state wire at the level opposite to the one that its stage's master clear
sets, with `.ic`. So a stage that does not clear leaves the ring with the wrong count of tokens, and
a ring row fails. tests/test_master_clear.py shows it. It gives the clear transistor of a copy of the
extracted jw_gasp64_e its gate from keep_low in place of mc, and runs both decks at tt.

| ring | laps | latency a stage | row |
|---|---|---|---|
| one full stage, jw_gasp64_e not clearing | 31 | 1.24 FO3 forward | gasp64_forward missed |
| one empty stage, jw_gasp64_e not clearing | 25 | 1.15 FO3 reverse | gasp64_reverse missed |

These come from `pytest tests/test_master_clear.py` on the tree of commit bc93e74. With the cells
as they are, the benches keep every figure above.

### With resistance

`make rc` stands in for the extraction with resistance until signoff does it. It extracts jw_inv_1,
both stages and jw_latch_1 from their layout in Magic with `extresist`. It writes each netlist as
signoff's capacitance netlist of the same cell has it: the same port order, the same inner net
names, each net's other pieces as NET__ joined by resistors, and the n-well tied to VDD as the row's
taps tie it. Each net's capacitance comes from signoff's netlist and sits on the net's named node,
because Magic's resistance output counts each coupling capacitor a second time to the substrate. It
then runs both ring decks unloaded at tt and ss and judges the unloaded ring rows. It runs no DRC,
LVS or match.

| figure | tt, capacitance | tt, resistance | ss, capacitance | ss, resistance |
|---|---|---|---|---|
| FO3 | 51.49 ps | 51.81 ps | 81.40 ps | 81.75 ps |
| forward latency, one full stage | 6.296 FO3 | 6.294 FO3 | 6.521 FO3 | 6.520 FO3 |
| reverse latency, one empty stage | 4.377 FO3 | 4.379 FO3 | 4.489 FO3 | 4.489 FO3 |
| fire pulse, one full stage | 5.058 FO3 | 5.063 FO3 | 5.288 FO3 | 5.302 FO3 |
| fire pulse, one empty stage | 5.166 FO3 | 5.171 FO3 | 5.411 FO3 | 5.414 FO3 |
| gate spread | 75.3% | 75.5% | 74.7% | 74.5% |

The resistance column comes from `make rc` on a clean clone of commit bc93e74. The capacitance
column comes from `signoff sim` of both benches at csw = 0, at tt on the tree of commit b4d5f57 and
at ss on the clone of bc93e74, whose decks and cells are the same. The cells'
resistors are at most 65 ohms, against transistors of kilohms, so every figure moves by less than 1%.
Every unloaded ring row is met with resistance. tests/test_rc.py runs `make rc` and fails on a missed
row, and it runs the loop check on both stages with resistance.

## Layout

| cell | sites | size | area |
|---|---|---|---|
| jw_gasp64_e | 25 | 12.00 x 3.36 um | 40.32 um2 |
| jw_gasp64_f | 28 | 13.44 x 3.36 um | 45.16 um2 |

The cells use Metal1 and GatPoly only. Each signal pin holds a spot where the router can land a
Via1 from a Metal2 track. jw_gasp64_f is three sites wider because its clear needs an inverter and a
pmos more. Both cells pass the kit's DRC and LVS, abutment, the LEF check and the routed block in
`signoff run signoff/jetway.toml`. The kit has no GasP cell, so no kit area stands beside them.
