Design review findings
======================

This table lists each finding of "jetway-stage: design review of the plan", of the second review
of the plan's state-wire cases, of the review of that change and of the review of the work for plan
steps 6 to 10. The rows U1 to U7 are faults found by trying the library as a new user would. The
rows V1 to V5 come from the review of the repairs to the ring benches. For
each one you find the part it touches and the test or run that shows it mended. A finding whose
part is not built yet says so, with the plan step that builds it, and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 30 22 40

   * - finding
     - case
     - part
     - shown mended by
   * - B1
     - a fault rebuilds the whole library
     - Makefile, [[fault]] builds
     - The Makefile has one target a view a cell (gds-CELL, cdl-CELL, lef-CELL, v-CELL). The fault
       gasp64_pred_loop_short builds with `make cdl-jw_gasp64_e` alone, and gasp91_drain_open with
       `make gds-jw_gasp91_hl cdl-jw_gasp91_hl`. `signoff run` passes faults with both.
   * - B2
     - characterisation eats CI
     - jetway/char
     - jetway/char/grids.py states every grid in one place and refuses one of more than 5 slews or 5
       loads. The bisection of a constraint refuses more than 8 steps. One deck holds every point of
       an arc. The characteriser prints its ngspice CPU time for each corner against the limit of 10
       CPU-minutes for both corners, and doc/characterisation.md gives the time of a CI run.
   * - B3
     - two configurations judge the central cells twice
     - signoff/jetway.toml
     - There is one configuration, signoff/jetway.toml, and it lists every cell drawn.
   * - B4
     - a block listed as a cell
     - signoff/jetway.toml
     - jw_demo is the configuration's [routed] block and no [[cell]]. `signoff run` passes routed on
       it.
   * - B5
     - the short row costs area
     - doc/template.md
     - jw_inv_1's area stands beside sg13g2_inv_1's in the template study. The other cells' datasheets
       are not built yet (plan step 10).
   * - L1
     - the block's row starts have no tap
     - flow/block.tcl
     - The flow calls tapcell with half the 36 um spacing and jw_tap as end cap. It stops when a row
       lacks a tap at an end or two taps lie more than 36 um apart. The routed block passes the kit's
       DRC, latch-up rules included, in `signoff run`.
   * - L2
     - a Via1 on track 1 or 7 breaks M1.b
     - jetway/template.py, jetway/techlef.py
     - The template check proves the Via1 pad on track 1 and on the top track against the 0.24 um
       rails. tests/test_template.py holds the rail at its limit and one step past it, and the turned
       pad that the technology LEF leaves out.
   * - L3
     - the drain-pair fault is not sure to stall the ring
     - benches/ring91_empty1.sp, [[fault]]
     - The fault gasp91_drain_open cuts jw_gasp91_hl's drain pair from VSS in its circuit and its
       layout. Its [[fault]] entry fails on spec:ring91_empty1_runs, and `signoff run` on commit
       e45c165 caught it with 0 laps at tt and at ss. `.ci/run` runs it in its `signoff run`.
   * - L4
     - the twoFIFOs bus is driven from both sides
     - demo/twofifo.py
     - Two jw_tbuf_2 drive the bus. One takes the select on EN, the other the select through
       jw_inv_1, and jw_tiehi holds the select. tests/test_twofifo.py settles the datapath's logic and
       finds exactly one driver enabled, and no other net with two drivers. The control of the two
       FIFOs is not built yet (plan step 9).
   * - L5
     - the keeper test flips at its own limit
     - jetway/template.py, jetway/loops.py
     - jetway.template.is_keeper is the one comparison, W/L <= limit, and the loop check calls it.
       tests/test_template.py holds W/L exactly 0.5 as a keeper and one step past as logic.
       tests/test_loops.py holds a keeper at the limit, one step past it (the loop becomes shorter and
       the check fails), and a keeper stack with only one long device.
   * - O1
     - the GasP Liberty model cannot pass logic or arcs
     - cells/gasp64, jetway/char
     - In both 6/4 forms mc is the third input of the NOR, so fire = pred & !succ & !mc holds when
       pred and succ are held by sources. The Verilog gives fire as the one function and pred and succ
       as inout pins. The Liberty gives fire as the one output with a function, and pred and succ as
       inout pins with no function, their capacitance taken with the stage's drivers off.
       `signoff run` passes logic, liberty and arcs for both stages at tt and ss.
   * - O2
     - a block listed as a cell fails logic
     - signoff/jetway.toml
     - As B4. The block is never listed as a cell.
   * - O3
     - a Via1 on track 1 or 7 breaks M1.b
     - jetway/template.py
     - As L2. The rails are 0.24 um wide, as this finding suggests.
   * - O4
     - the drain-pair fault voids the ring91 bench
     - benches, may_fail
     - The ring91 benches read their latencies and widths inside `if laps > 1`, so a stalled ring
       prints fo3_ps, laps = 0 and clear_fires, and no measure fails. Under the drain-pair fault the
       run is judged, not voided: row ring91_empty1_runs fails with 0 laps.
   * - O5
     - the twoFIFOs does not use every row cell
     - demo/twofifo.py
     - demo/twofifo.py names each place of the datapath cells: the fire amplifiers on fire[2] and
       fire[3], jw_mux2_1 in the first XOR rank, jw_mux2_2 in the second, jw_tielo on d[1], jw_tiehi
       on the bus select. tests/test_twofifo.py finds every cell of the library in jw_demo, taps and
       fill from the flow.
   * - C1
     - Unequal state-wire loads lose or duplicate a word. A stage whose fill device P cannot move a
       long succ wire past half supply within the fire pulse loses the word to its keeper, and with
       the loads swapped it sends the word twice.
     - cells/gasp64, ring benches, swcap
     - benches/ring_full1.sp and ring_empty1.sp run with 10 fF on one state wire at tt and ss. The
       rows ring_full1_loaded_* and ring_empty1_loaded_* pass in the `signoff run` of commit 0690cb0,
       each ring keeping 4 laps or more, and swcap holds the routed block's state wires to 4.80 fF at
       most, under the 10 fF that the rows simulate.
   * - C2
     - The end wires of a FIFO have only one keeper, so a pausing sink or source lets leakage move
       the wire and a word is lost or added.
     - twofifo bench, datasheets
     - The plan requires the source and the sink to keep their end wires, and every stage datasheet to
       say so. The locked rows twofifo_a_words and twofifo_b_words count words lost or added after a
       pause of at least 1 us at each end. Not built yet (plan steps 9 and 10).
   * - C3
     - Master clear empties pred in both 9/1 forms, so ring91_empty1 starts with two bubbles and a
       bubble lost at start-up goes unseen.
     - ring91_empty1 bench
     - The bench ties both 9/1 mc pins LO, holds their pred wires FULL until just before mc falls, and
       takes a jw_gasp64_e as the one empty stage. Each state wire starts opposite to its clear or
       its hold, so a switch that does not hold leaves a wrong count. In `signoff run` on commit
       e45c165 the ring keeps running at tt and ss, and row ring91_empty1_runs passes.
   * - R1
     - swcap cannot run as a command bench on the block
     - swcap
     - benches/swcap.py names both stage cells, simulates their pred and succ pins from the extracted
       netlists, reads the routed wires from the block's SPEF and says no_corners. Row
       block_state_wire_load passes. tests/test_swcap.py holds a wire just past 10 fF, two wires in
       both orders and each garbled input.
   * - R2
     - jw_gasp91_lh fires through the clear if the empty 6/4 stage follows it
     - ring91 deck generator
     - The generator refuses that placement, tested in tests/test_rings91.py, and also a one-bubble
       ring that has no switches. Row ring91_empty1_clear_quiet holds the 9/1 fire pulses during
       clear to 0, and it passes at tt and ss in `signoff run` on commit e45c165.
   * - R3
     - the 9/1 wires are never simulated under the 10 fF they may carry
     - cells/gasp91, ring91 benches
     - The locked rows ring91_full1_loaded_runs and ring91_empty1_loaded_runs load each of the three
       wires that touch the 9/1 pair in turn, at tt and ss. In `signoff run` on commit e45c165 both
       rings keep running with 6 laps or more on every wire (doc/gasp91.md, Results). Their drain
       pairs take succ on the device nearest pred.
   * - R4
     - a lap time taken from one interval misses a twin token
     - ring benches
     - The ring benches take the lap time as the span of the second half's pulses over their count
       less one. tests/test_rings.py shows a twin pulse halving it.
   * - W1
     - resistance extraction breaks the loop check
     - jetway/loops.py
     - The loop check joins the resistor-connected pieces of a net and refuses a resistor between two
       nets, with cases in tests/test_loops.py. signoff cannot yet extract the logic cells with
       resistance, so no real rc netlist is checked, a 'tool:' row of signoff/pending.
   * - W2
     - the twofifo bench can pass the CI budget
     - twofifo bench
     - Not built yet (plan step 9).
   * - W3
     - datasheets read a report that a clean build has not made
     - datasheets
     - Not built yet (plan step 10).
   * - W4
     - the kit comparison defined delay two ways
     - kit comparison
     - Not built yet (plan step 10).
   * - W5
     - two of the four stage forms would have no loop spread or pulse width
     - ring benches
     - Each ring deck prints the gate delays, spread and fire width of both 6/4 forms under their own
       names. The 9/1 forms come with their benches (plan step 7).
   * - U1
     - the stages' Verilog drives neither state wire, so a ring of them sits at z and x
     - jetway/circuit.py, jetway/char/specify.py
     - Each 6/4 model drives its state wires at pull strength and keeps them at weak strength, with
       delays from the typical Liberty. tests/test_models.py runs both rings of jw_demo in Icarus
       Verilog and finds one token, or one bubble, passing every stage in turn for six laps. The
       sign-off's logic check passes on the models.
   * - U2
     - Yosys's abc stops on the stages' inout pins
     - jetway/char/synthesis.py
     - lib/jw_stage_synth_tt.lib and jw_stage_synth_ss.lib leave the stage cells out.
       tests/test_synthesis.py maps an inverter chain with each beside the kit's Liberty.
   * - U3
     - a fire in jw_demo drives a latch and a buffer, 5.7 fF over its 5 fF limit
     - demo/rings.py, flow/block.tcl
     - Each fire drives its latch alone. The flow reads the Liberty, extracts the routed wires and
       stops on any max_capacitance violator. tests/test_flow.py plants one latch and a buffer, and
       two latches and a buffer, on a fire and sees the flow stop.
   * - U4
     - the loop check refuses legal SPICE and passes a gate with no path to a rail
     - jetway/loops.py
     - The reader takes names in any case, inline comments and continuations as ngspice does. A gate
       output without a path to both rails, or with a device of the wrong kind on one, fails with
       the device's line. tests/test_loops.py holds each case. A D turned into a pmos in the empty
       form still passes, a listed miss.
   * - U5
     - jw_tech.lef cannot join the kit's technology LEF
     - jetway/techlef.py
     - lef/jw_site.lef holds SITE jw_site alone. tests/test_site_lef.py reads the kit's technology
       LEF, the site LEF and every cell LEF in OpenROAD.
   * - U6
     - the README claims cells that are not built and hides the verdict
     - README.md
     - The README lists what is built and what signoff/pending holds, and says that the last line of
       `signoff run` is the verdict.
   * - U7
     - a mux data input's Liberty capacitance is its deselected charge, two thirds of its selected one
     - jetway/char/characterise.py
     - An input of a cell without inouts takes the mean over the other inputs' states.
       tests/test_mux_capacitance.py holds both muxes' A0 and A1, selected and deselected, within 1.35
       of the Liberty at tt and ss.
   * - V1
     - a strength-only change on pred restarts Icarus Verilog's path to fire, so with `-gspecify`
       the forward latency is 1.67 times the silicon's
     - jetway/circuit.py, jetway/char/specify.py
     - The paths from pred and succ are edge-sensitive. tests/test_models.py lets a pull-strength
       fill go of pred 100 ps after it rose, and sees fire rise one pred arc after pred in both
       modes. The same bench on the earlier model gave fire 100 ps late with `-gspecify`.
   * - V2
     - delays in the specify block alone stall both rings without `-gspecify`
     - jetway/circuit.py
     - The body keeps its delays unless `JW_SPECIFY` is defined. tests/test_models.py runs both rings
       in the body's mode, with `-gspecify`, and with `-gspecify -DJW_SPECIFY`, and finds one token
       or one bubble in order in each.
   * - V3
     - at the Liberty's heavier arc point the model's forward latency is 10.3% long
     - jetway/char/grids.py, jetway/char/specify.py
     - The stage's arcs are taken at a ring stage's slews and its one latch. tests/test_models.py
       holds the forward and reverse latency a stage within 10% of the ring benches at tt, in each
       mode.
   * - V4
     - OpenSTA's default SDF annotates nothing in Icarus Verilog, and says nothing
     - doc/gasp64.md, tests/test_models.py
     - The test writes SDF with `write_sdf -include_typ`, shows that doubled arcs lengthen the lap
       by more than 40%, and holds the latency within 10% of the ring benches. It refuses any
       annotator message but the two kinds that doc/gasp64.md names.
   * - V5
     - Magic's resistance netlist has another port order and other net names than signoff's
     - flow/extract_rc.tcl, jetway/rc.py, jetway/rcrings.py
     - jetway/rc.py writes each netlist in the port order and inner names of signoff's capacitance
       netlist, with NET__ pieces. tests/test_rc.py runs the ring benches on the four logic cells
       extracted with resistance at tt and ss and fails on a missed unloaded ring row.
