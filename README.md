# jetway-stage

jetway-stage is a row library of self-timed GasP FIFO control cells for IHP SG13G2, built on 1.2 V
sg13_lv devices. The cells sit on a compact template of their own, a 3.36 um row of 0.48 um sites.
They are drawn by klayout.db Python from one rule table, placed and routed by OpenROAD, and signed
off by the installed command `signoff`.

The design of the library is the project's plan ("jetway-stage: the plan") and its design review.
The template's numbers are in doc/spec.md, which jetway/specdoc.py generates. The template study is
doc/template.md. The project's table of review findings is doc/design_review.rst.

## What is built

| cell | what it is | user guide |
|---|---|---|
| jw_inv_1 | inverter; its fanout-3 delay is the library's unit of time, FO3 | doc/template.md |
| jw_gasp64_e, jw_gasp64_f | 6/4 GasP stages; master clear sets pred EMPTY or FULL | doc/gasp64.md |
| jw_gasp91_hl, jw_gasp91_lh | 9/1 GasP stages, pred HI-is-FULL or LO-is-FULL; master clear sets pred EMPTY | doc/gasp91.md |
| jw_latch_1 | data latch, transparent while fire is HI | doc/latch.md |
| jw_fireamp_2, jw_fireamp_4 | fire amplifiers, drives 2 and 4 | doc/datapath.md |
| jw_mux2_1, jw_mux2_2 | 2:1 muxes, drives 1 and 2 | doc/datapath.md |
| jw_tbuf_2 | three-state bus driver, enable HI | doc/datapath.md |
| jw_tiehi, jw_tielo | tie cells | doc/datapath.md |
| jw_tap | well and substrate ties | doc/template.md |
| jw_fill_1, jw_fill_2, jw_fill_4 | fill of 1, 2 and 4 sites | doc/template.md |

The block jw_demo (doc/block.md) holds inverter chains, the two rings of ten 6/4 stages, a ring of
ten stages with a 9/1 pair, and the datapath of the two FIFOs. The ring benches benches/ring_full1.sp
and ring_empty1.sp run the 6/4
rings on the extracted stages, and benches/swcap.py holds the block's routed state wires to their
load (doc/gasp64.md). benches/ring91_full1.sp runs the ring with the 9/1 pair, and
benches/ring91_empty1.sp the same ring with one bubble (doc/gasp91.md). benches/kit_datapath.sp
runs the datapath cells beside their nearest kit cells (doc/datapath.md).

The rest of the plan is not built yet. The two FIFOs' control and their bench, the datasheets and
the ff corner each stand
as a row of signoff/pending with its reason. That file is the one list of what is not built or not
met. It also holds what signoff cannot do yet, such as extraction with resistance.

## Commands

Each command does its own set-up on a fresh machine. It installs the Debian packages it lacks and a
venv `.venv` with the pinned Python packages of requirements.txt.

    bash scripts/main.sh     # the main job: build every view of every cell, then signoff run
    bash scripts/test.sh     # the tests: pytest over tests/

CI runs `.ci/run`. It does the set-up, the tests, the build and the whole sign-off. It then prints
signoff/pending and the time of each stage.

## Sign-off

The project needs the tool `signoff` on PATH. It is not part of this repository. It also needs the
kit under $PDK_ROOT/ihp-sg13g2, KLayout, Magic, Netgen, ngspice, OpenROAD, Yosys and Icarus Verilog.

`signoff run signoff/jetway.toml` judges the whole library. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in
signoff/pending with its reason. SIGNOFF OPEN exits 0, and so does `bash scripts/main.sh`, so read
the last line and never the exit status alone. No release is cut while signoff/pending holds a row.

signoff/jetway.limits.toml is an equal copy of the locked specification. `signoff run` compares it
with the lock.

## Using the views

| view | files | read it for |
|---|---|---|
| technology LEF | lef/jw_tech.lef | a flow of jetway cells alone: layers, vias and SITE jw_site |
| site LEF | lef/jw_site.lef | a flow that reads the kit's technology LEF: SITE jw_site alone |
| cell LEF | cells/FAMILY/CELL.lef | placement and routing |
| Liberty | lib/jw_stage_tt.lib, lib/jw_stage_ss.lib | timing, and `signoff` |
| Liberty for synthesis | lib/jw_stage_synth_tt.lib, lib/jw_stage_synth_ss.lib | Yosys `abc`, beside the kit's Liberty |
| Verilog | cells/FAMILY/CELL.v | simulation, FIFOs of stages included |
| CDL | cells/FAMILY/CELL.cdl | LVS |

In OpenROAD, read lef/jw_tech.lef first when you use no kit cell. Beside the kit's cells, read the
kit's technology LEF, then lef/jw_site.lef, then the cell LEFs:

    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef lef/jw_site.lef
    foreach lef [glob cells/*/*.lef] { read_lef $lef }

Never read jw_tech.lef with `read_lef -tech` after the kit's technology LEF. That makes a second
technology, and the next read stops with ODB-0432. `read_lef -library lef/jw_tech.lef` also works.
It keeps the site and the vias and drops the layers.

A synthesis flow reads the Liberty for synthesis, which leaves out the stage cells. Synthesis never
places a stage, and `abc` stops on the stages' inout pins. doc/characterisation.md says more.

The stages' Verilog models drive and keep their state wires, so a FIFO of them runs in a Verilog
simulator from master clear on. By default the models' own delays give the timing. To take it from
the `specify` blocks or from SDF, compile with `iverilog -gspecify -DJW_SPECIFY`. doc/gasp64.md says
how, and how to write SDF with OpenSTA that Icarus Verilog reads.

## Layout of the repository

| path | what |
|---|---|
| jetway/rules.py | the rule table: every kit value the generators use, each with its rule name and section |
| jetway/template.py | the template, derived from the rules and checked on import |
| jetway/draw.py | klayout.db primitives in the kit's layer names |
| jetway/circuit.py | devices and nets of a cell, and the CDL and Verilog written from them |
| jetway/abstract.py | a cell's LEF, read from its built GDS |
| jetway/techlef.py | lef/jw_tech.lef, the technology LEF with SITE jw_site, and lef/jw_site.lef, the site alone |
| jetway/specdoc.py | doc/spec.md |
| jetway/strips.py | device columns and wiring helpers for the cell layouts |
| jetway/loops.py | the loop check: gates, loops and state-wire paths of a transistor netlist |
| jetway/kitlib.py | a Liberty reader: the kit's cells for the FO3 cross-check, and the project's for the Verilog delays |
| jetway/char/ | the characteriser: decks, runs and Liberty of every cell at tt and ss (doc/characterisation.md) |
| jetway/char/synthesis.py | the Liberty for synthesis, from the full Liberty |
| lib/ | the committed Liberty, jw_stage_tt.lib and jw_stage_ss.lib, and the two for synthesis |
| jetway/literals.py | the scan that keeps length literals inside the rule table and the template |
| cells/FAMILY/ | circuit.py, layout.py and the committed views (CDL, LEF, Verilog) of each cell |
| demo/block.py | jw_demo, the demonstrator block: its Verilog, CDL and floorplan numbers from its parts |
| demo/chains.py, demo/rings.py | the parts of jw_demo: inverter chains, and the two rings of 6/4 stages with a jw_latch_1 on each fire |
| flow/block.tcl | the OpenROAD flow of jw_demo: floorplan, taps, power grid, placement, routing, the fire-load check, fill |
| flow/def2gds.py | the block's GDS, from its DEF and the cells' GDS |
| jetway/spef.py | a reader of the total capacitance of each net in the block's SPEF |
| benches/ | ngspice decks that `signoff` runs on the extracted netlists |
| flow/extract_rc.tcl | Magic's extraction of one cell with resistance, for `make rc` |
| jetway/rc.py | the rewrite of Magic's netlist with resistance into the names of signoff's netlist |
| jetway/rcrings.py | `make rc`: the ring benches on the netlists with resistance, judged by the unloaded ring rows |
| signoff/ | the configuration, the locked limits and the pending list |

`make` builds every view into build/, and the block jw_demo into build/block/. `make gds-CELL`,
`cdl-CELL`, `lef-CELL` and `v-CELL` remake one view of one cell. `make lib` runs `signoff extract` on
the cells with logic and then the characteriser, which writes build/lib/jw_stage_tt.lib and
jw_stage_ss.lib and the two Liberty files for synthesis. The Verilog views take their delays from the
typical one, so `make verilog` runs `make lib` first. `make block` reads the committed Liberty in
lib/. `make loops` runs the loop check on the 6/4 stages' CDL and, where `signoff extract` has written
them, on their extracted netlists. `make rc` stands in for signoff's extraction with resistance.
It extracts the cells with logic in Magic with resistance into build/rc/ and runs the ring benches on
them at tt and ss, and tests/test_rc.py runs it. `make views` copies the built views over the committed ones. The
committed views are generated files, and signoff's rebuilt check holds them equal to a fresh build.
GDS is built, never committed.

## Times

These are the stage times that `.ci/run` printed on a clean clone of commit 61bceee, with an empty
HOME, held to two cores by `taskset -c 2,3`. The whole run took 1664 s. The limit is 60 minutes.

| stage | time |
|---|---|
| setup | 5 s |
| tests | 412 s |
| build | 5 s |
| liberty | 234 s |
| block | 6 s |
| signoff | 1000 s |
| loops | 1 s |

The tests take longest in tests/test_rc.py, which runs `make rc` with its four ring runs, in
tests/test_rings.py, which runs ring_full1 at two time steps, in tests/test_master_clear.py, and in
tests/test_flow.py, which runs the block flow on each planted case.
