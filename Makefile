# palm-phase
CONFIG := signoff/palm_phase.toml
SHELL := /bin/bash
BENCHES := $(shell sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p}' $(CONFIG))
CORNERS := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' signoff/palm_phase.limits.toml)
BUILD := build

.PHONY: sim test unit signoff errterms bench pending rules

# main job: the whole cell at tt
sim:
	signoff sim $(CONFIG) tune thd idd --corner tt

# own tests, the pending list, then sign-off
test: unit pending signoff

unit:
	tclsh tests/run.tcl

signoff:
	@mkdir -p $(BUILD)
	signoff run $(CONFIG) | tee $(BUILD)/signoff.log; \
	status=$${PIPESTATUS[0]}; tail -n 1 $(BUILD)/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# gain-error terms against the whole cell, at one corner
C ?= tt
SIMS := build/signoff/palm_phase.sim
errterms:
	@echo " $(CORNERS) " | grep -q " $(C) " || { echo "make errterms: no corner '$(C)'; corners: $(CORNERS)"; exit 2; }
	signoff sim $(CONFIG) cccii --corner $(C) --out $(SIMS).cccii
	signoff sim $(CONFIG) f0 --corner $(C) --samples 0 --out $(SIMS).f0
	signoff sim $(CONFIG) ac --corner $(C) --out $(SIMS).ac
	tclsh scripts/errterms.tcl $(foreach b,cccii f0 ac,$(SIMS).$(b)/spec/$(b)/$(C)/run.log)

# one bench at one corner
bench:
	@test -n "$(B)" || { echo "make bench: give B=NAME, one of: $(BENCHES)"; exit 2; }
	@echo " $(BENCHES) " | grep -q " $(B) " || { echo "make bench: no bench '$(B)'; benches: $(BENCHES)"; exit 2; }
	@echo " $(CORNERS) " | grep -q " $(C) " || { echo "make bench: no corner '$(C)'; corners: $(CORNERS)"; exit 2; }
	signoff sim $(CONFIG) $(B) --corner $(C)

# GDS of the drawn cells, from their layout scripts
LAYOUTS := cpair cccii_pair opamp
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
.PHONY: layout layout-png

layout: $(LAYOUTS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.py layout/draw.py
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "make layout: no IHP SG13G2 kit under PDK_ROOT '$(PDK_ROOT)'"; exit 2; }
	@rm -f $@
	$(KLAYOUT) -r $<
	@test -s $@ || { echo "make layout: $< wrote no $@"; exit 1; }

# pictures of the drawn cells, committed as doc/NAME.png
layout-png: $(LAYOUTS:%=doc/%.png)

doc/%.png: $(BUILD)/gds/%.gds layout/png.py
	$(KLAYOUT) -rd cell=$* -r layout/png.py

# own layout rules (LU.b, wide-metal spacing) on every drawn cell
rules:
	@test -n "$(PYTHON_EXE)" || { echo "make rules: PYTHON_EXE is not set (a Python with the klayout module)"; exit 2; }
	@test -n "$(wildcard $(BUILD)/gds/*.gds)" || { echo "make rules: no GDS in $(BUILD)/gds, run make layout first"; exit 2; }
	$(PYTHON_EXE) layout/rules.py $(wildcard $(BUILD)/gds/*.gds)

# block benches at the crossing corners, outside CI
.PHONY: crossings
crossings:
	rm -rf $(BUILD)/crossings
	tclsh scripts/crossings.tcl list | xargs -P 2 -L 1 tclsh scripts/crossings.tcl run
	tclsh scripts/crossings.tcl report

# starting guesses of every node from operating points at the three corners
NODESET_CORNERS := tt slow_cold fast_hot
.PHONY: nodesets
nodesets:
	$(foreach c,$(NODESET_CORNERS),signoff sim signoff/nodes.toml nodes --corner $(c) --out $(BUILD)/nodes.$(c) &&) true
	tclsh scripts/nodesets.tcl benches/nodesets.inc benches/fixture.inc $(foreach c,$(NODESET_CORNERS),$(BUILD)/nodes.$(c)/spec/nodes/$(c)/run.log)
