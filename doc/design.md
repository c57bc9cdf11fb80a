# snmdl design

## Row template

Every row cell sits on the kit's CoreSite: 3.78 um high (nine 0.42 um Metal1 tracks) and a whole number of 0.48 um sites wide. We copied the row values from the kit's LEF and from the layers of sg13g2_inv_1 and sg13g2_tielo in its GDS, so an MDL cell abuts a kit cell in any order and flip. template.tcl holds them in one dict, and `snmdl::template::check` reads a finished cell's GDS and lists every departure.

| value | setting |
|---|---|
| Metal1 rails | 0.44 um, centred on y = 0 (VSS) and y = 3.78 um (VDD), full width |
| ties | substrate tie Activ from -0.15 to 0.15 um under VSS, NWell tie from 3.63 to 3.93 um under VDD, full width, one contact a site |
| NWell | from y = 1.75 um to 0.39 um above the row, 0.24 um past each side |
| pSD | the tie strip (-0.18 to 0.18 um) and the PMOS strip (1.76 to 3.60 um), 0.07 um past each side |
| device rows | NMOS Activ from 0.37 to 1.44 um, PMOS Activ from 2.06 to 3.42 um |

Magic draws no implant of its own for these strips, and this Magic (8.3.629) loses mask hints, so the generator adds the pSD strips and the EXTBlock over rppd to the GDS after Magic writes it (`snmdl::finish_gds`, which also sets every date in the file to a fixed one). The GDS is therefore the layout of record. The .mag in build/mag lacks those layers and is kept only for looking at the cell in Magic.

## The cell list

tcl/library.tcl lists the library cells, each with its family and options, and the families, each with the file under tcl/snmdl that draws it. `make cells` (tcl/cells.tcl), the Makefile's `char` and `views` targets (`tclsh tcl/library.tcl names`), `snmdl::char`, the mdl_dc rows and the tests all read it. What a cell is beyond its name comes from its family's `views` procedure: the ports in schematic order with their kinds (`pin`, `nin`, `nout`, `pout`, `bias`, `bias_out`, `power`, `ground`), the function of each output in Liberty's syntax, and the input levels that turn the weakest pull path on. The Verilog model is written from those functions, and the CDL from the family's hand-written template in tcl/snmdl/templates, whose `@EACH` lines repeat once a drain and `@FOR` lines once an item of a list that the views give (the folded stacks of `pn_aoi22` and `np_oai22`).

A new cell of an existing family takes one line in tcl/library.tcl and a hand-written cells/CELL.cdl. A new family adds its procedures in tcl/snmdl and its CDL template, four files in all. The sign-off configurations are written by hand beside them: the cell's name and its `[[cell]]` entry with the fixture in signoff/snmdl.toml, and its name in signoff/study.toml, which tests/library.test holds against tcl/library.tcl. `make views` and `make decks` write the committed LEF, Liberty, Verilog and benches/mdl_dc.sp. The studies take an entry of their own where they are wanted: a sizing sweep in tcl/bench/cell_sizing.tcl and a chain setup in tcl/bench/chain.tcl.

## pn_inv4

A PN MDL stage is a PMOS injector on the input and one NMOS driver whose drain is split. In `pn_inv4` the injector (1.0/0.25 um, gate on VBP) sits at the left in the PMOS row with a vertical gate, its source column on VDD and its drain column on A. A wider injector is folded into more fingers of at most 1.20 um each, with the gates joined by a poly bar under the Activ that ends in the VBP contact at the cell's left edge. The driver gate is one straight poly line along x in the NMOS row. Four active fingers cross it, split by field oxide under the gate too, and merge below it into one source strip on VSS. Magic therefore extracts four parallel devices with a shared gate and source, as the hand-written cells/pn_inv4.cdl lists them. Each drain has its own Metal1 strip from the drain contacts up to y = 3.2 um, which is also its pin.

| port | kind | pin |
|---|---|---|
| A | `pin` input, injector inside | Metal1 bar over the A poly contact, joined to the injector's drain column |
| VBP | injector bias input | Metal1 strip over the VBP poly contact at the left edge |
| Y0 to Y3 | `nout` open drains | vertical Metal1 strips, one a drain |
| VDD, VSS | supply | the rails |

The cell is 5.76 um (12 sites) by 3.78 um. Each driver drain is 0.65/0.13 um, so R' = (W/L of one drain)/(W/L of the injector) is 1.25. `snmdl::cell pn_inv` draws any variant with 1 to 8 drains. The driver width is set with `-driver_w` or, as R', with `-ratio` (the width is then R' times the injector's W/L times the driver length, rounded to the 5 nm grid), and the injector with `-injector_w` and `-injector_l`. An injector width must split into equal fingers on the grid. tests/generator.test builds a grid of these options, from the smallest accepted driver and injector to a 12 um injector and 8 drains, and runs the kit's KLayout DRC decks on all of them.

## pn_inv1

`pn_inv1` is `pn_inv` with one drain, and its drain is named Y. It is drawn like `pn_inv4` with a single driver finger, 2.88 um (6 sites) wide, and it is the unit receiver of every NMOS open drain: the load stage of mdl_dc, the receiver in every characterisation fixture and the C_rcv of the load index. Its A pin holds 2.38 fF at tt, less than any other input of its kind, so every legal net lies on the load grid (Characterisation, Loads). A `pn_inv1` with its drain left open is the exit load of a net that leaves for CMOS.

## inj_bias

`inj_bias` sets VBP and VBN for one row region of MDL cells. An rppd resistor (0.5 by 3.75 um) pulls a reference current through a diode-connected PMOS of 2.0/0.25 um, twice a unit injector at the injector's length, so a unit injector carries about half the reference. A 1.0/0.25 um PMOS on VBP (MPM), one unit injector, mirrors the unit current into a diode-connected NMOS (MND) for VBN, drawn as four separate fingers of 0.6/0.2 um. VBP carries a PMOS capacitor to VDD (2.0/0.55 um) and VBN an NMOS capacitor to VSS (5.45/0.32 um under the resistor), so both start at their off level (VBP at VDD, VBN at ground) and keep injectors off until the reference settles. The generator takes `-injector_w`, `-injector_l` and `-resistor_l`, so the mirror follows the injector it serves.

MND is sized so that MPM stays saturated. MPM's gate drive is that of a unit injector, about 0.59 V above threshold at tt, so PSP puts its saturation voltage at 0.47 V (0.50 V at sf_hot), and VBN must stay about that far below VDD. The first MND, a single 0.3/0.13 um device, needed 0.85 to 0.94 V of gate drive and left MPM 0.23 to 0.38 V, so MPM ran in triode and the NMOS injector carried 46.8 against 58.1 uA at tt and 27.4 against 37.9 uA at ss (DR28). The drain voltages of the two injectors were not the cause, as these notes once said: with MPM saturated the NMOS injector carries more than MND, because it sits at VDD and MND at VBN. MND's fingers are as narrow as those of the `nn_buf` injector, because a narrow finger carries less current than its share of one wide device, by an amount that moves with the corner. Three 0.6/0.2 um fingers against one 1.8/0.2 um device at V_GS = 0.57 V and V_DS = 1.2 V carried 12% less at tt, 14% less in the ss models at 125 C and 24% less in the ss models at -40 C (one operating-point run, not kept as a script). A first MND drawn as one 2.0/0.2 um strip, against a folded 1.8/0.2 um injector, gave 85.7 to 94.6% of the unit current over the five gated corners and 75.7% at ss_cold (one run of `make bias` on the working tree before commit 7c42b2d). `make bias` (tcl/bench/bias.tcl, doc/bias.md) sizes MND on the hand CDL at eight corners. At L = 0.13 um four fingers leave MPM 7 mV short of saturation at the worst gated corner, while at 0.2 um, where the same width needs less gate drive, four fingers are the fewest whose saturation margin (V_SD less PSP's vdss) stays positive at every corner and, over 30 mismatch samples at sf_hot, at the mean less three standard deviations. The generator draws MND at that size whatever `-injector_w` and `-injector_l` are, which plan:generator:bias_length names.

The resistor lies along x in the PMOS strip, inside the NWell, so its third terminal is VDD. MND's fingers lie side by side under one gate in the NMOS half, below MPM and the PMOS capacitor, and a Metal1 riser joins their drain row to MPM's drain. The cell is 12.0 um (25 sites) wide. `signoff`'s lvs does not compare resistor bodies, so tests/bias.test reads the drawn rppd body from the GDS, as the kit's LVS deck finds it, and compares its width and length with cells/inj_bias.cdl.

The bench benches/inj_bias.sp reads the unit current as the current into a `pn_inv4` input held at ground, and the NMOS unit current (unit_current_n_ua) as the current that an `nn_buf` input held at VDD draws, with the bias fed by a 1 ns supply ramp. It prints the NMOS current in % of the PMOS one as unit_current_n_pct, which the row inj_bias_nmos_current of signoff/snmdl.toml holds within 90 to 110% at tt and ss, and its settling time is the later of the two currents. `make bias` at commit 8dd91a2 gave, on the extracted cells (doc/bias.md):

| corner | PMOS unit current (uA) | NMOS unit current (uA) | NMOS/PMOS (%) | VBN (V) | V_SD of MPM less vdss (mV) |
|---|---|---|---|---|---|
| tt | 58.1 | 57.8 | 99.4 | 0.569 | 161 |
| ss | 37.9 | 37.6 | 99.4 | 0.543 | 85 |
| sf_hot | 49.7 | 48.0 | 96.5 | 0.541 | 43 |
| ff_cold | 87.6 | 87.2 | 99.5 | 0.578 | 236 |
| fs_cold | 72.3 | 72.7 | 100.6 | 0.588 | 264 |

At ff_hot, ss_cold and sf_cold (ff at 1.32 V and 125 C, ss and sf at 1.08 V and -40 C), which gate nothing, the NMOS current is 102.6, 94.4 and 92.4% of the PMOS one and MPM stays saturated by at least 68 mV. A hand figure checks the saturation voltage at tt: the square law's V_SG - |V_T| is 617 mV with V_T fitted to the extracted injector, against PSP's 470 mV, which velocity saturation brings lower. On the extracted netlists (`make sizing`, doc/sizing.md) it gives 58.1 uA at tt, 37.9 uA at ss, 49.7 uA at sf_hot and 87.6 uA at ff_cold (ff, 1.32 V, -40 C), inside the locked 20 to 100 uA window with about 12% to spare at the fast corner. The unit current depends only weakly on the resistor, because most of the supply drops across the diode: 3.25 um gave 61.3 uA at tt and 92.9 uA at ff_cold, 4.0 um gave 56.6 and 85.2 uA (one run of benches/inj_bias.sp on extracted variants with tcl/bench/spice.tcl, not kept as a script).

## nn_buf

`nn_buf` is the NN stage, the way from an NP output to PN inputs. Everything sits in the NMOS half of the row. The injector on A is an NMOS of 2.04/0.2 um with its gate on VBN, drawn as three fingers of 0.68 um, close to the 0.6 um fingers of MND in `inj_bias`. It is narrower in all than MND's 2.4 um, because at V_DS = VDD it carries more than MND at VBN. `make bias` swept drawn and extracted variants from 1.86 to 2.22 um and took the width whose current over tt, ss, sf_hot, ff_cold and fs_cold is centred nearest the PMOS unit current: 96.5 to 100.6% of it (57.8 uA at tt). It stands at the left with vertical gates, its source columns on VSS and its drain columns up to the A bar. The driver is the same multidrain driver as in `pn_inv4` (snmdl::draw::multidrain, shared by both families), here with two drains of 0.65/0.13 um. The NWell half holds only the template's well and tie.

| port | kind | pin |
|---|---|---|
| A | `nin` input, NMOS injector inside | Metal1 bar above the injector, joined to its drain and to the driver gate |
| VBN | injector bias input | Metal1 strip over the VBN poly contact, from the bar's level up to y = 3.2 um |
| Y0, Y1 | `nout` open drains | vertical Metal1 strips, one a drain |
| VDD, VSS | supply | the rails |

The cell is 4.80 um (10 sites) wide. The injector that DR28 needs took it from 3.36 um (12.70 um2) to 4.80 um (18.14 um2), and its drains put 1.5 fF more on A (4.41 against 2.89 fF at tt). `snmdl::cell nn_buf` takes `-drains` (1 to 8), `-driver_w`, `-driver_l`, `-injector_w` and `-injector_l`. An injector is folded into fingers of at most 0.79 um, which keeps its gate bar and contacts under the NWell. Its unit load is a PN input, so the fixture and mdl_dc put a `pn_inv1` input on each drain.

## pn_aoi22

`pn_aoi22` is the PN WIRE-AND gate, Y = !(A&B | C&D): two NMOS stacks tied on Y, and a PMOS injector of 1.0/0.25 um on each input. A stacked device must be about twice as wide as one `pn_inv4` drain, and an NMOS device with a vertical gate can be at most 0.96 um wide in this row (its Activ lies between pSD.j's 0.30 um from the tie's pSD and NW.d's 0.31 um from the NWell). A stack of two horizontal gates with a contacted diffusion at each end does not fit the NMOS half either. Each stacked device is therefore folded into parallel fingers, and each finger of A is in series with a finger of B that shares its diffusion, so every finger pair has a middle node of its own. The NMOS row runs VSS B n A Y A n B VSS for the first stack and mirrored for the second, the A and C fingers meet around the Y columns under a poly pad, and the B and D fingers rise to a higher poly bar. The injectors stand in the order B A and C D under a VBP poly bar along the top of the PMOS row, and each input runs on Metal1 from its gate contact to its injector's drain.

| port | kind | pin |
|---|---|---|
| A, B, C, D | `pin` inputs, injector inside | horizontal Metal1 strips from the gate contacts to the injector drains |
| VBP | injector bias input | Metal1 strip over the VBP poly contact at the left edge |
| Y | `nout` open drain | Metal1 strip that ties the Y columns |
| VDD, VSS | supply | the rails |

With the library's 1.2 um stacked devices (two fingers of 0.6 um each) the cell is 4.32 um (9 sites) wide, set by the injector row. The hand-written cells/pn_aoi22.cdl lists the four injectors and the eight NMOS fingers with their middle nodes as drawn, and the CDL template writes the same lines for any `-stack_w` (tests/aoi.test compares the two for the library cell). `-stack_w` from 0.3 to 4 um always draws: a width whose 5 nm units do not split evenly goes into fingers that differ by one grid step. The two stacks are alike, and mdl_dc gave the same rail gap to five digits with A and B on, with C and D on, and with three inputs high (at tt and sf_hot, on the 1.2 um variant that `make sizing_cells` extracted just before commit 8b035cd, run with snmdl::mdl_dc::run and the row's inputs changed, not kept as a script). The weakest path of the row is therefore one stack on (A and B high, C and D low).

## np_oai22

`np_oai22` is the NP WIRE-OR gate, Y = !((A|B)&(C|D)): two PMOS stacks tied on Y, each of which pulls Y up while both of its inputs are low, and an NMOS injector on each input that pulls the input down when no driver holds it high. It is the dual of `pn_aoi22`, and the generator draws it from the same floor plan, mirrored about the middle of the row with every device type swapped (`snmdl::draw::mirror`, used by `snmdl::np::oai_draw`). The stacks lie in the NWell half as folded PMOS fingers, VDD B n A Y A n B VDD for the first stack and mirrored for the second, each finger pair with a middle node of its own. The injectors are those of `nn_buf` (2.04/0.2 um, three fingers of 0.68 um), so that every NMOS-injected input carries the same current, and they stand in the NMOS half in the order B A and C D under a VBN poly bar that runs along the VSS rail. The row frame and the rail pins are drawn without the mirror.

| port | kind | pin |
|---|---|---|
| A, B, C, D | `nin` inputs, NMOS injector inside | horizontal Metal1 strips from the gate contacts to the injector drains |
| VBN | injector bias input | Metal1 strip over the VBN poly contact at the left edge |
| Y | `pout` open drain | Metal1 strip that ties the Y columns |
| VDD, VSS | supply | the rails |

A PMOS finger may reach down to y = 2.10 um, 0.31 um inside the NWell and 0.30 um inside the pSD strip (pSD.i), and the gate pads above the injectors leave room for fingers of up to 1.10 um. The library's 2.7 um stacked devices are therefore three fingers of 0.9 um each. The hand-written cells/np_oai22.cdl lists the four injectors and the twelve PMOS fingers with their middle nodes, and the template writes the same lines for any `-stack_w` from 0.3 to 6 um (tests/np.test). The cell is 8.64 um (18 sites) wide, 32.66 um2, twice the area of `pn_aoi22`. The four injectors set the width: every stack width of the sweep below, from 2.2 to 3.6 um, gives the same cell.

A PMOS driver that holds V_H near VDD against an NMOS injector must be wide. The MDL paper (Section II) asks for a ratio near 0.1 at such a node where a PN node does with about 1, and finds NP gates about twice as slow as PN gates because of the large PMOS drivers. Here each stacked PMOS is 2.7 um against 1.2 um for each NMOS of `pn_aoi22`, from the sizing sweep below. The cost shows in capacitance rather than area: each input drives 2.7 um of PMOS gate (5.6 to 7.0 fF at tt, against 3.4 to 3.9 fF for `pn_aoi22`), and Y carries the drains of both stacks. Y falls only on its receiver's injector current, so that edge is the slow one (Against the kit).

The unit load of a PMOS open drain is an `nn_buf` input (DR17). The fixture of signoff/snmdl.toml puts one on Y, biased from the fixture's `inj_bias` on the cell's own VBN, and the drains of that `nn_buf` land on `pn_inv1` inputs, so that its Miller charge counts as in a block. C_rcv of a PMOS open drain is the Liberty capacitance of `nn_buf` A.

## The DC gate

The `mdl_dc` bench (benches/mdl_dc.sp, written by tcl/bench/mdl_dc.tcl from a table with one row a cell) holds every MDL cell to the paper's design rule, V_L below the next stage's threshold, and to the rail gap. For each row it builds the cell with the inputs that turn its weakest pull-down path on, loads every output with one unit load stage as the characterisation fixture does, and feeds the row's own `inj_bias` and the loads from a supply of their own. The worst output gives V_L (V_H for the PMOS open drain of `np_oai22`, whose weakest pull-up path is one stack on, A and B low with C and D high). A second copy of the load stage has its input swept and its output on a reference injector drawn as a plain 1.0/0.25 um device line, and V_M is where its transfer curve crosses V_out = V_in. Because the reference is not a library cell, V_M stays put when the library's injector changes, which is what lets F2 fail the gate (DR2). The unit load and the V_M stage are `pn_inv1` for NMOS open drains and `nn_buf` for PMOS open drains. The V_M stage of `nn_buf` drives the same reference injector from its first drain, since both load stages have NMOS drivers.

| figure | meaning |
|---|---|
| CELL_margin_mv | V_M - V_L (V_H - V_M for P-type outputs), worst output |
| CELL_rail_gap_pct | V_L in % of VDD (VDD - V_H for P-type outputs), worst output |
| CELL_ion_ua | I_on, the DC current into the outputs in the ZERO state, summed over the outputs |

The margins and rail gaps of `pn_inv1`, `pn_inv4`, `nn_buf`, `pn_aoi22` and `np_oai22` are locked rows, judged by `signoff run` at tt and ss. The rows come from tcl/library.tcl and each cell's views, and every output is loaded, as the fixture loads it (DR8). The run fails, rather than printing a margin, when the load stage never pulls its output below half the supply or its transfer curve does not cross V_out = V_in.

A hand calculation checks V_L and I_on at one point. tcl/bench/handcalc.tcl fits the square law to the extracted devices of `pn_inv4`: the injector in saturation (V_SG from 0.7 to 1.1 V) and one drain in triode (V_DS of 50 mV, V_GS from 0.8 to 1.2 V). With V_SG = VDD - VBP the injector current is (k_p/2)(V_SG - V_Tp)^2, and V_L solves k_n((VDD - V_Tn)V_L - V_L^2/2) = I. tests/handcalc.test holds both figures within 25% of mdl_dc at tt. `tclsh tcl/bench/handcalc.tcl build/handcalc/run_tt tt build/handcalc/extracted`, on netlists from `signoff extract`, gave:

| corner | V_Tp, k_p | V_Tn, k_n | VBP | V_L hand / ngspice | I_on hand / ngspice |
|---|---|---|---|---|---|
| tt | 0.358 V, 304 uA/V^2 | 0.541 V, 1366 uA/V^2 | 0.225 V | 67.8 / 69.1 mV | 231.5 / 231.2 uA |
| ss | 0.338 V, 225 uA/V^2 | 0.533 V, 1037 uA/V^2 | 0.164 V | 71.1 / 71.7 mV | 150.9 / 150.6 uA |

The fits are taken near the operating point, so the agreement is close. VBP is the simulated one, so the comparison checks the driver and injector arithmetic of the bench, not the bias.

## Sizing

The library exists for speed, so every MDL cell takes the smallest ratio that meets the rail gap rule. The rise of a PN net is the injector's current into the next input, whose gate width grows with the ratio, so a wider driver slows the rise for a lower V_L. The fall hardly moves with the ratio, because the driver only wins against the next injector once its input is near the top of its swing. The injector current is the other knob, and the locked 20 to 100 uA window at every corner caps it at the fast corner.

`make sizing` (tcl/bench/sizing.tcl) builds each variant of `pn_inv4` beside an `inj_bias` for its injector and a `pn_inv1` with the same injector and driver. That `pn_inv1` is the unit load on every drain and the load stage that gives V_M, so the load injector is always the variant's own. All three are extracted with `signoff extract` (signoff/study.toml), and the sweep runs mdl_dc at tt, ss and sf_hot, benches/inj_bias.sp at those corners and ff_cold, and the chain bench of doc/comparison.md at tt. sf_hot is sf at 1.08 V and 125 C with the low-resistance rppd corner, because slow NMOS drivers and the highest injector current give the highest V_L. doc/sizing.md holds the whole sweep, and every `pn_inv4` figure below comes from `make sizing` at commit be415b1.

The guard for mismatch comes from 30 mismatch samples of mdl_dc at sf_hot with fixed seeds (1 to 30). The kit's mismatch models raise the mean rail gap a little as well as spread it, so the guard is the factor by which the samples' mean plus three standard deviations lies above the nominal figure. Three standard deviations of local mismatch on top of the worst global corner is the usual choice for a ratioed level, and the rail gap bound itself sits about 0.65 V below V_M, so a stage past it still switches. The first pick without a guard is the 0.60 um driver (9.43% at sf_hot). Its samples have a mean of 9.75% and a standard deviation of 0.31%, which puts the guarded bound on the nominal rail gap at 8.82%. The narrowest driver within that bound at every sizing corner is 0.65 um, with these figures:

| corner | V_L | rail gap | margin | I_on | unit current |
|---|---|---|---|---|---|
| tt | 69.1 mV | 5.75% | 710 mV | 231 uA | 58.1 uA |
| ss | 71.7 mV | 6.64% | 666 mV | 151 uA | 37.9 uA |
| sf_hot | 91.8 mV | 8.50% | 652 mV | 197 uA | 49.7 uA |

Over its 30 samples at sf_hot the rail gap reached 9.24% at most (mean 8.81%, standard deviation 0.22%, mean + 3 sigma 9.49%). In the chain bench with every drain loaded the stage takes 61.5 ps at tt, against 89.1 ps for the earlier sizing (0.5/0.13 um injector on a 6 um rppd, drivers of 1.0 um, R' = 2), and the next narrower driver (0.60 um) would gain 1.8 ps. At about the same worst rail gap the library injector and bias gave 61.5 ps (0.65 um driver, 8.50%) against 65.0 ps for the earlier injector and bias (0.55 um, 8.94%), and 73.1 ps for the library injector on an 8 um rppd (41.0 uA at tt, 0.50 um, 8.36%). Most of the gain is the higher injector current. The ff and fs corners and mismatch at ss are not part of the sizing yet, beyond the unit current at ff_cold (`plan:corners`).

### The other MDL cells

`make sizing_cells` (tcl/bench/cell_sizing.tcl) sweeps the driver width of the other MDL cells with the library's injector and bias. Each variant is built under the library cell's name beside the library's `inj_bias` and the library's receiver of its open drains, which is the unit load and the load stage: `pn_inv1` for NMOS open drains and `nn_buf` for the PMOS open drain of `np_oai22` (with the `pn_inv1` that loads the drains of that `nn_buf`). `pn_inv1` is its own unit load, so a `pn_inv1` variant is built alone with `inj_bias` and loads itself. The variants are extracted with `signoff extract signoff/study.toml` and run through their mdl_dc rows at tt, ss and sf_hot. The guard is found for each cell as it was for `pn_inv4`, from 30 mismatch samples at the guard corner of the narrowest width that meets 10% without one, and the pick is the narrowest width within the guarded bound. The pages doc/sizing_pn_inv1.md, doc/sizing_nn_buf.md, doc/sizing_pn_aoi22.md and doc/sizing_np_oai22.md hold the sweeps, with the area of each width.

A P-type output is held up by a PMOS driver, which is weakest at fs (fast NMOS, slow PMOS), so the `np_oai22` sweep adds fs_hot (fs at 1.08 V and 125 C with the low-resistance rppd corner) and takes its guard there. The rail gap of `np_oai22` is VDD - V_H, and its margin is V_H - V_M of the `nn_buf` load stage.

`nn_buf` is sized for the input that it meets in use. mdl_dc holds A at VDD, but a PMOS open drain holds A at its V_H, 7 to 8% below VDD, so the driver of `nn_buf` has less gate drive. The `nn_buf` sweep therefore also runs every width with A driven by the library's `np_oai22` (one stack on, as in its mdl_dc row) and sizes the cell by the worse of the two rail gaps, in the nominal runs and in the mismatch samples. It runs at fs_hot too, where `np_oai22` gives its lowest V_H. At the earlier 0.65 um driver the driven rail gap comes to 10.26% at sf_hot against 8.50% with A at VDD (its row in doc/sizing_nn_buf.md), so the driver went to 0.80 um. The cell keeps its 4.80 um width, and A holds 4.93 fF at tt instead of 4.41 fF. The driven figures were checked once against a hand-written deck of the same circuit (np_oai22, one `nn_buf` on Y, a second `nn_buf` with A at VDD, `pn_inv1` inputs on the drains), run on the extracted cells with tcl/bench/spice.tcl at tt, ss, sf_hot and fs_hot on the 0.65 um cell, which gave the same V_H and V_L to 0.1 mV (a script that is not kept).

The table below comes from `make sizing_cells`: `pn_inv1` and `pn_aoi22` at commit 210b491, whose pages give the same figures as at commit 7c42b2d with the area of each width added (the nominal figures are those of commit be415b1, and the mismatch samples drew other values once `inj_bias` had other devices, so the guarded bounds moved by up to 0.3 points and every cell kept its width), and `nn_buf` and `np_oai22` at commit 05dfaba. `pn_aoi22` keeps its 16.33 um2 up to 1.5 um stacks and grows to 23.59 um2 at 1.6 um.

| cell | swept | chosen | guarded bound | rail gap tt / ss / sf_hot | margin tt / ss / sf_hot | I_on tt | mean + 3 sigma at the guard corner |
|---|---|---|---|---|---|---|---|
| `pn_inv1` | driver, 0.50 to 0.80 um | 0.65 um | 8.66% | 5.75 / 6.64 / 8.50% | 710 / 666 / 652 mV | 57.8 uA | 9.72% (sf_hot) |
| `nn_buf` | driver, 0.50 to 1.00 um a drain, A at VDD and driven by `np_oai22` | 0.80 um | 8.41% | 5.19 / 6.19 / 7.75% driven (4.51 / 5.14 / 6.55% at VDD) | 725 / 682 / 673 mV | 116 uA | 8.87% (sf_hot) |
| `pn_aoi22` | each stacked device, 1.1 to 1.8 um | 1.20 um | 9.44% | 6.24 / 7.20 / 9.18% | 704 / 660 / 644 mV | 57.8 uA | 9.72% (sf_hot) |
| `np_oai22` | each stacked PMOS, 2.2 to 3.6 um | 2.70 um | 8.32% | 7.00 / 7.49 / 7.08%, 8.12% at fs_hot | 369 / 292 / 292 mV | 56.5 uA | 9.73% (fs_hot) |

`pn_inv1` gives the V_L, rail gaps and margins of `pn_inv4` to every printed digit, because each drain of either cell meets one load injector and both sweeps take V_M from a `pn_inv1` with the variant's driver. Only the mismatch samples differ, and both cells land on 0.65 um, which is how `pn_inv1` is drawn. Its I_on is that of one drain. The stacks of `pn_aoi22` each carry the one load injector on Y, so every stacked device is sized for that current (DR8), and a stack of two 1.2 um devices meets the rule where one 0.65 um device does for `pn_inv4`, inside the guard by a small step (9.18% against 9.25% at sf_hot). The next narrower width, 1.1 um, gives 10.24% without mismatch.

The stacked PMOS devices of `np_oai22` meet the rule at 2.7 um, where the first pick without a guard was 2.4 um (9.15% at fs_hot). Mismatch spreads the P-type level more than the N-type ones: the standard deviation of the rail gap over 30 samples at fs_hot was 0.63% at 2.4 um, against 0.19 to 0.31% for the N-type cells at sf_hot, so the guard takes the bound down to 8.32%. The four injectors set the cell's width, so a wider stack would cost no area, but it would put more gate on each input and more drain on Y, and both edges of an NP node run on injector current. Its margin is smaller than the N-type ones (292 mV at ss), because V_M of the `nn_buf` load stage sits at about 0.7 V and V_H only some 80 mV below VDD, and it is still far from zero.

The margins read differently in the two kinds of sweep. Where the load stage carries the variant's driver (`pn_inv4` and `pn_inv1`), V_M falls as the driver widens, and the worst margin stays between 641 and 655 mV from 0.45 to 0.80 um before it drops to 621 mV at 1.05 um. Where the load is a library cell (`nn_buf`, `pn_aoi22` and `np_oai22`), V_M stays put and the margin grows with the width. No N-type margin in the sweeps falls below 575 mV.

## Against the kit

doc/comparison.md, written by `make compare` at commit 38e4a65, measures each MDL cell in the chain bench against the kit cell it replaces, a middle stage with real input edges at tt and ss. The receivers of the NN chains and the side loads of `pn_inv4` are `pn_inv1` inputs whose own drain lands on one more `pn_inv1`, as the characterisation fixture holds its unit load. The mean stage delays compare as follows:

| MDL stage | kit stage | delay ratio, tt | delay ratio, ss | area (um2) |
|---|---|---|---|---|
| `pn_inv1`, fan-out 1 | sg13g2_inv_1, fan-out 1 | 1.44 | 1.29 | 10.89 against 5.44 |
| `pn_inv4`, every drain loaded | sg13g2_inv_1, fan-out 4 | 0.92 | 0.83 | 21.77 against 5.44 |
| `pn_inv4`, fan-out 1 | sg13g2_inv_1, fan-out 1 | 2.33 | 2.05 | 21.77 against 5.44 |
| `pn_aoi22`, fan-out 1 | sg13g2_a22oi_1, fan-out 1 | 0.84 | 0.74 | 16.33 against 10.89 |
| `np_oai22`, fan-out 1 | sg13g2_o21ai_1, fan-out 1 | 1.53 | 1.40 | 32.66 against 9.07 |
| `np_oai22`, fan-out 1 | `bench_o22ai` (two sg13g2_or2_1 into sg13g2_nand2_1), fan-out 1 | 1.00 | 0.90 | 32.66 against 25.40 |
| `nn_buf` between sg13g2_inv_1 stages | sg13g2_inv_1 in its place | 1.73 | 1.65 | 18.14 against 5.44 |

`pn_inv1` takes 37.6 ps at tt and 54.3 ps at ss, against 26.2 ps and 42.1 ps for sg13g2_inv_1, on twice its area. Its rise (29.5 ps at tt) comes close to the kit inverter's, and the fall is the slow edge (45.6 ps at tt, 74.2 ps at ss), because its driver pulls the next input down against that input's injector. While its input is low it draws one injector current, 57.8 uA at tt and 37.7 uA at ss, so its PDP at 1 GHz is 1.51 fJ against 0.22 fJ at tt. The cell is there to receive NMOS open drains, and as a plain inverter it is slower and larger than the kit's and draws static current.

`nn_buf` is slower than sg13g2_inv_1 in its place because it pulls its output down against the receiver's injector, while the kit inverter has that injector helping its rise. Its job is the interface from NP outputs to PN inputs, which needs an NMOS-injected input that no kit cell has. The injector that DR28 needs made it slower: with the NMOS current raised to the unit current (46.8 to 57.8 uA at tt) and 1.5 fF more on A, the sg13g2_inv_1 before it raises A more slowly, and the fall of `nn_buf` went from 50.8 to 64.4 ps at tt and from 90.7 to 127.4 ps at ss, the ratio from 1.63 to 1.82 at tt and from 1.51 to 1.83 at ss (pages written at commits 75ed9a8 and f90df66). The wider driver that A's real high level needs (0.80 against 0.65 um, Sizing) won part of it back: the fall takes 54.0 ps at tt and 100.4 ps at ss, and the ratio is 1.73 and 1.65. The injector holds the high level of A at 0.95 V at ss, 12% below VDD, so the 1 GHz run at ss does not count as full swing and has no power figure.

`np_oai22` takes 114.1 ps a stage at tt and 165.9 ps at ss, 1.83 times `pn_aoi22`, close to the factor of two that the MDL paper gives between NP and PN gates. Both edges of its output net run on small currents. The rise is its PMOS stack against the next input's injector, and the fall is that injector's current alone into the net, which holds the next stage's A input (6.96 fF at tt) and the drains of both stacks. Against sg13g2_o21ai_1, the only OR-AND-invert cell of the kit, it is 1.53 times as slow at tt and 1.40 times at ss on 3.6 times the area. Against the whole function built from kit cells (`bench_o22ai`, two sg13g2_or2_1 into a sg13g2_nand2_1, the kit having no sg13g2_o22ai_1) it is as fast at tt and 10% faster at ss on 1.29 times the area. Its static current is two NMOS unit currents with its input low (114 uA at tt: the injector of C, tied high, and that of the next stage while Y is high) and one with its input high (57.8 uA, C alone), which is the NMOS unit current of benches/inj_bias.sp at tt (doc/bias.md) to the printed digit. Its PDP at 1 GHz is 12.6 fJ at tt, against 0.92 fJ for sg13g2_o21ai_1 and 2.99 fJ for `bench_o22ai`. At ss the 1 GHz run does not reach full swing: the input of stage 4 stays at 0.13 V, because the fall of an NP net slows as the injector leaves saturation near ground, so there is no power figure at ss. As an OAI gate on its own `np_oai22` pays in speed, area and power. It is there for the WIRE-OR of NP nodes into `nn_buf` and the PN cells, which no kit cell provides. Every MDL cell carries static current: a PN cell one injector for every input held low, and `nn_buf` its NMOS injector while A is high.

The previous page (commit 2e3d06f) used a `pn_inv4` input with its drains open as the receiver of the NN chains and as the side load of `pn_inv4` with every drain loaded. With the lighter `pn_inv1` receiver, `nn_buf` went from 63.6 to 49.8 ps at tt (92.9 to 74.7 ps at ss) and sg13g2_inv_1 in its place from 36.4 to 30.6 ps (58.5 to 49.5 ps), so their ratio fell from 1.75 to 1.63 at tt and from 1.59 to 1.51 at ss. `pn_inv4` with every drain loaded became slightly slower, 61.5 to 62.9 ps at tt and 87.5 to 89.3 ps at ss, with a faster rise and a slower fall (83.7 to 88.2 ps at tt), and its ratio rose from 0.90 to 0.92 at tt and from 0.81 to 0.83 at ss. Why the lighter side loads slow the fall has not been looked into. Every other row is unchanged. The sizing sweep (doc/sizing.md) still loads each variant's drains with inputs of the variant itself, so its library row keeps the 61.5 ps of the previous page.

Three of the bench's figures have a second calculation beside them. The static current of `pn_inv1` with its input low lies about 0.5% below one unit injector current at both corners, 58.1 uA and 37.9 uA from benches/inj_bias.sp in doc/sizing.md. That bench holds the injector's input at ground, while the chain holds it at the low level of the driving stage, which leaves the injector a little less drain voltage. The current that the held-low C and D inputs of `pn_aoi22` draw is 116 uA at tt and 75.8 uA at ss, two unit injector currents. The power at 5 GHz activity, worked out from the 1 GHz energy a cycle, lies 1.4% above the one 5 GHz run that swings at tt (sg13g2_inv_1 at fan-out 1, 43.0 against 42.4 uW) and 15% above it at ss (34.5 against 30.1 uW). Why the gap is wider at ss has not been looked into, so the activity figures should be read to about 15%.

## pn_nand2s (planned)

`pn_nand2s` is the stacked PN gate of Fig. 7 of the MDL paper. The top device (gate A) sits between Y and the middle node YM, and the bottom device (gate B) between YM and VSS. While A is high the top device ties Y and YM together, so the two outputs are not independent. A drain wired to one output pulls the other one too, and the load on one output slows the other. We therefore need one rule for the net rule and one for characterisation.

The figures in this section come from schematic runs at tt with the study sizes: top device 1.5 um, bottom device 3 um (it carries both injector currents), l = 0.13 um, and 0.5 um injectors biased by an `inj_bias` copy. With both outputs on a unit load and A and B high, V_L is 47 mV on Y (3.9% of VDD) and 22 mV on YM, so these sizes meet the 10% rail gap at tt. The slow and sf corners were not run.

### Outputs on wired nodes

Y and YM get a port kind of their own, `nlinked`. It behaves as `nout`, with one extra condition.

| kind | meaning | legal drivers of the net |
|---|---|---|
| `nlinked` | NMOS open drain that a conducting device can tie to a partner output in the same cell | lands on exactly one `pin`, and is the only drain on that net whenever its partner is connected |

A slice may still wire Y into a WIRE-AND while YM is unconnected, or the reverse. It may never wire either output while both are connected. The slice generator refuses such a tie, and tcl/check/netrules.tcl reports it. Its tests need one net of each sort: YM wired to another drain with Y connected (reported), and Y wired with YM unconnected (accepted).

The reason is a sneak path through the top device. With A high and B low, Y must be high. When another inverter's drain X shares the YM net and turns on, it also pulls Y low through the top device. Both nets still carry exactly one injector, so the injector count alone cannot catch this, and `signoff`'s logic check never drives a cell output from outside.

| case3.sp, A high, B low | Y | YM |
|---|---|---|
| X wired to YM, X on | 103 mV (should be high) | 77 mV |
| X wired to Y, X on | 77 mV | 103 mV (should be high) |
| X wired to YM or Y, X off | 1200 mV | 1200 mV |
| X wired to YM, X on, A low | 1200 mV | 37 mV |
| X wired to Y, X on, YM unconnected | 37 mV | not read |

The last row is the correct WIRE-AND, Y = !(A&B) & !X. Note that the wrong level is a clean 103 mV (8.6% of VDD), not a midlevel, so a simulation reads it as a valid 0.

### Arcs from B

Every arc from B (rise and fall of Y and of YM) is characterised with A high and with A low, and with the other output in each legal state: unconnected, on its unit load, and on its unit load plus its max_capacitance. The table takes the slowest of these at every grid point. The slowest state changes along the grid, so one side state found at one grid point is not enough here. Y and YM carry a max_capacitance of the receiver's capacitance plus 10 fF (see the next section for how the load is counted). At about 10 fF a loaded partner costs as much as an unconnected one, so a tighter limit gains little.

The plan (snmdl architecture, Characterisation) would take these arcs at unit loads in the slowest side state only, which is far too fast. The delays below are from B at 50% to the output at 50%, with the measured output on its unit load only and a 20 ps (20% to 80%) input ramp.

| case1.sp, state of the other output | B to Y rise, A high | B to YM rise, A high | B to YM rise, A low |
|---|---|---|---|
| unit load (the plan's table) | 72.3 ps | 77.2 ps | 99.8 ps |
| unit load plus 5 fF | 97.7 ps | 102.7 ps | |
| unit load plus 10 fF | 122.2 ps | 126.7 ps | |
| unit load plus 20 fF | 169.9 ps | 172.8 ps | |
| unconnected | 124.5 ps | 132.4 ps | |

So the plan's YM table (slowest state A low, 99.8 ps) is 73% short when Y carries 20 fF, and the Y table is 135% short when YM does. The fall of Y from B goes from 23.4 ps to 40.6 ps with 20 fF on YM. Leaving the partner unconnected is no cure, because its node still has to be charged through the top device with no injector of its own. At 20 fF on YM itself the A-low state is the slowest again (354.7 ps against 317.0 ps with 20 fF on both outputs). The arcs from A were not run. The top device is off or YM is held low during them, so we expect no coupling there.

`signoff` uses one fixture for the whole cell and loads both outputs alike, so its re-simulation of the B arcs will come out faster than these tables (72 ps against 124 ps for Y at light load). These arcs therefore go on the pending list with a reason starting 'tool:', and a bench of our own that re-simulates them in the worst state stands in.

The figures in this section came from `ngspice -b case3.sp` and `ngspice -b case1.sp`, run in benches/review with ngspice-45 as its README shows.

## Characterisation

`make char` extracts every cell of tcl/library.tcl with `signoff extract` and runs `snmdl::char` (tcl/char/) in plain tclsh on those netlists at tt and ss. The cells with open drains (`pn_inv1`, `pn_inv4`, `nn_buf`, `pn_aoi22`, `np_oai22`) are characterised. `inj_bias` has no arcs, and the Liberty gives its pins, area and static power. It writes lib/snmdl_tt.lib and lib/snmdl_ss.lib and the Verilog models with their `specify` delays (into build/lib and build/char/verilog; `make views` copies them over the committed files, and signoff's `rebuilt` compares the two). One call characterises one cell at one corner:

```
tclsh
% source tcl/char/char.tcl
% snmdl::char pn_inv4 -corner tt -workers 2
```

Each cell and corner runs as a few ngspice control decks in a pool of workers (two by default, set with `-workers` or `make char CHAR_WORKERS=N`), each with its own run folder and one ngspice thread. The first deck measures the input capacitances, the second the leakage of every input state and, where an arc has more than one side state, every side state at the middle of the grid. The slowest side state of each arc is then swept over the whole 5 by 5 grid in one deck. One transient per grid point moves the input up and then down and measures every output that switches (the four drains of `pn_inv4`) on both edges, with the kit's thresholds (50% for delay, 20% and 80% for slew). The window of each edge is the input ramp plus 1.0 ns plus 0.15 ns a fF of load, and the reader refuses a point where the output has not settled well inside it. The fixed part was 0.5 ns until `np_oai22`, whose Y falls on its receiver's injector alone and needs about 1.4 ns to settle at ss at the lightest load. The longer window moved no figure of the other cells by more than 1.9%, and that in a 0.41 fJ energy (the committed Liberty files against those of one `make char` with the new window, before commit cba2008). The transient runs with gear integration, reltol 1e-4 and a 2 ps step limit.

| figure | how it is measured |
|---|---|
| delay, slew | the input is a straight ramp (slews of 10, 30, 80, 200 and 500 ps), the load index runs from C_rcv to 20 fF in four geometric steps |
| input capacitance | charge that the input's source gives over a full edge at 10 ps, over the swing, mean of both edges, with the cell's own injectors off (VBP at VDD, VBN at ground) |
| VBP and VBN capacitance | the same for a full edge on the cell's bias pin |
| leakage | DC power of the cell's supplies and input sources in each input state; cell_leakage_power is their mean. `inj_bias` has no inputs: the DC power of its supplies with VBP and VBN open, one operating point |
| internal power | energy of the cell's supplies in each edge beyond the standing current at its end, shared among the outputs that switch together |

### Loads

The net rule puts exactly one injected receiver on every connected MDL output, and OpenSTA adds that receiver's Liberty capacitance to the net. The load index of an MDL output is therefore what OpenSTA adds up on the net: the wire, every CMOS listener pin, and the receiver's pin capacitance. The unit receiver of an NMOS open drain is `pn_inv1` A, and C_rcv is its Liberty capacitance (2.38 fF at tt, 2.37 fF at ss). That of a PMOS open drain is `nn_buf` A (4.93 fF at tt, 4.86 fF at ss). The fixture holds one receiver of the output's kind on every output, so a table entry at index C is simulated as the fixture plus C - C_rcv, and the grid starts at C_rcv.

The fixture's receiver must be in the state that C_rcv describes. Its own drain lands on one more `pn_inv1` input, as in a block, so the drain swings and its Miller charge counts. The first fixture held `pn_inv4` receivers with open drains. They presented 4.39 fF against the 5.82 fF that the shift took off, so every table was 7 to 15% fast (DR27). `make recheck` now simulates each fixture receiver on its own (the cell taken out, a source driving the output at 10 ps, the receiver's own injector off) and holds its charge over the swing to C_rcv within 2%. At tt and ss every receiver of every cell gives C_rcv to four digits. tests/char.test checks the same on the `pn_inv4` fixture (char-16.1) and shows that receivers with open drains fail it (char-16.2, 1.89 fF).

C_rcv must also be the smallest injected input of its kind. A net that lands on a smaller input lies below the grid, and OpenSTA extrapolates along a line that reaches zero load at a negative delay. With `pn_inv4` A as the receiver, `nn_buf` Y0 into a `pn_aoi22` input came out 31% fast at tt (DR30). `pn_inv1` A holds 2.38 fF against 3.39 fF for `pn_aoi22` D, the smallest other input of its kind, and `nn_buf` A 4.93 fF against 5.56 fF for `np_oai22` D. `make recheck` checks this for each kind and corner (items named `lightest`).

The loaded state is the slowest that a legal net allows. An exit receiver, whose drain is left open because its net leaves for CMOS, holds 1.89 fF at tt (1.89 fF at ss) instead of 2.38 fF (DR32). By hand, the difference is the driver's gate-drain overlap and the wiring between A and Y, times the part of the Miller swing that an open drain does not make, 1 - V_L/VDD. With the per-drain terms of the hand calculation below (0.34 fF and 0.10 fF at tt) this gives 0.41 fF against the 0.49 fF simulated. The table is therefore slow on an exit net, by the exit stage of the path bench below.

The receiver's gate is no linear capacitor. It takes little charge below its threshold and most of it above, while the table adds every fF beyond C_rcv as a capacitor that charges all along the rise. A net that lands on a larger input than `pn_inv1` A is therefore slower in the table than in ngspice. With the receiver on `pn_inv4` Y0 replaced by a `pn_inv4` input whose drains land on `pn_inv1` inputs, the rise of Y0 took 52.7 ps at a 10 ps input and 32.9 ps at 80 ps (tt), where the table gives 65.1 ps and 45.0 ps at that input's 5.82 fF, 24% and 37% slow. The falls agreed within 3% (26.8 against 27.7 ps, 62.8 against 63.1 ps). This was one run of the grid deck's transient at commit 049ec67, by a script that is not kept. The tables err to the slow side here, which is the safe side for timing, and the error shrinks as wire is added. It is on signoff/pending as `plan:char:receiver_charge`. The earlier tables, with `pn_inv4` as the receiver, were 8 to 9% fast on the same net.

The plan put the shift into the fixture as a capacitor of -C_rcv on each output, which is safe only while every simulation adds at least C_rcv. `signoff`'s logic check loads each output with 2 fF, and with -5.8 fF in the fixture its run at tt aborted (timestep too small at node y2). The shift is therefore made in `snmdl::char`, and the fixture in signoff/snmdl.toml holds no negative capacitor (`snmdl::char` refuses one). `signoff`'s arcs check simulates the fixture plus C, which counts the receiver twice, so its delay and slew items fail and stand on signoff/pending with a 'tool:' reason. Looked up at C plus C_rcv instead, the tables agree with `signoff`'s own ngspice runs. For the arcs items of the `signoff run` in .ci/run on a fresh clone of commit 52152ff, each item's point looked up at its load plus C_rcv in lib/snmdl_tt.lib and lib/snmdl_ss.lib with `snmdl::liberty::lookup` (by a script that is not kept), for the items whose shifted point lies inside the grid:

| cell | items | delay, table at load + C_rcv against signoff's ngspice | slew |
|---|---|---|---|
| `pn_inv1` | 6 | within 0.2% | within 0.1% |
| `pn_inv4` | 24 | within 2.4% | within 1.1% |
| `nn_buf` | 10 | within 1.1% | within 0.6% |
| `pn_aoi22` | 26 | within 1.0%, in the slowest side state, which signoff also reports | falls within 0.3% of the slow end of the side states that signoff tries, rises 7.6 to 11.5% above the one side state that it names |
| `np_oai22` | 24 | within 0.3%, in the slowest side state | 7.8 to 18.0% above the one side state that signoff names |

The rows of `nn_buf` (0.80 um driver) and `np_oai22` come from one `signoff run` on the working tree at commit 05dfaba, looked up by the same script.

The points that lie between grid points after the shift carry the table's interpolation error, which is why `pn_inv4` agrees within 2.4% rather than the 0.34% of the earlier tables, whose shifted points fell near grid points. `signoff` judges a slew against the span of the side states it tries and names the quickest when a table lies below it, while the tables hold the side state with the slowest delay. The slews of `pn_aoi22` therefore lie above the named state once the receiver is counted once, which is the side of the span that the tables are meant to be on. The recheck below judges them against the whole span.

How much of `signoff`'s gap is the receiver's gate was tried once with the new tables. A copy of the tree at commit 049ec67 had a bare injector device line (`xmi0 Y0 VBP VDDF VDDF sg13_lv_pmos w=1.0u l=0.25u`, and one for each drain) in place of each fixture receiver of `pn_inv4`, so that nothing but the injector and C loads an output, and `signoff run --only arcs` ran on it. Its ngspice figures lay above the tables at the same index by 3.1 to 22.1% for delays and 3.9 to 20.3% for slews at both corners, apart from one delay near zero (-0.8 ps against -14.5 ps in the table at 200 ps and 2.38 fF). On the tables before DR27 was mended the same trial gave 5 to 30%. What is left is the receiver's gate, which the bare injector replaces by a linear capacitor of C_rcv.

`make recheck` (tcl/char/recheck.tcl, part of `make ci`) stands in for the failing items. It reads the committed Liberty, takes C_rcv from the receiver's pin in it, and simulates again at the quickest slew and the heaviest load and at one point between grid points (49 ps and 9.3 fF at tt), for every arc at tt and ss and in every side state in which the arc's input moves an output. As `signoff` judges its own items, a delay must lie within 5% or 2 ps of the slowest side state and a slew within the span of the side states or 5% or 2 ps past either end. Because the tables hold the side state with the slowest delay, a slew must also lie within 5% or 2 ps of that state's own slew, which catches a slew table taken in another state that the span alone would pass. The input capacitances must lie within a factor of 1.35 of the fresh figure, and each output's rise plus fall energy within the span or a factor of 1.35 of either end (energies within 0.05 fJ pass as well). The first recheck of `pn_aoi22` (one `make recheck` just before commit 8b035cd, with that commit's Liberty) simulated only the first side state and failed 48 items, with tables up to 15% slower than that state, because the tables hold the slowest one. For the arcs it shares the deck writer of `snmdl::char`, so it catches a wrong table, a wrong lookup or a stale file, not a wrong deck. At commit deb4e24 the points between grid points agreed within 0.5%. It also simulates the static power of `inj_bias`, which no `signoff` item looks at, in a deck of its own (VDD times the current that VSS returns, not the characteriser's supply terms), and holds the Liberty's cell_leakage_power within 5% of it (items `inj_bias/tt/leakage` and `inj_bias/ss/leakage`).

### One path in OpenSTA and ngspice

tcl/bench/path.tcl times one register-to-register path in OpenSTA and in ngspice. A kit flip-flop (ff0, sg13g2_dfrbp_1 with RESET_B held high) is clocked by an ideal clock with an 80 ps edge (20% to 80%), and its Q drives A of the first MDL stage. The chain is two `pn_inv4` (x1 and x2, Y0 on the path), a `pn_aoi22` (x3, A switching Y with B held high and C and D held low) and two `pn_inv1` (x4 and x5). The last net (n5) is the exit net: it lands on a `pn_inv1` whose drain is open (xe), and the D pin of a second sg13g2_dfrbp_1 (ff1) on the same clock listens on it. Every other `pn_inv4` drain lands on a `pn_inv1` whose own drain lands on one more `pn_inv1`, the state that C_rcv describes, so only the exit net holds an open-drain receiver. One `inj_bias` biases every VBP pin.

Every net that a stage drives (q, n1 to n5 and the six side nets) carries a wire of W, set with `set_load` in OpenSTA and as a capacitor in ngspice. ngspice runs on the netlists of `signoff extract`, the kit flip-flop's included. B, C and D of x3 are injected inputs, so they are held by DC sources in ngspice and by `set_case_analysis` in OpenSTA. The sources that hold C and D low take their injector current (58 uA each at tt), which no net of a design would ask of a constant. OpenSTA reads the kit's Liberty of the corner (typ 1p20V 25C at tt, slow 1p08V 125C at ss) beside lib/snmdl_tt.lib or lib/snmdl_ss.lib and reports the max path from ff0/CLK to ff1/D for each edge of Q. In ngspice the first clock edge loads a 0 into ff0, the second launches a rising Q and the third a falling Q, and the path is timed from the clock's 50% crossing to n5. Each stage is timed from its input node to its output node.

`make path` at commit 2614324 (the bench printed no changed files) ran `tclsh tcl/bench/path.tcl build/path/extracted build/path/run` in 43 s and gave, from the clock to n5:

| corner | W | Q edge | OpenSTA | ngspice | ratio |
|---|---|---|---|---|---|
| tt | 2 fF | rise | 516.6 ps | 466.3 ps | 1.108 |
| tt | 2 fF | fall | 589.0 ps | 537.7 ps | 1.095 |
| tt | 8 fF | rise | 773.8 ps | 722.7 ps | 1.071 |
| tt | 8 fF | fall | 873.5 ps | 822.9 ps | 1.061 |
| ss | 2 fF | rise | 759.5 ps | 690.3 ps | 1.100 |
| ss | 2 fF | fall | 843.2 ps | 781.9 ps | 1.078 |
| ss | 8 fF | rise | 1132.5 ps | 1067.2 ps | 1.061 |
| ss | 8 fF | fall | 1235.6 ps | 1187.2 ps | 1.041 |

OpenSTA is slow on each of these paths, by 4 to 11%. With W = 2 fF and a rising Q the path misses the 10% limit at both corners (1.108 at tt, and 1.1003 at ss, which the table rounds down), so `make path` fails. tests/path.test holds the path at W = 2 fF at each corner (path-6.3 and path-6.4), and both are listed misses. The stages, as ratios of OpenSTA to ngspice:

| Q edge | stage | cell | arc | tt, 2 fF | tt, 8 fF | ss, 2 fF | ss, 8 fF |
|---|---|---|---|---|---|---|---|
| rise | ff0 | sg13g2_dfrbp_1 | CLK rise to Q rise | 1.253 | 1.252 | 1.265 | 1.265 |
| rise | x1 | `pn_inv4` | A rise to Y0 fall | 0.988 | 0.991 | 0.981 | 0.999 |
| rise | x2 | `pn_inv4` | A fall to Y0 rise | 1.141 | 1.051 | 1.153 | 1.044 |
| rise | x3 | `pn_aoi22` | A rise to Y fall | 0.958 | 0.973 | 0.932 | 0.940 |
| rise | x4 | `pn_inv1` | A fall to Y rise | 0.984 | 1.030 | 1.000 | 1.064 |
| rise | x5 | `pn_inv1` | A rise to Y fall | 0.994 | 0.976 | 0.957 | 0.940 |
| fall | ff0 | sg13g2_dfrbp_1 | CLK rise to Q fall | 1.039 | 1.028 | 1.020 | 1.007 |
| fall | x1 | `pn_inv4` | A fall to Y0 rise | 1.228 | 1.130 | 1.270 | 1.148 |
| fall | x2 | `pn_inv4` | A rise to Y0 fall | 0.928 | 0.958 | 0.906 | 0.914 |
| fall | x3 | `pn_aoi22` | A fall to Y rise | 1.439 | 1.227 | 1.529 | 1.287 |
| fall | x4 | `pn_inv1` | A rise to Y fall | 1.108 | 1.050 | 1.051 | 0.990 |
| fall | x5 | `pn_inv1` | A fall to Y rise | 1.071 | 1.060 | 1.124 | 1.116 |

17 of the 48 stages miss the 10%. The worst is x3 with a falling A at ss and W = 2 fF, 100.0 ps in OpenSTA against 65.4 ps in ngspice. tests/path.test holds every stage at W = 2 fF at each corner (path-6.5 and path-6.6), and both are listed misses. Most figures in the causes below come from ngspice runs on edited copies of the bench's decks at W = 2 fF, which are not kept.

Taken from Q to n5, without the flip-flop, the path is within 2% with Q rising (1.008 and 1.000 at tt, 0.987 and 0.981 at ss for W = 2 and 8 fF) and 6 to 13% slow with Q falling (1.131 and 1.074 at tt, 1.119 and 1.055 at ss). These ratios were worked out from the same run's path and stage delays, OpenSTA's flip-flop stage taken as its ratio times the ngspice figure.

The flip-flop's rising Q is 25 to 27% slow, and it alone takes the path past the limit. With a plain capacitor of the same load on q in place of x1's input, ngspice gives 208.3 ps at tt and 313.1 ps at ss against 237.6 ps and 355.3 ps in the kit's Liberty, so the kit's tables are 13 to 14% slower than the kit cell as `signoff extract` draws it. The kit's schematic netlist (libs.ref/sg13g2_stdcell/spice) gives 229.7 ps and 342.9 ps, close to its tables. The rest comes from the x1 injector, which pulls q up along with Q (189.6 ps at tt). On a falling Q the injector works against the flip-flop, and the stage stays within 4%.

The x3 rise is slow because the `pn_aoi22` tables hold the slowest side state, which for A is C high and D low, while the bench holds C low. In the side-state deck of `make char` at tt, Y rises 97.3 ps after A in that state and 80.1 ps after A in the bench's state. OpenSTA also takes the slow slew of that state onto n3 (127 ps against 99 ps in ngspice at tt), which makes x4 with a rising A 11% slow at tt.

A rise into a receiver larger than `pn_inv1` is slow as well: x1 into the A pin of x2 (`pn_inv4`, 5.82 fF at tt) by 13 to 27%, and x2 into the A pin of x3 (`pn_aoi22`, 3.92 fF) by 4 to 15%. The tables take such a receiver as a `pn_inv1` plus a linear capacitor of the difference. With x2's input replaced by exactly that (a `pn_inv1` and 3.44 fF), n1 rises in 73.8 ps at tt and 90.9 ps at ss instead of 61.8 ps and 75.6 ps, against 75.8 ps and 96.1 ps in OpenSTA. A `pn_inv4` input therefore charges past 50% sooner than its Liberty capacitance suggests, probably because much of that capacitance is the Miller charge of its four drains, which comes late in the edge. A rise into a `pn_inv1` input (x4 on a rising Q) agrees within 6.4%.

The stages whose input is a rising MDL node (x3 and x5 on a rising Q, x2 on a falling Q) are 0.6 to 9.4% fast, because Liberty takes the injector-shaped rise of such a node as a straight ramp (`plan:char:mdl_waveform`). x4 on a falling Q is the exception, because of the n3 slew above. On this path's nets, where the rise comes from a `pn_inv4` drain into `pn_inv4` A (x2) or `pn_aoi22` A (x3), or from a `pn_inv1` drain into `pn_inv1` A (x5), the straight ramp costs less than the limit. On other legal nets it costs more: a `pn_inv4` whose input a `pn_inv1` drain raises and whose Y0 lands on a `pn_inv4` input is more than 10% fast at ss in runs that are not kept, and no bench of the project times such a net.

The tables of `nn_buf` take A on a straight ramp to VDD, but in use A stops short of VDD, at V_H under a PMOS open drain and at the level that a CMOS pull-up holds against the NMOS injector (0.95 V for sg13g2_inv_1 at ss, Against the kit), so the driver pulls its drains down later than the tables say: the output falls of `nn_buf` are fast in OpenSTA, and a path through `nn_buf`, a CMOS entry into `nn_buf` A most of all, can be timed faster than the circuit runs (`plan:char:nn_buf_fall`; runs that are not kept). This path holds no `nn_buf`.

The exit stage x5 is 6 to 12% slow when Y rises (7.1% and 6.0% at tt, 12.4% and 11.6% at ss) and 1 to 6% fast when Y falls. DR32 expected OpenSTA to be 8 to 13% slow on exit nets with the old tables. The rise lies in that range at ss and a little below it at tt, and the fall is fast, as the other stages with a rising MDL input are. With xe's drain on one more `pn_inv1`, Y rises in 52.4 ps at tt and 61.9 ps at ss instead of 50.8 ps and 59.7 ps, so the open drain of the exit receiver accounts for 3 to 4 points of the error, and 3.8% and 8.4% remain. OpenSTA also takes the top of the D pin's capacitance range on a max path (1.60 fF rising and 2.65 fF falling at tt, against 1.42 fF and 1.68 fF nominal).

### Input capacitance

The capacitance of an injected input is one value for both edges: its gate and junction charge over the swing at a fast edge, with the cell's own injector held off. Counted with the injector's current, the value falls with slew and turns negative (DR16). For `pn_inv4` A it is 5.82 fF at tt and 5.65 fF at ss, most of it the gate of the four 0.65 um drivers. `signoff` measures the charge over swing with the injector on and gets 1.14 to 1.46 fF at tt and 0.68 to 2.55 fF at ss, so its capacitance item fails and stands on signoff/pending as 'tool:'. The recheck and the hand calculation below stand in. The figures below are from the Liberty of commit 049ec67 and from `signoff`'s arcs items of the `signoff run` in .ci/run on a fresh clone of commit 52152ff.

| pin | tt | ss | signoff's charge over swing at ss |
|---|---|---|---|
| `pn_inv1` A | 2.38 fF | 2.37 fF | 0.74 to 2.59 fF |
| `pn_inv4` A | 5.82 fF | 5.65 fF | 0.68 to 2.55 fF |
| `nn_buf` A | 4.93 fF | 4.86 fF | 0.20 to 2.41 fF |
| `pn_aoi22` A, B, C, D | 3.92, 3.64, 3.69, 3.39 fF | 3.86, 3.58, 3.63, 3.33 fF | 0.06 to 2.53 fF |
| `np_oai22` A, B, C, D | 6.96, 5.98, 6.49, 5.56 fF | 6.87, 5.89, 6.39, 5.47 fF | 0.04 to 2.97 fF |

At tt `signoff`'s span reaches up to the Liberty value within its factor for `pn_aoi22`, so only its ss items fail, and for `pn_inv1` it does so at both corners. `nn_buf` A passed at tt in the same way until its injector grew to 2.04 um (DR28); its injector's current now takes more of the charge (1.25 to 1.58 fF at tt), and both corners fail. The inputs of `np_oai22` fail at both corners for the same reason. Its A and C fingers sit next to the Y columns, as in `pn_aoi22`, and hold the most, and the inputs of the first stack hold about 0.45 fF more than those of the second, which has not been looked into. The `nn_buf` and `np_oai22` rows are from the Liberty of commit 05dfaba and its `signoff run` above. The A input of `pn_aoi22` holds the most, because its fingers sit next to the Y columns and see the Miller charge of Y. The capacitances hardly moved when the fixture's receivers changed (5.819 to 5.818 fF for `pn_inv4` A at tt), because the charge over a full edge depends only on where the drains settle, and each drain has a receiver in both fixtures.

### Power

Leakage of an MDL cell is the static current of its own supplies, so `pn_inv4` and `pn_inv1` with A low carry their injector: 69.7 uW at tt and 40.9 uW at ss, against 79 pW and 15 pW with A high for `pn_inv4` (29 pW and 7 pW for `pn_inv1`). `signoff`'s leakage items pass at both corners. `pn_aoi22` carries one injector's current for every input held low (69.7 uW each at tt), and `nn_buf` carries its NMOS injector's current with A high (69.3 uW at tt, drawn from the source that holds A), none with A low. `np_oai22` carries one NMOS injector's current for every input held high, drawn from the sources that hold them, and the receiver's injector through a stack while Y is high: 68.6 uW at tt with every input low and 277 uW with all four high.

`inj_bias` draws its reference current (the rppd and MPD) and the mirror current of MPM into MND from VDD all the time. The Liberty gives that as its cell_leakage_power, taken with VBP and VBN open, since in a block they land only on injector gates: 196.9 uW at tt and 115.8 uW at ss (164.1 and 107.2 uA; `make char` on the code of commit 2494292, the committed Liberty). Every row region carries one. `make recheck` simulates it again in a deck of its own and holds the Liberty within 5%; in the same run (on commit 2494292) both corners agree to the printed 0.1 uW. As a hand figure, MPD is twice a unit injector and MPM one, so the cell carries about three unit currents: 3 x 58.10 uA x 1.2 V = 209.2 uW at tt and 3 x 37.89 uA x 1.08 V = 122.7 uW at ss, 6.2% and 6.0% above the simulated figures, with the unit currents of benches/inj_bias.sp in one `signoff run` on commit 2494292. How the current splits between the two branches was not measured.

The internal energy of a `pn_inv4` output is what the cell's own supply gives in an edge beyond the standing current of the new state, shared among the four drains. It is small at a fast edge (0.03 fJ per output for a rise and a fall at 10 ps, tt) and grows with the input ramp, because the injector keeps running while A moves (2.2 fJ per output for both edges at 500 ps). The load of a PN output is charged by the receiver's injector from the receiver's supply, so no load energy is taken off. `signoff` takes the load's CV2 off all the same, so at the lightest load its ngspice figure comes out negative (-12.8 fJ for a `pn_inv4` output at tt, against 0.22 fJ in Liberty). Whether the item passes then depends on the bound that `signoff` puts around a figure that small: the `pn_inv1` and `pn_inv4` items pass, the `nn_buf` and `pn_aoi22` items fail and stand on signoff/pending as 'tool:'. The energy that a receiver's injector spends charging its net is in no cell's internal power (`plan:char:net_energy`).

A PMOS open drain charges its whole net from the cell's own supply when it rises, so that energy is C V^2 with C the load index, the charge that OpenSTA counts again as the net's switching power. `snmdl::char` therefore takes C V^2 off the rise of every PMOS open drain (`snmdl::char::net_energy`), and the recheck does the same. Without it the tables of `np_oai22` gave 37.5 fJ for a rise and a fall at 20 fF at tt where `signoff`'s ngspice gave 11.8 to 14.9 fJ beyond the load's CV2 (one `signoff run` on the working tree before commit cba2008). With it the energy items of `np_oai22` pass at both corners.

### Hand figures

tcl/bench/handcalc.tcl works out a hand figure of the capacitance of A from the extracted devices and the kit's PSP cards (sg13g2_moslv_parm.lib, with the corner factors of cornerMOSlv.lib), works out the leakage with A low from the square-law fit of the injector, and integrates the same fit along a ramp of A for the internal energy. tests/handcalc.test holds all three within their bounds at tt (30% for the capacitance and the energy, 25% for the leakage). `tclsh tcl/bench/handcalc.tcl build/handcalc/run_tt tt build/handcalc/extracted` (and the same at ss), run on the code of commit 6436f81, gave:

| term of C(A) | tt | ss |
|---|---|---|
| driver channels, Cox W L over the part of the swing above V_T | 0.84 fF | 0.74 fF |
| driver overlap and fringe, source side | 1.34 fF | 1.31 fF |
| driver overlap and fringe, drain side, times 2 - V_L/VDD (Miller) | 2.61 fF | 2.54 fF |
| injector drain junction, mean over the swing | 0.31 fF | 0.34 fF |
| injector gate-drain overlap and fringe | 0.39 fF | 0.37 fF |
| extracted wiring of A, the part to Y0 to Y3 with the Miller factor | 0.81 fF | 0.80 fF |
| hand total | 6.29 fF | 6.11 fF |
| Liberty | 5.82 fF | 5.65 fF |

The hand total lies 8% above Liberty at both corners. The overlaps are taken as independent of bias, while PSP depletes the drain overlap, and the channel term leaves out poly depletion and the charge below V_T. Note that the capacitive channel length of these cards is only 37 nm against 130 nm drawn, so the overlaps and the fringe, not the channel, carry most of the charge. The hand leakage with A low, VDD times (k_p/2)(VDD - VBP - V_Tp)^2, is 69.46 uW against 69.72 uW at tt and 40.75 uW against 40.92 uW at ss. It uses the same fit and bias as the DC gate, so it catches a unit, factor or state error, not an error of the fit.


The internal energy is checked at the slowest slew (500 ps), where the injector's share is largest. By hand it is VDD times the injector's square-law current along the ramp of A, beyond its current once A has settled. With A rising the injector runs on in saturation until V_SD falls below its overdrive, and with A falling it lags its final current while still in triode, so the two edges have opposite signs. For the four outputs together the hand figures are 48.0 fJ against 47.1 fJ in Liberty for a fall of Y and -9.9 fJ against -11.6 fJ for a rise at tt, and 27.9 fJ against 27.4 fJ and -6.1 fJ against -6.8 fJ at ss (the same command). tests/handcalc.test holds both within 30% at tt.

The capacitance of VBP (2.25 fF at tt) has no hand figure in the code. Worked out from the same terms, the injector's gate holds about 2.5 fF: its channel (1.0 um by a capacitive length of about 0.16 um, at the 15.8 fF/um2 that the driver figures above imply) in inversion over the 70% of the swing below VDD - V_Tp, 1.7 fF, and its two overlaps, 0.77 fF. That is 12% above the characterised value.

### Verilog delays

`make char` writes the `specify` block of each model in cells/ from lib/snmdl_tt.lib: the delay of each arc at the middle slew (80 ps) and the lightest load (a net with its receiver alone), in ns to 1 ps. The model above it is written by `snmdl::cell` from the functions of the family's views, which are written by hand.

### Time

`make char` takes about 22 s of wall time and 43 s of CPU time for `pn_inv4` at both corners with two workers (one run, unpinned, at commit deb4e24). Nearly all of it is the two grid decks, one for each corner. With `nn_buf` and `pn_aoi22` it took 130 s of wall time and 251 s of CPU time (one run pinned to two cores just before commit 8b035cd, with that commit's cells and characteriser). With `pn_inv1` as a fifth cell and the unit receiver it took 95.5 s of wall time (one run pinned to two cores on a clean clone at commit ad9ed0f; the CI budget page gives the other steps). `pn_aoi22` sweeps a grid for each of its four inputs in its slowest side state, so most of the time is its eight grid decks. `np_oai22` does the same with slower edges and took 172.7 s at tt on one worker against 97.7 s for `pn_aoi22`, and with it `make char` took 378.0 s of wall time on two workers (doc/ci_budget.md gives both runs).
