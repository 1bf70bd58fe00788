# jw_latch_1

jw_latch_1 is the data latch of the library. It is transparent while fire is HI and holds while
fire is LO. A 6/4 stage's fire pulse moves one word through it. You wire fire alone, because the
cell inverts fire itself.

| pin | direction | what |
|---|---|---|
| D | input | data |
| fire | input | enable: transparent while HI |
| Q | output | Q = D while fire is HI, the stored level while fire is LO |
| VDD, VSS | supply | rails |

## Circuit

The circuit has 14 devices at the least channel length.

1. An inverter on D gives d_bar.
2. A transmission gate passes d_bar to the storage node while fire is HI. Its nmos takes fire and its
   pmos takes fire_bar from the cell's own fire inverter.
3. An inverter from the storage node gives store_bar. A clocked inverter from store_bar drives the
   storage node back while fire is LO. fire opens it while the latch is transparent, so D never
   fights the feedback.
4. An output inverter of the kit's drive-1 sizes drives Q from the storage node. Q never hangs on
   the storage node itself.

The widths are LATCH_WIDTH in jetway/template.py:

| devices | nmos (um) | pmos (um) |
|---|---|---|
| fire inverter | 0.15 | 0.22 |
| D inverter | 0.30 | 0.45 |
| transmission gate | 0.30 | 0.45 |
| store_bar inverter | 0.15 | 0.22 |
| clocked feedback inverter | 0.15 | 0.22 |
| output inverter | 0.74 | 1.12 |

The fire inverter and the feedback are at the least width to keep fire's load small. The layout is
11 sites wide, 17.74 um2, drawn by cells/latch/layout.py.

## Figures

All figures come from the Liberty committed with this page, lib/jw_stage_tt.lib and
lib/jw_stage_ss.lib. The run that made them is `make lib` on the extracted netlist, on this machine
with eight workers.

The load on fire matters to the stage that drives it. A 6/4 stage's fire pin has a max_capacitance
of 5 fF, stated as one fire amplifier or two latches.

| corner | fire capacitance (fF) | D capacitance (fF) |
|---|---|---|
| tt | 2.48 | 1.81 |
| ss | 2.45 | 1.76 |

Two latches take 4.96 fF at tt, so they leave no room for the fire wire under the 5 fF. This stands
in signoff/pending until the twoFIFO, whose fire nets drive two latches, settles it.

Setup and hold are of D to fire falling. The rise and fall columns name D's edge. The pulse width is
the least time fire must stay HI, between its 50% points. Both pins' edges are 30 ps slews.

| corner | setup rise (ps) | setup fall (ps) | hold rise (ps) | hold fall (ps) | least fire pulse (ps) |
|---|---|---|---|---|---|
| tt | 120.7 | 97.3 | -81.6 | -66.0 | 101.0 |
| ss | 193.0 | 152.0 | -128.5 | -99.2 | 159.6 |

The hold is negative. D may change up to that long before fire falls and the latch still keeps the
old level. A Verilog simulator clamps a negative limit of `$setuphold` to zero unless you switch on
negative timing checks.

In the Verilog model, `$setuphold` and `$width` share a notifier. When a timing check fails, the
latch's stored level and Q become x, as in the kit's models. The next transparent phase of fire
clears it.

## Beside the kit's sg13g2_dlhq_1

The kit's sg13g2_dlhq_1 is 30.84 um2 in the kit's LEF. jw_latch_1 is 0.575 of that.

The delays below are at an input slew of 30 ps and a load of 12 fF on Q. The kit's figures are read
from the kit's Liberty tables at the same point, not simulated.

| corner | arc | sg13g2_dlhq_1 (ps) | jw_latch_1 (ps) | ratio |
|---|---|---|---|---|
| tt | D to Q rise | 214.2 | 154.3 | 0.721 |
| tt | D to Q fall | 189.0 | 181.6 | 0.961 |
| tt | fire to Q rise | 188.2 | 133.7 | 0.711 |
| tt | fire to Q fall | 193.4 | 180.6 | 0.934 |
| ss | D to Q rise | 329.7 | 249.7 | 0.757 |
| ss | D to Q fall | 292.4 | 286.1 | 0.978 |
| ss | fire to Q rise | 289.6 | 213.9 | 0.739 |
| ss | fire to Q fall | 301.9 | 286.6 | 0.950 |

## How the constraints are found

The characteriser finds each constraint by bisection of 8 steps over a stated bracket, one ngspice
run a try. The brackets are in jetway/char/grids.py. A bracket whose two ends give the same verdict
fails the run and names the decks.

| constraint | the cell works where |
|---|---|
| setup | Q ends at the new level and crosses 50% within 1.1 times its delay with D well ahead |
| hold | Q ends at the kept level and never strays past 10% of the swing |
| pulse width | Q ends at the new level and crosses 50% within 1.1 times its delay with a long pulse |

`signoff run` simulates the latch at each setup, hold and pulse width, and again 30% short of it,
where the latch must be disturbed.

## In jw_demo

Each stage of the two rings in jw_demo drives one jw_latch_1 with its fire. The latch takes its D
from the latch of the stage before, so one data bit passes round each ring.
