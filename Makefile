SHELL := /bin/bash
PYTHON ?= python3
CELLS := $(sort $(notdir $(patsubst %/cell.toml,%,$(wildcard cells/*/cell.toml))))
CORNERS := typ_1p20V_25C slow_1p08V_125C
GDS := $(CELLS:%=build/gds/%.gds)
STAGE := scripts/stage

.PHONY: all func gds lef extract lib verilog block block-flow block-kit converge grid compare hardening hardening-kit cell test pytest signoff release-views clean
all: gds lef extract lib verilog

func:
	$(PYTHON) -m func.check

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.py cells/$$*/cell.toml egret/template.py egret/exclusive.py egret/cell.py egret/rules.py rules/rule_table.csv
	$(PYTHON) cells/$*/$*.py $@

# A missing input would make make drop the pattern rule and keep a stale GDS.
rules/rule_table.csv egret/template.py egret/exclusive.py egret/cell.py egret/rules.py:
	@echo "make: $@ is missing" >&2; exit 1

cells/%/cell.toml:
	@echo "make: $@ is missing" >&2; exit 1

gds: $(GDS)
	$(PYTHON) -m egret.gds $(GDS)

lef: gds
	$(PYTHON) -m egret.lef --out build/lef

# The kit cells are extracted too: the hardening benches check their figures against these netlists.
extract: gds lef
	signoff extract signoff/egret.toml
	signoff extract signoff/kit.toml --to build/kit/extracted

lib: extract
	$(PYTHON) -m egret.characterise --out build/lib

verilog: lib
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

# A study, outside CI: the same block on the kit's cells and platform, and reports/block.md.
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

# A study, outside CI: the kit's own cells characterised on our bench beside ours, in
# reports/kit_comparison.md. KIT_CELLS=NAME... narrows it to some kit cells of signoff/kit.toml.
compare: lib
	$(PYTHON) -m egret.compare prepare $(KIT_CELLS)
	$(PYTHON) -m egret.characterise --root build/kit --limits signoff/egret.limits.toml --library kit --no-budget \
		--netlists build/kit/extracted --gds build/kit/gds --out build/kit/lib --work build/kit/characterise
	$(PYTHON) -m egret.compare report --run "make compare$(if $(KIT_CELLS), KIT_CELLS='$(KIT_CELLS)')" $(KIT_CELLS)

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
