# snmdl

snmdl is a cell generator and library of CMOS multidrain logic (MDL) for IHP SG13G2, written in Magic Tcl. An MDL stage is a current injector on its input node and one driver whose drain is split into several outputs, so open drains tied on one input give a WIRE-AND for free. The library is meant for the ratioed, fast carry and select paths of an optical-link chip, next to the kit's own standard cells on the 1.2 V core supply. The plan holds MDL row cells and pitch-matched slices, CML cells with their bias and a termination, and a 4-bit lookahead carry generator built from the slices.

This release has six cells, listed in tcl/library.tcl. Every other part of the plan is listed in signoff/pending with its reason.

| cell | ports | function |
|---|---|---|
| `pn_inv1` | A, VBP, Y, VDD, VSS | Y = !A, PN MDL inverter with one drain, the unit receiver of NMOS open drains |
| `pn_inv4` | A, VBP, Y0 to Y3, VDD, VSS | Yk = !A, PN MDL inverter with four drains |
| `nn_buf` | A, VBN, Y0, Y1, VDD, VSS | Yk = !A, NN stage from NP outputs to PN inputs |
| `pn_aoi22` | A, B, C, D, VBP, Y, VDD, VSS | Y = !(A&B \| C&D), PN WIRE-AND of two NMOS stacks |
| `np_oai22` | A, B, C, D, VBN, Y, VDD, VSS | Y = !((A\|B)&(C\|D)), NP WIRE-OR of two PMOS stacks, its Y on an `nn_buf` input |
| `inj_bias` | VBP, VBN, VDD, VSS | bias of the PMOS (VBP) and NMOS (VBN) injectors of one row region |

All are row cells on the kit's CoreSite (3.78 um rows, 0.48 um sites) with the kit's rails, wells and ties, so they abut sg13g2_stdcell in any order and flip. doc/design.md describes them.

## Getting started

You need the tools on this machine's PATH (Magic, ngspice, KLayout's Python module, tclsh with tcltest) and the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk). From a fresh clone:

```
make cells    # links the kit's Magic tech files here, then builds every cell into build/
make char     # Liberty at tt and ss and the Verilog models with delays, into build/lib and build/char
make ci       # builds, characterises, runs the tests and the recheck, runs signoff whole and prints signoff/pending
```

`make cells` writes build/mag, build/gds, build/cdl, build/lef and build/verilog for every cell of tcl/library.tcl. `make views` copies the rebuilt LEF, Liberty and Verilog models over the committed files in lef/, lib/ and cells/. A single variant is drawn from Magic:

```
magic -dnull -noconsole -T ihp-sg13g2 -rcfile snmdl.tcl
% snmdl::cell pn_inv -drains 4 -ratio 4
% snmdl::cell pn_inv -drains 2 -driver_w 0.8 -injector_w 2.0
% snmdl::cell pn_aoi -stack_w 1.4
% snmdl::cell nn_buf -drains 3
% snmdl::cell np_oai -stack_w 3.0
```

A new cell of an existing family is one line in tcl/library.tcl and its hand-written CDL in cells/, beside its entries in the sign-off configurations; doc/design.md (The cell list) says what a new family and the studies take.

Five studies run outside CI:

```
make compare       # pn_inv1, pn_inv4, nn_buf, pn_aoi22 and np_oai22 against kit cells in the chain bench, doc/comparison.md
make sizing        # the pn_inv4 sizing sweep on extracted variants, doc/sizing.md
make sizing_cells  # the pn_inv1, nn_buf, pn_aoi22 and np_oai22 sweeps, doc/sizing_CELL.md
make bias          # the VBN mirror of inj_bias at eight corners, MND and the nn_buf injector sized, doc/bias.md
make path          # a flip-flop to flip-flop MDL path in OpenSTA against ngspice, the tables of doc/design.md (Characterisation)
```

Magic's `-T ihp-sg13g2` finds the technology file only in the working folder, so `make setup` (run by `make cells`) links the kit's files here. snmdl.tcl sources the kit's ihp-sg13g2.magicrc, which loads the technology from `PDK_ROOT` when `-T` did not.

## Sign-off

Sign-off is the machine's `signoff` command, which the project needs and does not ship. `make ci` runs `signoff run signoff/snmdl.toml` whole. Only a run whose last line is SIGNOFF PASS is signed off. Until every part is built the run ends SIGNOFF OPEN, with every open item on signoff/pending. `make drc`, `make lvs` and `make pex` run parts of it while working. signoff/snmdl.limits.toml is the locked specification and is never edited here.

## Layout of the repository

| folder | contents |
|---|---|
| / | Makefile, snmdl.tcl (the Magic rcfile), template.tcl (row template and its check) |
| tcl/ | tcl/library.tcl, the list of library cells and families that make, the generator, the characteriser and the tests read |
| tcl/snmdl/ | the generator: `snmdl::cell`, the cell families and their CDL templates |
| tcl/char/ | the characteriser `snmdl::char`, its job pool, the Liberty writer and reader, and the recheck of the committed Liberty |
| tcl/bench/ | plain tclsh benches and studies: the mdl_dc deck writer, the chain bench, the sizing sweep, the hand calculation, the OpenSTA path comparison, and the ngspice runner they share |
| cells/ | hand-written CDL of every library cell, and its Verilog model, written by `snmdl::cell` from the family's functions with the `specify` delays of `make char` |
| lef/ | committed LEF, equal to what `make cells` builds (`make views` copies it) |
| lib/ | committed Liberty at tt and ss (snmdl_tt.lib, snmdl_ss.lib), equal to what `make char` builds |
| benches/ | ngspice decks for `signoff` (inj_bias.sp, and mdl_dc.sp written by `make decks`) and for the review cases |
| signoff/ | sign-off configuration, the locked limits, the pending list, and study.toml (variants for `signoff extract` only) |
| tests/ | tcltest files run by tests/all.tcl, own inputs in tests/cases/, files from elsewhere (such as kit netlists) in tests/fixtures/ |
| doc/ | design notes, the sizing sweep, the kit comparison, the design review and the CI budget |

The kit cell that `np_oai22` would replace, sg13g2_o22ai_1, is not in the kit on this machine (0.3.0). doc/comparison.md therefore compares `np_oai22` with sg13g2_o21ai_1 and with `bench_o22ai`, the same function that the chain bench builds from two sg13g2_or2_1 and one sg13g2_nand2_1.
