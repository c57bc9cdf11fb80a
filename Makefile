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

# schematic runs behind doc/design.md: the review cases at tt, the pn_inv
# sizing sweep at tt, ss and sf
REVIEW_DECKS := case1 case2 case3
SIZING_CORNERS := "tt typ 1.2 25" "ss wcs 1.08 125" "sf typ 1.2 25" "sf wcs 1.08 125"
review:
	mkdir -p build/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
	cd build/review && for deck in $(REVIEW_DECKS); do \
		PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/review/$$deck.sp > $$deck.out || exit 1; \
		grep -E '^[a-z_0-9]+ += ' $$deck.out; done
	cd build/review && for corner in $(SIZING_CORNERS); do \
		set -- $$corner; \
		printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerRES.lib res_%s\n.param vdd=%s\n.temp %s\n' $$1 $$2 $$3 $$4 > corner.sp; \
		echo "sizing at $$corner"; \
		PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/review/sizing.sp > sizing.out || exit 1; \
		grep -E '^(vl_mv|rail_gap|unit_current)' sizing.out; done

clean:
	rm -rf build
