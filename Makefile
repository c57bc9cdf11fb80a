# snmdl: make cells, then make ci

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic
MAGIC := magic -dnull -noconsole -T ihp-sg13g2 -rcfile snmdl.tcl
SIGNOFF := signoff run signoff/snmdl.toml
CELLS := $(shell tclsh tcl/library.tcl names)
ifeq ($(strip $(CELLS)),)
$(error tclsh tcl/library.tcl names gave no cells)
endif

.PHONY: setup cells views char recheck path decks drc lvs pex test ci review compare sizing sizing_cells bias clean

# Magic's -T looks in the working folder only, so link the kit's tech
# file and the files it includes here (git ignores them).
setup:
	@test -d $(MAGIC_TECH) || { echo "no kit Magic files in $(MAGIC_TECH)"; exit 1; }
	@for f in $(MAGIC_TECH)/*.tech; do ln -sf $$f .; done

cells: setup
	$(MAGIC) tcl/cells.tcl < /dev/null

# copy rebuilt LEF, Liberty and Verilog delays over the committed views
views: cells char
	for cell in $(CELLS); do cp build/lef/$$cell.lef lef/ && cp build/char/verilog/$$cell.v cells/ || exit 1; done
	cp build/lib/snmdl_tt.lib build/lib/snmdl_ss.lib lib/

# Liberty at tt and ss from the netlists that signoff extract writes, and
# the Verilog delays taken from it (build/lib, build/char/verilog)
CHAR_WORKERS ?= 2
char: cells
	signoff extract signoff/snmdl.toml $(CELLS)
	rm -rf build/char build/lib
	tclsh tcl/char/main.tcl -workers $(CHAR_WORKERS)

# fresh ngspice runs against the committed Liberty, where signoff's arcs
# check simulates another circuit
recheck:
	tclsh tcl/char/recheck.tcl -workers $(CHAR_WORKERS)

# benches/mdl_dc.sp is written from the row table in tcl/bench/mdl_dc.tcl
decks:
	tclsh tcl/bench/mdl_dc.tcl benches/mdl_dc.sp

drc:
	$(SIGNOFF) --only drc,abutment

lvs:
	$(SIGNOFF) --only lvs

pex:
	$(SIGNOFF) --only pex

test: cells char
	tclsh tests/all.tcl

ci: cells char
	tclsh tests/all.tcl
	tclsh tcl/char/recheck.tcl -workers $(CHAR_WORKERS)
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

# pn_inv1, pn_inv4 and nn_buf against sg13g2_inv_1, pn_aoi22 against
# sg13g2_a22oi_1, and np_oai22 against sg13g2_o21ai_1 and against two
# sg13g2_or2_1 into a sg13g2_nand2_1 in the chain bench, into
# doc/comparison.md. The MDL areas come from the LEF that make cells has
# just built beside the extracted layouts.
COMPARE_CELLS := pn_inv1 pn_inv4 nn_buf pn_aoi22 np_oai22 inj_bias \
	sg13g2_inv_1 sg13g2_a22oi_1 sg13g2_o21ai_1 sg13g2_or2_1 sg13g2_nand2_1
compare: cells
	signoff extract -j 2 signoff/snmdl.toml $(COMPARE_CELLS) --to build/compare/extracted --out build/compare/signoff
	tclsh tcl/bench/chain.tcl build/compare/extracted build/compare/run doc/comparison.md -lef build/lef

# a kit flip-flop into an MDL chain, in OpenSTA with the kit's and the
# committed Liberty and in ngspice
path: cells
	signoff extract signoff/snmdl.toml pn_inv1 pn_inv4 pn_aoi22 inj_bias sg13g2_dfrbp_1 --to build/path/extracted --out build/path/signoff
	tclsh tcl/bench/path.tcl build/path/extracted build/path/run

# the pn_inv4 sizing sweep on extracted variants, into doc/sizing.md
sizing: setup
	rm -rf build/sizing
	tclsh tcl/bench/sizing.tcl build/sizing doc/sizing.md

# the sweeps of tcl/bench/cell_sizing.tcl (pn_inv1, nn_buf, pn_aoi22, np_oai22), into doc/sizing_CELL.md
sizing_cells: setup
	rm -rf build/cell_sizing
	sized=$$(tclsh tcl/bench/cell_sizing.tcl cells) && test -n "$$sized" && \
	for cell in $$sized; do \
		tclsh tcl/bench/cell_sizing.tcl $$cell build/cell_sizing/$$cell doc/sizing_$$cell.md || exit 1; done

# the VBN mirror of inj_bias over eight corners, MND and the nn_buf
# injector sized on the hand CDL, into doc/bias.md
bias: cells
	signoff extract signoff/snmdl.toml inj_bias nn_buf pn_inv4 --to build/bias/extracted --out build/bias/signoff
	rm -rf build/bias/run
	tclsh tcl/bench/bias.tcl build/bias/extracted build/bias/run doc/bias.md

clean:
	rm -rf build
