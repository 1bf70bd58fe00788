# Build of the jetway views

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,$(if $(PYTHON_EXE),$(PYTHON_EXE),python3))
export PYTHONHASHSEED = 0
CELLS := $(shell $(PYTHON) -m jetway.build cells)
LOGIC_CELLS := $(shell $(PYTHON) -m jetway.build logic)
CORNERS := tt ss

.PHONY: all gds cdl lef verilog tech spec benches lib extract rc block views test signoff clean
all: gds cdl lef lib verilog tech spec benches block

gds: $(addprefix gds-,$(CELLS))
cdl: $(addprefix cdl-,$(CELLS))
lef: $(addprefix lef-,$(CELLS))
verilog: $(addprefix v-,$(CELLS))

gds-%:
	$(PYTHON) -m jetway.build gds $*
cdl-%:
	$(PYTHON) -m jetway.build cdl $*
lef-%: gds-%
	$(PYTHON) -m jetway.build lef $*
v-%: lib
	$(PYTHON) -m jetway.build v $*

# extracted netlists of the cells with logic, then Liberty at each corner from them
extract: $(addprefix gds-,$(LOGIC_CELLS))
	signoff extract signoff/jetway.toml $(LOGIC_CELLS)

# the unloaded ring rows on the logic cells extracted with resistance, a stand-in until signoff
# extracts them so
rc: $(addprefix gds-,$(LOGIC_CELLS)) $(addprefix cdl-,$(LOGIC_CELLS)) extract
	$(PYTHON) -m jetway.rcrings build/rc

lib: extract
	$(PYTHON) -m jetway.char $(CORNERS)
	$(PYTHON) -m jetway.char.synthesis $(CORNERS)

tech:
	$(PYTHON) -m jetway.techlef build/tech/jw_tech.lef build/tech/jw_site.lef

spec:
	mkdir -p build/doc
	$(PYTHON) -m jetway.specdoc build/doc/spec.md

# the ring benches, from the same description as jw_demo's rings
benches:
	$(PYTHON) -m demo.rings build/benches

# place and route jw_demo
block: gds lef tech
	$(PYTHON) -m demo.block build/demo
	mkdir -p build/block
	openroad -exit -no_init -no_splash -log build/block/jw_demo.log flow/block.tcl
	$(PYTHON) -m flow.def2gds build/block/jw_demo.def build/block/jw_demo.gds

# the loop check on the stages' CDL, and on their extracted netlists once signoff extract wrote them
STAGE_CELLS := jw_gasp64_e jw_gasp64_f jw_gasp91_hl jw_gasp91_lh
.PHONY: loops
loops: $(addprefix cdl-,$(STAGE_CELLS))
	@echo "loops: CDL $(addprefix build/cdl/,$(addsuffix .cdl,$(STAGE_CELLS)))"
	@echo "loops: extracted $(or $(wildcard build/extracted/jw_gasp*.spice),none (signoff extract has not written build/extracted/jw_gasp*.spice))"
	$(PYTHON) -m jetway.loops $(addprefix build/cdl/,$(addsuffix .cdl,$(STAGE_CELLS))) $(wildcard build/extracted/jw_gasp*.spice)

views: all
	$(PYTHON) -m jetway.views

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/jetway.toml

clean:
	rm -rf build
