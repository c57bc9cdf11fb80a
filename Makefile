# snmdl: make cells, then make ci

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
MAGIC := magic -dnull -noconsole -T ihp-sg13g2 -rcfile snmdl.tcl
SIGNOFF := signoff run signoff/snmdl.toml

.PHONY: setup cells views drc lvs pex test ci review clean

# Magic's -T looks in the working folder only, so link the kit's tech
# file and the files it includes here (git ignores them).
setup:
	@test -d $(MAGIC_TECH) || { echo "no kit Magic files in $(MAGIC_TECH)"; exit 1; }
	@for f in $(MAGIC_TECH)/*.tech; do ln -sf $$f .; done

cells: setup
	$(MAGIC) tcl/cells.tcl < /dev/null

# copy rebuilt LEF over the committed views
views: cells
	cp build/lef/pn_inv4.lef build/lef/inj_bias.lef lef/

drc:
	$(SIGNOFF) --only drc,abutment

lvs:
	$(SIGNOFF) --only lvs

pex:
	$(SIGNOFF) --only pex

test: cells
	tclsh tests/all.tcl

ci: cells
	tclsh tests/all.tcl
	$(SIGNOFF)
	@echo "---- signoff/pending"
	@cat signoff/pending

# schematic runs of the cases in doc/design.md
REVIEW_DECKS := case1 case2 case3
review:
	mkdir -p build/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
	cd build/review && for deck in $(REVIEW_DECKS); do \
		PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/review/$$deck.sp > $$deck.out || exit 1; \
		grep -E '^[a-z_0-9]+ += ' $$deck.out; done

clean:
	rm -rf build
