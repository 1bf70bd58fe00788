# jetway-stage

jetway-stage is a row library of self-timed GasP FIFO control cells for IHP SG13G2, built on 1.2 V
sg13_lv devices. It carries the latches, muxes, bus drivers, ties, taps and fill that the stages need.
The cells sit on a compact template of their own, a 3.36 um row of 0.48 um sites. They are drawn by
klayout.db Python from one rule table, placed and routed by OpenROAD, and signed off by the installed
command `signoff`.

The design of the library is the project's plan ("jetway-stage: the plan") and its design review.
The template's numbers are in doc/spec.md, which jetway/specdoc.py generates. The template study is
doc/template.md. The project's table of review findings is doc/design_review.rst.

## Commands

Each command does its own set-up on a fresh machine. It installs the Debian packages it lacks and a
venv `.venv` with the pinned Python packages of requirements.txt.

    bash scripts/main.sh     # the main job: build every view of every cell, then signoff run
    bash scripts/test.sh     # the tests: pytest over tests/

CI runs `.ci/run`. It does the set-up, the tests, the build and the whole sign-off. It then prints
signoff/pending and the time of each stage.

## Sign-off

The project needs the tool `signoff` on PATH. It is not part of this repository. It also needs the
kit under $PDK_ROOT/ihp-sg13g2, KLayout, Magic, Netgen, ngspice and OpenROAD.

`signoff run signoff/jetway.toml` judges the whole library. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in
signoff/pending with its reason. That file is the one list of what is not met yet, and no release is
cut while it holds a row.

signoff/jetway.limits.toml is an equal copy of the locked specification. `signoff run` compares it
with the lock.

## Layout of the repository

| path | what |
|---|---|
| jetway/rules.py | the rule table: every kit value the generators use, each with its rule name and section |
| jetway/template.py | the template, derived from the rules and checked on import |
| jetway/draw.py | klayout.db primitives in the kit's layer names |
| jetway/circuit.py | devices and nets of a cell, and the CDL and Verilog written from them |
| jetway/abstract.py | a cell's LEF, read from its built GDS |
| jetway/techlef.py | lef/jw_tech.lef, the technology LEF with SITE jw_site |
| jetway/specdoc.py | doc/spec.md |
| jetway/strips.py | device columns and wiring helpers for the cell layouts |
| jetway/loops.py | the loop check: gates, loops and state-wire paths of a transistor netlist |
| jetway/kitlib.py | a Liberty reader: the kit's cells for the FO3 cross-check, and the project's for the Verilog delays |
| jetway/char/ | the characteriser: decks, runs and Liberty of every cell at tt and ss (doc/characterisation.md) |
| lib/ | the committed Liberty, jw_stage_tt.lib and jw_stage_ss.lib |
| jetway/literals.py | the scan that keeps length literals inside the rule table and the template |
| cells/FAMILY/ | circuit.py, layout.py and the committed views (CDL, LEF, Verilog) of each cell |
| demo/block.py | jw_demo, the demonstrator block: its Verilog, CDL and floorplan numbers from its parts |
| demo/chains.py, demo/rings.py | the parts of jw_demo: inverter chains, and the two rings of 6/4 stages with a jw_latch_1 on each fire |
| flow/block.tcl | the OpenROAD flow of jw_demo: floorplan, taps, power grid, placement, routing, fill |
| flow/def2gds.py | the block's GDS, from its DEF and the cells' GDS |
| benches/ | ngspice decks that `signoff` runs on the extracted netlists |
| signoff/ | the configuration, the locked limits and the pending list |

`make` builds every view into build/, and the block jw_demo into build/block/. `make gds-CELL`, `cdl-CELL`, `lef-CELL` and `v-CELL` remake one
view of one cell. `make lib` runs `signoff extract` on the cells with logic and then the
characteriser, which writes build/lib/jw_stage_tt.lib and jw_stage_ss.lib. The Verilog views take
their delays from the typical one, so `make verilog` runs `make lib` first. `make loops` runs the loop check on the 6/4 stages' CDL and, where `signoff extract`
has written them, on their extracted netlists. `make views` copies the built views over the committed ones. The committed views
are generated files, and signoff's rebuilt check holds them equal to a fresh build. GDS is built,
never committed.

## Times

These are the stage times that `.ci/run` printed on a clean clone of commit cfb7123, with an empty
HOME, held to two cores by `taskset -c 0,1`. The whole run took 304 s. The limit is 60 minutes.

| stage | time |
|---|---|
| setup | 12 s |
| tests | 59 s |
| build | 5 s |
| liberty | 136 s |
| block | 10 s |
| signoff | 81 s |
| loops | 1 s |
