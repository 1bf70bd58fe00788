# The 9/1 GasP stages jw_gasp91_hl and jw_gasp91_lh

A 9/1 GasP stage has nine gate delays forward, from pred to succ, and one in reverse, from succ to
pred. Its cycle is ten gate delays, as in a 6/4 stage. You put a 9/1 pair into a FIFO of 6/4 stages
to gain forward time for a slow datapath, such as the parity tree of the two-FIFO demonstrator.
When the FIFO waits on its sink, the fires of hl and lh rise together and overlap for most of the
pulse. So the datapath between the latches of hl's fire and lh's fire needs delay. With none, lh's
latch takes hl's new word in some firings.

The circuits follow the sections THE 9/1 GasP CIRCUIT and KEEPERS of the "Ninth Class Handout –
Nine/One GasP".

Nine and one are both odd, so the two state wires of a 9/1 stage use opposite conventions. There
are two forms.

| cell | pred | succ | fills succ with | drains pred with |
|---|---|---|---|---|
| jw_gasp91_hl | HI is FULL | LO is FULL | one nmos | two nmos in series |
| jw_gasp91_lh | LO is FULL | HI is FULL | one pmos | two pmos in series |

A 6/4 stage's wires are HI-is-FULL. So in a FIFO you place jw_gasp91_hl after a 6/4 stage and
jw_gasp91_lh after it, and the wire between them is LO-is-FULL. Then a 6/4 stage follows again.

## Pins

| pin | direction | function |
|---|---|---|
| pred | inout | state wire to the predecessor. The stage only drains it. |
| succ | inout | state wire to the successor. The stage only fills it. |
| fire | output | a positive pulse of about five gate delays |
| mc | input | master clear, HI while clearing. No stage fires while it is HI. |
| VDD, VSS | supply | |

fire = pred & succ & !mc in jw_gasp91_hl, and fire = !pred & !succ & !mc in jw_gasp91_lh. Both say
that pred is FULL, succ is EMPTY and master clear is off.

## The gates

| gate | jw_gasp91_hl | jw_gasp91_lh | output |
|---|---|---|---|
| I1, I2, I3 | inverters from pred | inverters from pred | pred_1, pred_2, pred_3 |
| G4 | NOR of pred_3 and mc | NAND of pred_3 and mc_bar | pred_4, which follows pred and is held EMPTY by mc |
| AND | NAND of succ and pred_4 | NOR of succ and pred_4 | go_bar (hl), go (lh) |
| D | nmos pair from pred to VSS, gates succ and pred_4 | pmos pair from pred to VDD, gates succ and pred_4 | drains pred |
| I6 | inverter | inverter | fire (hl), go_bar (lh) |
| I7 | inverter | inverter | fire_bar (hl), fire (lh) |
| I8 | inverter | inverter | fill (hl), fire_bar (lh) |
| F | nmos from succ to VSS | pmos from succ to VDD | fills succ |
| KI | inverter | inverter | succ_bar, for the succ keeper |
| MCI | | inverter | mc_bar |

The series pair of D is the twin of the AND gate's series pair. Both take succ on the device nearest
their output and pred_4 on the device nearest the rail. The two act together. succ comes last when
the stage waits for space, so its device sits where its inner node is already charged, and the
reverse step is faster.

The predecessor loop is pred, I1, I2, I3, G4, D: five gates. The successor loop is succ, AND, I6, I7,
I8, F: five gates. The forward path has nine gates (I1 I2 I3 G4 AND I6 I7 I8 F) and the reverse path
one (D). `make loops` finds these counts in the CDL and in the extracted netlist.

## The fire tap

You can tap fire anywhere along the successor loop, as the section CHOOSING FIRE SIGNALS says. These
cells tap it so that the two-FIFO demonstrator has fire-to-fire steps of 8, 10 and 6 gates.

| cell | fire after pred | fire before succ | fire is the output of |
|---|---|---|---|
| jw_gasp91_hl | 6 gates | 3 gates | I6, one inverter after the NAND |
| jw_gasp91_lh | 7 gates | 2 gates | I7, two inverters after the NOR |

Both are positive pulses.

## Master clear

Master clear empties pred. jw_gasp91_hl pulls pred LO with an nmos on mc, and jw_gasp91_lh pulls pred
HI with a pmos on mc_bar. mc also holds pred_4 EMPTY through G4, so the AND cannot act and the drain
pair stays off. So fire = 0 while mc is HI, even where pred and succ are held FULL and EMPTY by
sources.

## Keepers

Between fire pulses keepers hold the state wires. In jw_gasp91_hl they are pmos, since the stage
drives both its wires LO. In jw_gasp91_lh they are nmos.

| keeper | devices in series | on while |
|---|---|---|
| pred, hl | pmos on mc, on pred_1, on succ | mc is LO, pred is HI (FULL) and succ is LO (FULL) |
| succ, hl | pmos on succ_bar, on fire | succ is HI (EMPTY), until fire rises two gates before F turns on |
| pred, lh | nmos on mc_bar, on pred_1, on succ | mc is LO, pred is LO (FULL) and succ is HI (FULL) |
| succ, lh | nmos on succ_bar, on go_bar | succ is LO (EMPTY), until go_bar falls two gates before F turns on |

The pred keeper holds a FULL pred only while succ is FULL too. When succ turns EMPTY the stage is
about to drain pred, and the keeper must be out of the way. The first device turns the keeper off
during master clear, so the clear does not fight it. Each keeper device is 0.15 um wide and 0.35 um
long, under the template's keeper limit.

## The ends of a FIFO

A wire at the end of a FIFO has only one stage, so only one of its two keepers is there. Your source
must keep its wire EMPTY until it fills it, and your sink must keep its wire FULL until it drains it.
Mind the convention of the wire: after jw_gasp91_hl, FULL is LO.

## Sizes

Every gate of the two loops should drive about three times its own strength. That counts the fire
pin's stated load of 5 fF and 10 fF of routed wire on each state wire besides the pins. Widths are in
um, with the least length.

| device | jw_gasp91_hl | jw_gasp91_lh |
|---|---|---|
| I1, I2 | 0.30 / 0.45 | 0.30 / 0.45 |
| I3 | 0.40 / 0.60 | 0.40 / 0.60 |
| G4, each nmos / each pmos | 0.40 / 1.20 | 0.80 / 0.60 |
| AND, each nmos / each pmos | 0.80 / 0.40 | 0.40 / 1.60 |
| D, each device | 1.40 nmos | 2.40 pmos |
| I6 | 0.45 / 1.40 | 0.50 / 0.90 |
| I7 | 0.30 / 0.50 | 0.70 / 1.40 |
| I8 | 0.60 / 1.00 | 0.60 / 1.20 |
| F | 1.20 nmos | 2.00 pmos |
| MMC | 0.30 nmos | 0.45 pmos |
| KI, MCI | 0.15 / 0.22 | 0.15 / 0.22 |

The gate that drives fire (I6 in hl, I7 in lh) has the widest pmos, since fire may carry 5 fF. In
hl the NAND's pmos and I6's nmos, which end the pulse, are narrower than the devices that start it,
so the pulse is wide enough. In lh the drain pair is a pmos pair, the weakest state-wire driver of
the library, so it is the widest device. Both forms take succ on the device of the drain pair
nearest pred.

## Layout

| cell | sites | width | area |
|---|---|---|---|
| jw_gasp91_hl | 34 | 16.32 um | 54.84 um2 |
| jw_gasp91_lh | 40 | 19.20 um | 64.51 um2 |

Each cell is one strip of nmos and pmos columns on the 3.36 um row, routed in Metal1 and poly, with
its pins on the template's Metal2 tracks as in the 6/4 stages. In both, the drain pair, the fill
device and the gate that drives fire take two fingers each. jw_gasp91_lh is six sites wider. Its
NOR pmos and I8 take two fingers too, and the poly jumpers that join its gates need room between the
columns.

## Views

Each cell has its CDL, LEF, Verilog and Liberty at tt and ss, like the 6/4 stages. The Liberty has
fire as the one output, with arcs from pred, succ and mc. Its pin capacitance of pred and succ is
taken with the stage's drivers off. A 9/1 stage has seven gates from pred to fire, so the
characteriser now lets every output settle for 1 ns after its input ramp.

| at tt, from the committed Liberty | jw_gasp91_hl | jw_gasp91_lh |
|---|---|---|
| pred capacitance | 6.04 fF | 5.94 fF |
| succ capacitance | 10.10 fF | 12.93 fF |
| mc capacitance | 5.02 fF | 1.16 fF |
| pred to fire, rise / fall | 290.2 / 342.3 ps | 330.4 / 382.3 ps |
| succ to fire, rise / fall | 73.6 / 113.1 ps | 120.8 / 138.5 ps |

The arcs are taken at the ring point of the Verilog models: each input edge at a state wire's slew
and fire on one jw_latch_1. mc drives G4 and the clear device in jw_gasp91_hl, but only MCI in
jw_gasp91_lh, so the mc pin of hl is the heavier.

The Verilog model drains pred with go, the AND, in the same moment that the AND acts, one gate
before fire in hl and two in lh. The fill follows fire by three gates in hl and two in lh. With
`JW_SPECIFY` a 9/1 model keeps its inputs' delays in the body, because its drain comes before fire
and would otherwise end the pulse before fire rises. So an SDF can make a 9/1 stage's fire slower
than the typical Liberty, but not faster. tests/test_models.py runs the ring with the 9/1 pair in
both modes and finds its one token passing every stage in turn.

## The ring benches

Two benches run the 9/1 pair in a ring of ten stages on the extracted cells. Each ring drives a
jw_latch_1 from every fire, and each measures its own FO3, so every figure is in FO3 of its own run.

| bench | ring | what it measures |
|---|---|---|
| benches/ring91_full1.sp | jw_demo's ring91_full1: one jw_gasp64_f, seven jw_gasp64_e, the pair at stages 3 and 4 | each form's forward latency, fire width and gate delays |
| benches/ring91_empty1.sp | the same ring with nine tokens and one bubble: one jw_gasp64_e at stage 0, the rest jw_gasp64_f | each form's reverse latency, and clear_fires |

demo/rings.py writes both from the ring's description, with the readers of the 6/4 ring benches.
`make benches` writes them again. laps counts the pulses of stage 5 in the second half of the run.
The runs are 72 ns and 42 ns long, so each ring makes at least 6 laps there at ss with 10 fF on any
wire. A stage's latency is taken at its own state wires in its first firing of the second half. Its
forward latency runs from pred turning FULL to succ turning FULL, and its reverse latency from succ
turning EMPTY to pred turning EMPTY, each at the wire's 50% crossing in its own sense.

Master clear cannot set the ring with one bubble, since it empties both 9/1 pred wires. So in
ring91_empty1 both 9/1 mc pins are tied LO, and a switch holds each 9/1 pred wire FULL until
0.9 ns. The ring's mc falls at 1 ns. clear_fires counts the 9/1 fire pulses while the ring's mc is
HI. The empty stage is a jw_gasp64_e, and its pred must be a wire between two 6/4 stages. After lh
its clear would hold lh's succ EMPTY while lh's pred is held FULL, so lh would fire against the clear
devices. The generator refuses that place.

Both benches take csw, a capacitor on one wire, and csw_wire, which names the wire.

| csw_wire | wire |
|---|---|
| 1 | into hl, from stage 2 |
| 2 | between hl and lh |
| 3 | out of lh, to stage 5 |

## Results

These figures come from `signoff run signoff/jetway.toml` on the tree of commit e45c165. All the
gasp91 and ring91 rows of the specification pass at tt and ss. The rows bound forward latency to 7.2
to 10.8 FO3, the fire pulse to 4 to 6 FO3 and the reverse step to 0.5 to 1.5 FO3, unloaded. With
10 fF on each wire in turn, the rows ask for 3 laps or more.

| corner | load | hl forward | lh forward | hl fire | lh fire | hl reverse | lh reverse | laps full | laps empty |
|---|---|---|---|---|---|---|---|---|---|
| tt | none | 8.03 | 7.79 | 4.32 | 4.06 | 1.14 | 1.36 | 11 | 11 |
| tt | 10 fF on wire 1 | 8.48 | 7.79 | 4.35 | 4.06 | 1.66 | 1.37 | 10 | 11 |
| tt | 10 fF on wire 2 | 8.30 | 7.96 | 4.65 | 4.06 | 1.34 | 1.93 | 11 | 10 |
| tt | 10 fF on wire 3 | 8.03 | 8.08 | 4.31 | 4.54 | 1.17 | 1.57 | 11 | 11 |
| ss | none | 8.33 | 8.07 | 4.50 | 4.22 | 1.17 | 1.39 | 7 | 7 |
| ss | 10 fF on wire 1 | 8.83 | 8.08 | 4.53 | 4.22 | 1.71 | 1.39 | 6 | 7 |
| ss | 10 fF on wire 2 | 8.62 | 8.25 | 4.87 | 4.21 | 1.38 | 1.95 | 6 | 7 |
| ss | 10 fF on wire 3 | 8.34 | 8.36 | 4.50 | 4.70 | 1.19 | 1.62 | 6 | 7 |

Forward figures and fire widths are from ring91_full1, reverse figures from ring91_empty1. clear_fires
is 0 in every run. FO3 is 51.49 ps at tt and 81.40 ps at ss. lh's fire pulse of 4.06 FO3 at tt has
the least margin. No row bounds the reverse step under load, and it grows past 1.5 FO3 in three
places: hl with 10 fF on its pred, and lh with 10 fF on either of its wires. Every ring keeps running.

## Gate delays

Each gate's 50% delay in ps, once around both loops in one firing of ring91_full1: the pred loop
from the drain and the succ loop from the AND. D and AND are timed from pred_4, the last of their
inputs to arrive.

| gate | hl tt | hl ss | lh tt | lh ss |
|---|---|---|---|---|
| D | 63.8 | 105.6 | 76.8 | 125.8 |
| I1 | 60.8 | 98.5 | 58.3 | 97.3 |
| I2 | 42.5 | 71.2 | 43.8 | 71.8 |
| I3 | 39.2 | 63.6 | 39.2 | 64.7 |
| G4 | 66.3 | 109.2 | 78.2 | 123.5 |
| AND | 54.6 | 90.4 | 55.7 | 93.4 |
| I6 | 35.4 | 57.0 | 49.2 | 80.3 |
| I7 | 38.3 | 63.1 | 38.1 | 62.0 |
| I8 | 28.8 | 47.6 | 31.9 | 52.9 |
| F | 38.7 | 63.8 | 37.3 | 60.6 |
| spread | 80% | 80% | 91% | 88% |

The spread is (max - min) / mean. The stretch row's 25% is missed, as in the 6/4 stage. G4 and D are
the slowest gates. G4 is a two-input gate with mc on its second input, and D drives the whole state
wire through two devices in series.

## How the sizes were chosen

The sizes were first tried in the same rings with `signoff sim`. The first sizing gave hl a fire
pulse of 3.87 FO3 at tt. Both of its loops end the pulse through the NAND's pmos and I6's nmos, so
narrowing those two widened the pulse without slowing the forward path. Narrowing the inverters I1,
I2, I7 and I8 instead widened it by less than 0.2 FO3. Putting succ on the drain device nearest pred
cut the reverse step by a fifth in schematic trials. Widening lh's drain pair by half cut it by less
than a tenth more, too little for its area, so the pair stays at 2.4 um.

## The drain-pair fault

tests/faults/gasp91_drain_open.patch cuts the source of jw_gasp91_hl's drain pair from VSS, in its
circuit and its layout. The stage then fills succ but never drains pred. In ring91_empty1 the bubble
reaches hl, hl fills its succ, and the ring gains a token and stalls. `signoff run` applies the patch
to a copy, builds with `make gds-jw_gasp91_hl cdl-jw_gasp91_hl`, and simulates row
ring91_empty1_runs. In the run on commit e45c165 it printed 0 laps at tt and at ss, so the fault was
caught.
