# The datapath cells

Seven cells carry a FIFO's data beside its GasP control: two fire amplifiers, two muxes, a bus
driver and two tie cells. They sit on the same 3.36 um row as the stages and abut with every cell of
the library.

| cell | what it is | function | drive |
|---|---|---|---|
| jw_fireamp_2 | fire amplifier, two inverters | X = A | 2 |
| jw_fireamp_4 | fire amplifier, two inverters | X = A | 4 |
| jw_mux2_1 | 2:1 mux with a buffered output | X = S ? A1 : A0 | 1 |
| jw_mux2_2 | 2:1 mux with a buffered output | X = S ? A1 : A0 | 2 |
| jw_tbuf_2 | three-state bus driver | Z = A while EN is HI, else Z floats | 2 |
| jw_tiehi | tie HI | H = 1 | |
| jw_tielo | tie LO | L = 0 | |

Drive 2 and drive 4 have the output devices of the kit's sg13g2_buf_2 and sg13g2_buf_4.

## Fire amplifiers

A stage's fire pin may carry 5 fF: one fire amplifier and its wire, or two latches. You put
jw_fireamp_2 or jw_fireamp_4 on a fire that drives a bank of latches. The amplifier adds two gate
delays to the fire, as the firePrime of the Nine/One handout's section CHOOSING FIRE SIGNALS. So it
lengthens the forward latency into its stage by two gates and shortens the one out of it by two.

| pin | direction | function |
|---|---|---|
| A | input | a stage's fire |
| X | output | the amplified fire |

## Muxes

| pin | direction | function |
|---|---|---|
| A0 | input | data while S is LO |
| A1 | input | data while S is HI |
| S | input | select |
| X | output | the selected input, buffered |

Inside, S drives an inverter for s_bar. Two clocked inverters drive x_bar: A0's while S is LO and
A1's while S is HI. The output inverter drives X.

A mux gives you an XOR. Put one operand on S, the other on A0 and its complement on A1. Then
X = S ^ A0. The parity tree of the two-FIFO demonstrator computes the parity of four bits this way,
with two XOR ranks and a final inverter. jw_inv_1 makes the complements.

## Bus driver

| pin | direction | function |
|---|---|---|
| A | input | data |
| EN | input | enable, HI to drive |
| Z | output | A while EN is HI, three-state while EN is LO |

Two inverters make a_bar and en_bar. The output is a stack of two pmos and two nmos: a_bar's
devices at Z, the enables at the rails. When EN is LO both enable devices are off and Z floats.

You put several drivers on one bus and keep exactly one enabled. In jw_demo two drivers share the
bus. One takes a select on EN, the other the select through jw_inv_1, so one of them always drives
and never both.

## Tie cells

| cell | pin | value |
|---|---|---|
| jw_tiehi | H | HI |
| jw_tielo | L | LO |

The output comes through a device, never straight from a rail. In jw_tiehi, H is the drain of a
pmos. A diode-connected nmos starts its gate LO, and an nmos on H then holds it LO. jw_tielo is the
dual. You tie a constant input of a cell to a tie cell, not to a rail.

## Beside the kit

benches/kit_datapath.sp drives each cell and its nearest kit cell from one ramp of 60 ps, 0 to 100%,
each pair on equal loads, at tt. The delay is the mean of the rise and fall 50% delays. The muxes are
timed from A0 with S LO, the bus drivers from A while enabled. sg13g2_ebufn_2 is enabled by TE_B LO,
jw_tbuf_2 by EN HI. Areas are the cells' boundaries, the kit's from its LEF on its 3.78 um row.

| cell | kit cell | load | area | kit area | area ratio | delay | kit delay | delay ratio |
|---|---|---|---|---|---|---|---|---|
| jw_fireamp_2 | sg13g2_buf_2 | 10 fF | 8.06 um2 | 9.07 um2 | 0.89 | 73.1 ps | 77.1 ps | 0.95 |
| jw_fireamp_4 | sg13g2_buf_4 | 20 fF | 12.90 um2 | 14.52 um2 | 0.89 | 79.7 ps | 81.2 ps | 0.98 |
| jw_mux2_1 | sg13g2_mux2_1 | 5 fF | 12.90 um2 | 18.14 um2 | 0.71 | 102.1 ps | 106.9 ps | 0.96 |
| jw_mux2_2 | sg13g2_mux2_2 | 10 fF | 14.52 um2 | 19.96 um2 | 0.73 | 118.0 ps | 122.1 ps | 0.97 |
| jw_tbuf_2 | sg13g2_ebufn_2 | 10 fF | 16.13 um2 | 18.14 um2 | 0.89 | 88.3 ps | 91.3 ps | 0.97 |
| jw_tiehi | sg13g2_tiehi | | 6.45 um2 | 7.26 um2 | 0.89 | | | |
| jw_tielo | sg13g2_tielo | | 6.45 um2 | 7.26 um2 | 0.89 | | | |

Every ratio is under 1.0. The delays come from `signoff sim signoff/jetway.toml kit_datapath --corner
tt` on the extracted layouts that the commit adding these cells holds, run before that commit was
made. tests/fixtures/kit_datapath_tt.csv keeps its figures, and tests/test_kit_datapath.py finds each
kit delay within 25% of the kit's own Liberty at the same slew and load.

## Sizes and views

| cell | sites | width |
|---|---|---|
| jw_fireamp_2 | 5 | 2.40 um |
| jw_fireamp_4 | 8 | 3.84 um |
| jw_mux2_1 | 8 | 3.84 um |
| jw_mux2_2 | 9 | 4.32 um |
| jw_tbuf_2 | 10 | 4.80 um |
| jw_tiehi, jw_tielo | 4 | 1.92 um |

Each cell has its CDL, LEF, Verilog and Liberty at tt and ss. jw_tbuf_2's Verilog is a bufif1 with
specify paths from the typical Liberty. Its Liberty has the function A and three_state !EN on Z, the
arc from A and the enable and disable arcs from EN. Z's capacitance is taken with the driver off.
The tie cells have the functions 1 and 0 and no arcs. doc/characterisation.md says how the disable
time is measured. OpenSTA warns that the disable arcs lack transition tables, and that warning
stands in signoff/pending.

| at tt, from the Liberty of `make lib` on 940d849 | pin capacitance | leakage |
|---|---|---|
| jw_fireamp_2 | A 2.94 fF | 166.8 pW |
| jw_fireamp_4 | A 3.98 fF | 310.2 pW |
| jw_mux2_1 | A0 2.47, A1 2.47, S 5.16 fF | 213.9 pW |
| jw_mux2_2 | A0 2.47, A1 2.47, S 5.16 fF | 271.9 pW |
| jw_tbuf_2 | A 2.89, EN 4.34, Z 5.02 fF | 198.0 pW |
| jw_tiehi | | 17.5 pW |
| jw_tielo | | 27.2 pW |

jw_fireamp_4's A takes 3.98 fF of the 5 fF that a stage's fire pin may carry, which leaves about
1 fF for the fire wire.
