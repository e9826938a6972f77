# palm-phase
CONFIG := signoff/palm_phase.toml
SHELL := /bin/bash
BENCHES := $(shell sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p}' $(CONFIG))
CORNERS := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' signoff/palm_phase.limits.toml)
BUILD := build

.PHONY: sim test unit signoff errterms bench pending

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
