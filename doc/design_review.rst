Design review
=============

Rows DR1 to DR11 restate the findings of the round held on the plan
before any design work, as read in the plan's design review document
(Design review of the snmdl plan, its table of findings). DR12 to DR14 are the cases
filed later from a reading of the plan and the specification, each run
here as one schematic simulation at tt (``make review``). DR15 came up
while the first cells were built and changed how implants are drawn.
DR16 to DR19 restate the review of the next steps in the same document
(its section Review of the next steps), DR27, DR30 and DR32 the
faults of its section Third turn that the unit receiver mends, and DR28
the fault of the same section in the VBN mirror of ``inj_bias``. DR20 to
DR26 (the CML family) and DR29, DR31 and DR33 belong to parts not taken
up yet and have no row here. SN1, a fault of the characterisation, and
SN2, one of these notes, were found after those rounds.
Each row gives the failing case, how bad it is, what was done, and the
test or run that covers it. Where the covering part is not built yet, the
row names its row on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - A resistor-referenced ``cml_bias`` gives a swing of
       (R_load/R_ref)(VDD - V_GS), which falls under the locked 300 mV at
       ss (253 to 291 mV), and the latch tail leaves saturation.
     - high
     - ``cml_bias`` becomes a replica-bias loop holding the swing at a fixed
       fraction of VDD, simulated at ss on the schematic before CML layout.
     - not built: ``plan:cell:cml_bias``, ``snmdl:spec:cml_buf_swing``,
       ``snmdl:spec:cml_latch_swing``
   * - DR2
     - F2 (injector widened) never fails the margin row, because the load
       stage's threshold rises with the same widening.
     - high
     - ``mdl_dc`` terminates the load stage with a fixed reference injector
       and also prints the rail gap. F2 gets two entries, 4 times wider
       against the rail gap and 12 times wider against the margin.
     - the ``[[fault]]`` entries ``f2_injector_x4`` (against
       ``spec:pn_inv4_rail_gap``) and ``f2_injector_x12`` (against
       ``spec:pn_inv4_margin``) in ``signoff run``; the reference injector
       is a plain device line in benches/mdl_dc.sp
   * - DR3
     - The block's exit net had a CMOS flip-flop on an MDL drain with no
       injector, so it read 0 for ever while STA showed a normal rise.
     - high
     - Every connected open-drain net lands on exactly one injected input,
       checked by tcl/check/netrules.tcl on the block netlist.
     - not built: ``plan:netrules``
   * - DR4
     - Yosys removes a hand-instantiated ``tap`` (and would remove
       ``inj_bias`` with power-pin outputs), so ``routed`` fails.
     - high
     - MDL cells are instantiated with ``(* keep *)`` and are on DONT_USE.
       ``inj_bias`` has VBP and VBN as signal outputs in its Verilog and LEF.
     - not built: ``plan:block``, ``snmdl:routed``
   * - DR5
     - A single-ended CML output never crosses 50% of VDD, so every delay
       measure fails.
     - medium
     - The CML cells get Liberty files of their own with thresholds inside
       the swing.
     - not built: ``plan:cell:cml_latch``, ``plan:char``
   * - DR6
     - tcltest counts a test file that fails to source as zero tests and
       exits 0.
     - medium
     - tests/all.tcl runs each file in its own tclsh, counts a file that
       breaks as a failure, compares counts with tests/manifest and exits
       non-zero on any failure.
     - tests/runner.test, case runner-2.1 plants a file that fails to load;
       run by ``make ci``
   * - DR7
     - Fixture bias and loads on the cell's VDD put about 96 uA into the
       cell's leakage, against 0 to 32 uA in Liberty.
     - medium
     - The fixture runs ``inj_bias`` and the loads from a source ``vfx`` at
       {vdd} on a node of its own (VDDF).
     - ``signoff`` arcs items pn_inv4/tt/leakage and pn_inv4/ss/leakage
       (A low, A high and the mean), which pass in ``make ci``
   * - DR8
     - ``mdl_dc`` loaded only Y of ``pn_nand2s``; with both outputs loaded
       V_L of Y sat on the 10% bound at ss.
     - medium
     - ``mdl_dc`` loads every output as the fixture does, and every device
       is sized for all injector currents through it.
     - the mdl_dc rows come from each cell's views and load every output
       (tests/mdl_dc.test, mdl_dc-1.3); the stacks of ``pn_aoi22`` are sized
       so that one stack on meets the rail gap with the guard at tt, ss and
       sf_hot (``make sizing_cells``, doc/sizing_pn_aoi22.md), and
       ``spec:pn_aoi22_rail_gap`` passes in CI; ``pn_nand2s``, whose bottom
       device carries two injectors, is not built (``plan:cell:pn_nand2s``,
       ``snmdl:spec:pn_nand2s_rail_gap``)
   * - DR9
     - Characterising every side state of every arc brought CI to about 63
       minutes on 2 cores.
     - medium
     - Slowest side state found at one grid point, 3 by 3 setup and hold,
       and ``make ci`` timed on 2 cores from the first issue on.
     - the timed ``make ci`` run in doc/ci_budget.md (commit daf75ec, with
       ``pn_aoi22``, the first cell with side states: 313 s on 2 cores),
       which includes ``make char``; the slowest side state is picked by
       ``snmdl::char::slowest`` (tests/char.test, cases char-5.1 to 5.4).
       Setup and hold wait for the latches (``plan:cell:cml_latch``)
   * - DR10
     - The requirements compare ``np_oai22`` with sg13g2_o22ai_1, which the
       kit on this machine (0.3.0) does not have.
     - medium
     - Compare with sg13g2_o21ai_1 and with two sg13g2_or2_1 and one
       sg13g2_nand2_1; the README says so.
     - the chain bench (``make compare``, doc/comparison.md at commit
       38e4a65: ``np_oai22`` over sg13g2_o21ai_1 and over
       ``bench_o22ai``); tests/chain.test for the stage of several kit
       cells
   * - DR11
     - ``magic -T ihp-sg13g2`` finds the technology file only in the working
       folder and fails from a clean clone.
     - low
     - ``make setup`` links the kit's tech file and the files it includes
       (a link to the main file alone still fails). snmdl.tcl sources the
       kit's rcfile, which loads the technology from PDK_ROOT.
     - tests/rcfile.test, cases rcfile-1.1 and rcfile-1.2; ``make cells`` in
       .ci/run on a clean clone
   * - DR12
     - ``pn_nand2s``: with A high the top device ties Y to YM, so the load
       on one output slows the other. With Y at 20 fF, B to YM took 173 ps
       against 100 ps in the plan's table. With YM unconnected, B to Y took
       125 ps against 72 ps.
     - high
     - The B arcs take the slowest of A high and low and of the other output
       unconnected, on its unit load or at max_capacitance. ``signoff``'s
       one fixture loads both outputs alike, so these arcs will need a
       'tool:' row with our own bench.
     - not built: ``plan:char:pn_nand2s``; figures from
       benches/review/case1.sp (``make review``)
   * - DR13
     - STA counts the MDL receiver twice, once in the fixture and again as
       its pin capacitance. An MDL-to-MDL rise came out at 65 ps against
       47 ps (38% slow), or 103% slow at the plan's 4 fF.
     - high
     - The load index of an MDL output counts the receiver, and the entry at
       index C is simulated as the fixture plus C minus the receiver's
       capacitance. ``signoff``'s logic check loads the fixture with 2 fF,
       less than the receiver's 5.8 fF, and aborted with a -5.8 fF fixture
       capacitor, so ``snmdl::char`` makes the shift and ``signoff``'s
       delay and slew items stand on signoff/pending as 'tool:'.
     - the OpenSTA against ngspice path comparison (tcl/bench/path.tcl,
       tests/path.test) and ``make recheck`` in ``make ci``; doc/design.md,
       Characterisation
   * - DR14
     - ``pn_nand2s`` outputs on a wired node: with another drain on YM
       turned on, A high and B low, Y sat at 103 mV instead of high. Each
       net still has one injector, so the net rule sees nothing.
     - high
     - Y and YM get the port kind ``nlinked``: each must be the only drain
       on its net while both are connected, enforced by the slice generator
       and netrules.tcl.
     - not built: ``plan:netrules:pn_nand2s``; figures from
       benches/review/case3.sp
   * - DR15
     - Magic 8.3.629 writes mask hints to the .mag without their values,
       and after a ``-T`` start with ``gds datestamp`` set it dropped the pSD
       strip of ``pn_inv4`` from the GDS, so the two start-ups of DR11 gave
       different layouts.
     - medium
     - The pSD strips and the EXTBlock over rppd are added to the GDS by
       ``snmdl::finish_gds`` after Magic writes it, which also fixes the
       dates. The GDS, not the .mag, is the layout that ``signoff`` judges.
     - tests/rcfile.test, case rcfile-1.3 (both starts give the same bytes);
       tests/template.test, cases template-4.1 and 4.2
   * - DR16
     - The pin capacitance of an injected input, counted with the
       injector's current, falls with slew (1.30 fF at 20 ps, -2.33 fF at
       100 ps for a ``pn_inv1`` input), so the load grid that starts at
       C_rcv starts below zero and STA adds the fall value on every MDL
       fall.
     - high
     - One capacitance for both edges, the gate and junction charge at a
       fast edge without the injector's current, used as C_rcv.
     - ``snmdl::char``'s input deck with the injector held off; the hand
       calculation in tests/handcalc.test; ``make recheck``. ``signoff``'s
       capacitance item counts the injector and stands on
       signoff/pending as 'tool:'
   * - DR17
     - The load index named ``pn_inv1`` A for every output. A PMOS-injected
       load on an NP output leaves Y at VDD, and STA would add the wrong
       receiver's capacitance.
     - medium
     - The unit load and C_rcv follow the output's kind: a PN input for
       NMOS drains, an ``nn_buf`` input for PMOS drains. ``nn_buf`` is
       drawn before ``np_oai22``.
     - the receiver of each open-drain kind in tcl/library.tcl, read by
       mdl_dc and ``snmdl::char`` (tests/mdl_dc.test, mdl_dc-1.5;
       tests/char.test, char-0.1, char-0.3 and char-0.5 for a PMOS drain
       landing on ``nn_buf`` A); the ``np_oai22`` fixture in
       signoff/snmdl.toml holds an ``nn_buf`` input on Y, and in the
       ``signoff run`` of .ci/run its logic items pass at tt and ss and its
       mdl_dc rows (margin and rail gap, V_H against the ``nn_buf`` load
       stage) pass; ``make recheck`` holds the fixture's ``nn_buf``
       receiver to C_rcv (4.93 fF at tt) and checks that no input of its
       kind is smaller (``lightest``)
   * - DR18
     - The flow's floorplan step runs ``eliminate_dead_logic``, which deletes
       an exit-load MDL cell whose outputs are open and leaves the exit net
       with no injector; netrules.tcl on the Yosys netlist and ``routed``
       both pass.
     - high
     - ``set_dont_touch`` on every MDL, ``inj_bias`` and ``tap`` instance
       and on MDL and bias nets in the first flow hook; ``tap`` is CORE
       WELLTAP; netrules.tcl also runs on the final netlist.
     - not built: ``plan:block``, ``plan:netrules``, ``snmdl:routed``
   * - DR19
     - The driver width was the ratio times the injector width, so a patch
       of ``injector_w`` widened the drivers too, and a wider injector's
       contacts landed under the VBP strip, shorting VBP, A and VDD. F2
       would then fail for the wrong reason.
     - medium
     - The driver width is a parameter of its own (``-driver_w``, or
       ``-ratio`` turned into a width), and the injector is drawn as folded
       fingers with vertical gates, its VBP contact at the cell's left
       edge. The F2 patches change ``injector_w`` and the CDL's injector
       line only.
     - tests/faults.test, cases faults-4.* (each F2 copy passes the LVS
       match of ``signoff extract``); tests/generator.test (4 and 12 um
       injectors in the kit's DRC decks); the F2 ``[[fault]]`` entries
   * - DR27
     - C_rcv (5.82 fF at tt) was measured with the receiver's drains
       loaded, but the fixture's ``pn_inv4`` receivers had open drains and
       presented 4.39 fF, so every table point simulated about 1.4 fF less
       than its index and the tables were 7 to 15% fast.
     - high
     - ``pn_inv1`` is the unit receiver, and each fixture receiver's drain
       lands on one more ``pn_inv1`` input, the state in which C_rcv is
       measured. Every table was characterised again.
     - ``make recheck`` holds each fixture receiver of every cell to C_rcv
       within 2% at tt and ss (items ``receiver``); tests/char.test,
       char-14.* (the limit and the fixture reader) and char-16.1 and
       char-16.2 (the ``pn_inv4`` fixture passes, receivers with open
       drains fail at 1.89 fF); ``make path`` (doc/design.md, One path in
       OpenSTA and ngspice), where the stages driven by a rising MDL node
       are now 0.6 to 9.4% fast against 10 to 20% before, with its path
       and stage tests path-6.3 to path-6.6 listed as misses
       (``plan:char:path``)
   * - DR28
     - The NMOS diode MND of ``inj_bias`` (0.3/0.13 um) needed 0.85 to
       0.94 V of gate drive, so the PMOS mirror device MPM had 0.23 to
       0.38 V across it and ran in triode, and the NMOS injector carried
       46.8 against 58.1 uA at tt and 27.4 against 37.9 uA at ss. Nothing
       printed or gated it.
     - medium
     - MND is four separate fingers of 0.6/0.2 um, as narrow as the
       ``nn_buf`` injector's, so that the two track over the corners, and
       the ``nn_buf`` injector is 2.04/0.2 um in three fingers. The bench
       prints the NMOS unit current (``unit_current_n_ua``) and its share
       of the PMOS one (``unit_current_n_pct``).
     - the row ``inj_bias_nmos_current`` of signoff/snmdl.toml (90 to
       110% at tt and ss, 99.4% at both in CI); ``make bias`` at commit
       8dd91a2 (doc/bias.md: 96.5 to 100.6% of the PMOS current at tt, ss,
       sf_hot, ff_cold and fs_cold and 92.4 to 102.6% at ff_hot, ss_cold
       and sf_cold, MPM saturated by at least 43 mV at all eight);
       tests/mirror.test (the judgement and the picks of the study)
   * - DR30
     - The grid started at the capacitance of ``pn_inv4`` A, but
       ``pn_aoi22``'s inputs hold 3.39 to 3.92 fF, so a net into them lay
       below the grid and OpenSTA extrapolated: ``nn_buf`` Y0 into
       ``pn_aoi22`` A came out 31% fast at tt.
     - high
     - C_rcv is ``pn_inv1`` A (2.38 fF at tt), the smallest injected input
       of its kind.
     - ``make recheck`` items ``lightest`` (C_rcv of each kind against
       every other injected input of that kind in the committed Liberty);
       tests/char.test, char-15.*; the ``pn_aoi22`` stage of ``make path``
       (x2 into x3 A), now 4 to 15% slow rather than fast, because the
       tables take the larger input as ``pn_inv1`` plus a linear
       capacitor (``plan:char:receiver_charge``)
   * - DR32
     - An exit receiver, whose drains are open, presents less than C_rcv,
       so STA is slow on nets that leave for CMOS (8 to 13% on the tables
       of the time).
     - medium
     - None to the tables: the loaded state stays, being the slowest a
       legal net allows. doc/design.md (Characterisation, Loads) gives the
       open-drain value of ``pn_inv1`` A (1.89 against 2.38 fF at tt) and
       the path bench ends with an exit stage.
     - tests/char.test, char-16.2; the exit stage x5 of ``make path``,
       6 to 12% slow on its rise at W = 2 and 8 fF (path-6.5 and
       path-6.6, listed misses)
   * - SN1
     - ``inj_bias`` had no cell_leakage_power, so OpenSTA took 0 W against
       196.9 uW at tt and 115.8 uW at ss.
     - medium
     - ``make char`` measures its static power; the Liberty gives it.
     - ``make recheck`` items ``inj_bias/*/leakage``; tests/char.test,
       char-17.*
   * - SN2
     - The notes held OpenSTA's error on stages whose input an injector
       raises inside 10% and named no fast path; on some legal nets
       these, and ``nn_buf`` falls, are timed fast.
     - medium
     - The notes say so.
     - None; ``plan:char:mdl_waveform`` and ``plan:char:nn_buf_fall``
