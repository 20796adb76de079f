SHELL := /bin/bash
PYTHON ?= python3
CELLS := $(sort $(notdir $(patsubst %/cell.toml,%,$(wildcard cells/*/cell.toml))))
CORNERS := typ_1p20V_25C slow_1p08V_125C
STAGE := scripts/stage
DEPEND = $(PYTHON) scripts/depends
LIMITS := signoff/egret.limits.toml

# VIEWS
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/egret_site.lef
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/egret_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v) build/verilog/egret.v
TOMLS := $(CELLS:%=cells/%/cell.toml)
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
GRIDS := $(wildcard $(CELLS:%=cells/%/grid.toml))

.DELETE_ON_ERROR:
.PHONY: all func gds lef extract lib verilog block block-flow block-kit converge sizing kit-adder grid compare hardening hardening-kit cell test pytest signoff release-views clean
all: gds lef extract lib verilog

gds: $(GDS) build/stamps/flat
lef: $(LEF)
extract: $(NETLISTS) build/stamps/kit-extract
lib: $(LIBERTY)
verilog: $(VERILOG)

func:
	$(PYTHON) -m func.check

# PYTHON MODULES OF EACH VIEW
# Each recipe lists the project modules its generator imports in build/deps/ before it runs. A view whose
# list is missing has an empty rule as prerequisite, so it is made again rather than taken as current.
DEPS := $(CELLS:%=build/deps/gds-%.d) build/deps/flat.d build/deps/lef.d build/deps/lib.d build/deps/verilog.d
include $(wildcard $(DEPS))
$(DEPS):

# MISSING INPUTS
rules/rule_table.csv signoff/egret.toml signoff/kit.toml $(LIMITS):
	@echo "make: $@ is missing" >&2; exit 1

cells/%/cell.toml:
	@echo "make: $@ is missing" >&2; exit 1

# LAYOUTS
.SECONDEXPANSION:
$(GDS): build/gds/%.gds: cells/$$*/$$*.py cells/$$*/cell.toml rules/rule_table.csv build/deps/gds-$$*.d
	$(DEPEND) build/deps/gds-$*.d cells/$*/$*.py $@
	$(PYTHON) cells/$*/$*.py $@

build/stamps/flat: $(GDS) build/deps/flat.d
	$(DEPEND) build/deps/flat.d egret/gds.py $@
	$(PYTHON) -m egret.gds $(GDS)
	@mkdir -p $(@D) && touch $@

$(LEF) &: $(GDS) $(TOMLS) rules/rule_table.csv build/deps/lef.d | build/stamps/flat
	$(DEPEND) build/deps/lef.d egret/lef.py $(LEF)
	$(PYTHON) -m egret.lef --out build/lef

# EXTRACTION
# signoff extract reads the layouts, the schematics and the configuration with its limits, and no LEF.
# One run takes all cells in about the time that three runs of one cell take.
$(NETLISTS) &: $(GDS) $(SCHEMATICS) signoff/egret.toml $(LIMITS) | build/stamps/flat
	signoff extract signoff/egret.toml $(CELLS)

# The kit cells are extracted too: the hardening benches check their figures against these netlists.
build/stamps/kit-extract: signoff/kit.toml
	signoff extract signoff/kit.toml --to build/kit/extracted
	@mkdir -p $(@D) && touch $@

# CHARACTERISATION
$(LIBERTY) &: $(NETLISTS) $(GDS) $(TOMLS) $(GRIDS) $(LIMITS) cells/budget.csv build/deps/lib.d
	$(DEPEND) build/deps/lib.d egret/characterise.py $(LIBERTY)
	$(PYTHON) -m egret.characterise --out build/lib

$(VERILOG) &: $(LIBERTY) $(TOMLS) $(LIMITS) build/deps/verilog.d
	$(DEPEND) build/deps/verilog.d egret/verilog.py $(VERILOG)
	$(PYTHON) -m egret.verilog --out build/verilog

# The routed block: generated, simulated exhaustively, then placed and routed by ORFS on a platform
# of our cells made in build/platform, and compared with the generated netlist.
BLOCK := egret_gray8
ORFS = cd $(1)/flow && TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/$(2) EGRET_BUILD=$(CURDIR)/build
block: gds lef lib
	$(MAKE) --no-print-directory block-flow

# The flow alone, on the views already built.
block-flow:
	@test -n "$(FLOW_HOME)" || { echo "make: FLOW_HOME is not set; the block needs OpenROAD-flow-scripts" >&2; exit 1; }
	$(PYTHON) block/gen_block.py build/block/$(BLOCK).v
	$(PYTHON) block/simulate.py build/block/$(BLOCK).v
	$(PYTHON) block/make_platform.py build/platform
	rm -rf build/block/flow && mkdir -p build/block/flow
	$(call ORFS,build/block,config.mk)
	cp build/block/flow/results/ihp-sg13g2/$(BLOCK)/base/6_final.odb build/block/$(BLOCK).odb
	cp build/block/flow/results/ihp-sg13g2/$(BLOCK)/base/6_final.gds build/block/$(BLOCK).gds
	openroad -python -exit block/routed_netlist.py build/block/$(BLOCK).odb build/block/routed.json
	$(PYTHON) block/compare_routed.py build/block/routed.json

# A study, outside CI: the same block on the kit's cells and platform, each FA_1 as the kit's gate-level
# full adder of egret.kit_adder, and reports/block.md.
block-kit: block
	$(PYTHON) block/gen_block.py --kit build/block_kit/$(BLOCK).v
	$(PYTHON) block/simulate.py build/block_kit/$(BLOCK).v
	rm -rf build/block_kit/flow && mkdir -p build/block_kit/flow
	$(call ORFS,build/block_kit,kit.mk)
	$(PYTHON) block/report.py --run "make block-kit" build/block/flow build/block_kit/flow reports/block.md

# A study, outside CI: it writes cells/NAME/grid.toml and reports/grid.md.
grid: extract
	$(PYTHON) -m egret.grid

# A study, outside CI: the converged reference (steps four times finer, windows twice as long) and
# reports/convergence.md, every shipped table against it. It compares the committed lib/.
converge: extract
	$(PYTHON) -m egret.characterise --reference --no-budget --out build/converge/lib --work build/converge/work
	$(PYTHON) -m egret.converge --run "make converge"

# A study, outside CI: FA_1's sizes on its schematic against sg13g2_xor2_1's critical charge, into
# reports/sizing_fa_1.md.
sizing: build/stamps/kit-extract
	$(PYTHON) -m egret.sizing --run "make sizing"

# A study, outside CI: the kit's gate-level full adder from Yosys and ABC, into reports/kit_adder.md.
kit-adder:
	$(PYTHON) -m egret.kit_adder --run "make kit-adder"

# A study, outside CI: the kit's own cells characterised on our bench beside ours, in
# reports/kit_comparison.md, and FA_1 beside the kit's gate-level adder (kit_adder) with the critical charge
# of both. KIT_CELLS=NAME... narrows it to some kit cells of signoff/kit.toml or kit_adder.
COMPARE_RUN = make compare$(if $(KIT_CELLS), KIT_CELLS='$(KIT_CELLS)')
compare: lib build/stamps/kit-extract
	$(PYTHON) -m egret.compare prepare $(KIT_CELLS)
	$(PYTHON) -m egret.characterise --root build/kit --limits signoff/egret.limits.toml --library kit --no-budget \
		--netlists build/kit/extracted --gds build/kit/gds --out build/kit/lib --work build/kit/characterise
	$(PYTHON) -m egret.compare qcrit --run "$(COMPARE_RUN)" $(KIT_CELLS)
	$(PYTHON) -m egret.compare report --run "$(COMPARE_RUN)" $(KIT_CELLS)

# A study, outside CI: the critical charge of the kit counterparts, into reports/hardening_kit.toml.
hardening-kit: extract
	$(PYTHON) -m egret.compare prepare
	$(PYTHON) -m egret.hardening kit --run "make hardening-kit"

# A study, outside CI: every net of our cells and the spacing of their drains, into reports/hardening.md.
hardening: extract
	$(PYTHON) -m egret.hardening report --run "make hardening"

cell:
	@test -n "$(CELL)" || { echo "make cell CELL=NAME, one of: $(CELLS)" >&2; exit 2; }
	@test -f cells/$(CELL)/cell.toml || { echo "make: no cell $(CELL); the cells are: $(CELLS)" >&2; exit 2; }
	$(PYTHON) cells/$(CELL)/$(CELL).py build/gds/$(CELL).gds
	$(PYTHON) -m egret.lef --out build/lef $(CELL)
	signoff extract signoff/egret.toml $(CELL)

release-views: lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/egret_*.lib lib/
	for c in $(CELLS); do cp build/verilog/$$c.v cells/$$c/$$c.v; done
	cp build/verilog/egret.v verilog/egret.v

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/egret.toml

test:
	@mkdir -p build && rm -f build/stage-times.txt
	$(STAGE) "functional checker" $(MAKE) --no-print-directory func
	$(STAGE) "layouts, LEF, signoff extract" $(MAKE) --no-print-directory gds lef extract
	$(STAGE) "characterisation, 2 corners" $(MAKE) --no-print-directory lib verilog
	$(STAGE) "routed block" $(MAKE) --no-print-directory block-flow
	$(STAGE) "unit tests" $(MAKE) --no-print-directory pytest
	$(STAGE) "signoff run" $(MAKE) --no-print-directory signoff

clean:
	rm -rf build
