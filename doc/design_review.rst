Design review findings
======================

This table holds the ten findings (R1 to R10) of *Design review of the
architecture* and the four (R11 to R14) of its second part, *Review of the
change to the fast compressor, characterisation start and readers*, and
names the test or run that covers each, as *aplint and the arith cell
library — architecture*, Section 10, requires. At this landing FA_X1,
SRBA_X1P and, on the fast 4:2 compressor structure, CMP42_X1 and RBA_X1
are drawn in Magic Tcl and taken through the
machine's ``signoff`` command (drc, abutment, lvs, pex, lef, original,
their own benches, and logic, liberty and arcs on the Liberty of
``aplint characterise`` at tt_025C_1v80 and ss_100C_1v60), and aplint has
its readers, its grid and LEF-against-GDS checks, with the pin off track,
width off the sites and LEF pin off its shape faults, its characteriser and
its Verilog writer. The status column is given for that landing.

The findings, their fixes and their status are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 7 30 27 12 10

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1. Balance at every table point cannot be met
     - High
     - The kit's inv_1 (same device types) has a rise/fall ratio of 1.35 at
       the table centre and 5.78 at 1.5 ns and 0.5 fF (183 ps against
       32 ps), and one stage on a 0.42 um nfet_01v8 needs a pfet_01v8_hvt of
       at least 5.4 um to reach 1.33 there but at most 1.9 um to stay above
       0.75 at 0.01 ns and 157 fF (at most 3.1 um at the slow-slew point of
       ss). No sizing passes, so every arith cell fails aplint, and inv_2
       even shows a cell_fall of −27.6 ps at its slowest slew and lightest
       load.
     - Balance and skew are judged only in one region, stated once in the
       specification file as every table point with an input slew of at
       most 0.06 ns, at every load, where a one-stage sizing (pfet 1.26 to
       1.5 um against nfet 0.42 um) stays within 0.77 to 1.30 at both
       corners. Points outside the region are printed as information, and
       a delay of zero or less inside it is a finding.
     - aplint unit tests on a table with an out-of-region point outside the
       window (passes) and an in-region point 1% outside it (fails), and
       the rise_halved fault pair.
     - Open. The aplint Liberty balance check and the rise_halved fault
       pair are not built yet.
   * - R2. The router's grid has almost no via nodes
     - High
     - The li1 tracks at x = 0.23 + 0.46 i and the met1 tracks at
       x = 0.17 + 0.34 k coincide only every 7.82 um and met1 and met2
       never cross inside a 2.72 um row, so FA_X1 (9.2 um) gets one mcon
       column at x = 3.91, no via1 and almost no pin with an access point.
       The met1 tracks also shift by 0.12 um a site under placement, so a
       count on them does not belong to the cell.
     - One lattice of preferred-direction tracks is used, with columns at
       x = 0.23 + 0.46 i (li1 and met2) and rows at y = 0.17 + 0.34 j
       (met1), and mcon and via1 may stand at every crossing. The lattice
       maps onto itself under every flip of a cell that is a whole number
       of sites wide.
     - A hand count of access points on one FA_X1 pin and one kit pin, and
       a unit test that the lattice of a flipped cell equals the mirrored
       lattice. Built so far: the lattice crossings of FA_X1's COUT and A
       and of the kit's a2111oi_1 A2 and C1, counted by hand from the LEF
       and compared with aplint's count (``aplint/tests/library.rs``), and
       the flipped-lattice unit test of the grid check.
     - Partly closed. The grid check judges pins on this lattice. Access
       points on it wait for the pin access check and the router.
   * - R3. Characterisation time is off by more than ten times
     - High
     - ``ngspice -b`` spends 5.5 to 7 s loading the combined models before
       the first step and a transient of an extracted fa_1 adds about
       0.1 s, while the eight cells need about 12,600 runs over two corners
       (about 108 tables a corner of 49 points each, plus side states). At
       one process a run this comes to 75,000 CPU-s, which is 157 minutes
       on 8 cores and over 10 hours on 2 against a 60-minute CI.
     - One ngspice process for each cell and corner (or each arc and
       corner) loads the models once and steps through every point and side
       state with alterparam and reset, writing the measurements of each
       point to their own file. The CI budget table is re-based on measured
       times for 8 and 2 cores.
     - The characterisation issue, which measures and records model loads,
       transients and wall time on both core counts. Built: ``aplint
       characterise`` loads the models once in each of 38 ngspice
       processes (a side-state process for each cell and corner, then one
       for each of its input pins) and steps through 14,050 transients and
       152 operating points with ``alter`` in ``.control``, each point's
       measurements in a file of its own. In ``.ci/run`` it took 653 s on
       8 cores and 2,110 s on 2 (aplint manual, Section 7.4), and the CI
       budget below is re-based on measured times.
     - Closed.
   * - R4. Signal pins on met1 are not judged, or are failed falsely
     - Medium
     - In 106 kit cells a signal pin exists only on met1 (the A pin of fa_1
       is a met1 strap with no li1 port). The grid check reads li1 shapes
       only, so such a pin moved 0.005 um off its row passes, while the
       access check counts mcons on li1 and finds no access point for it.
     - On-track and access are judged on the pin's own layer. An li1 pin
       needs a lattice crossing where the li1 part of the kit's L1M1_PR via
       fits inside the pin, and a met1 pin needs a crossing on a lattice row
       where the met1 part of M1M2_PR fits inside the pin.
     - The pin off track fault pair on an li1 pin, and a case with a met1
       pin moved 0.005 um off its row. Built: the pair on FA_X1's COUT
       (moved 0.055 um, caught by signoff's faults check, and 0.05 um,
       passing in ``tests/test_fault_margins.py``), and met1 pins moved
       0.005 um off their row in ``aplint/tests/limits.rs`` and in a unit
       test of the grid check.
     - Closed for the grid check. The access check, which must also judge
       each pin on its own layer, is not built yet.
   * - R5. Body pins fail the LEF against GDS check
     - Medium
     - The kit's LEF puts VPB on nwell and VNB on pwell, which are 64/16
       (with 64/20) and 122/16 (label 64/59) in GDS, as Magic also writes
       them for drawn cells. A check that looks for pins only on 67/x and
       68/x fails VPB and VNB on FA_X1 and every kit cell and takes pwell
       for a layer that the GDS lacks.
     - LEF layers are mapped to GDS layer and purpose through the kit's
       LEF/DEF layer map (``libs.tech/klayout/tech/sky130A.map``), which is
       read at run time.
     - A unit test on the VPB and VNB pins of FA_X1, and the kit list
       showing no body-pin finding on inv_1. Built: ``body_pins_give_no_finding``
       in ``aplint/tests/library.rs`` (FA_X1, and inv_1, fa_1 and
       tapvpwrvgnd_1 in the kit list), and the body-pin cases of
       ``aplint/tests/limits.rs``.
     - Closed.
   * - R6. The tap-distance model is not the flow's
     - Medium
     - The flow's ``tapcell -distance 14`` places taps 27.6 um apart in
       inner rows (alternate rows offset by half) and 13.8 um apart only in
       the first and last rows. A model with a tap every 14 um leaves a
       13.34 um gap that CMP42_X1, RBA_X1 (up to 25.76 um each) and any
       cell over 29 sites cannot fit, while the real worst case of a cell
       anywhere in a 27 um gap is never judged.
     - The check reads the distance from the platform's tapcell script,
       models the flow's pattern and places the cell at its worst legal
       position in the gap, then judges every diffusion against the LU.2
       and LU.3 value of the technology file's rule text. A test compares
       that value with the rule's grow chain (14.915 um plus half a 0.17 um
       contact), and a cell wider than the first-row gap is reported as
       fitting inner rows only.
     - Unit tests with a cell just narrower and just wider than the gap,
       and with a diffusion 0.005 um inside and outside the rule.
     - Open. The aplint tap distance check is not built yet.
   * - R7. The block uses cells that are drawn after it
     - Medium
     - rbmult uses SRBA_X1, FA_X2, HA_X1 and HA_X2, which the order of work
       draws after the block. Built from the four central cells only, the
       routed check passes and the locked arith:routed row must go, and
       when HA_X1 is later listed without a place in the block, routed
       fails with no pending row allowed and CI fails.
     - The block is first built from the cells that are drawn (FA_X1 in
       the conversion rows in place of the HA and FA_X2 cells, and
       SRBA_X1P throughout). Every later cell lands in the same change as
       its place in the block and its listing in ``signoff/arith.toml``.
     - The signoff routed check at each of those landings.
     - Open. The routed block rbmult is not built yet.
   * - R8. The slow corner's index points are not the typical corner's
     - Medium
     - The kit's ss_100C_1v60 tables run from 0.01 to 5.0 ns and, for fa_1,
       0.0005 to 0.341 pF, against 0.01 to 1.5 ns and 0.157 pF at the
       typical corner. Reusing the typical grid at ss leaves two thirds of
       the slow slew range to extrapolation.
     - Each corner uses the kit's grid of that corner for the same drive.
     - The Liberty of the characterisation issue, compared with the index
       lines of the kit. Built: the test
       ``the_corners_use_the_kits_index_points`` in
       ``aplint/tests/characterise.rs`` reads fa_1's COUT tables from the
       kit's tt_025C_1v80 and ss_100C_1v60 Liberty and requires the corners
       of ``cells/lib/library.toml``, from which both Liberty files take
       their index lines, to hold the same seven slews and loads.
     - Closed.
   * - R9. All-pairs abutment and routing on the kit is unbounded
     - Medium
     - The kit's 437 cells in every pair and all four flips make 763,876
       pairs, and routing every pin to every pin across each takes about
       12.8 million searches. That is minutes to hours of work for a list
       that gates nothing.
     - The kit list judges each cell against itself, the tap, fill and
       decap cells and a fixed set of pairs named in the specification
       file, on a fixed number of threads, and its time is measured and
       budgeted. The arith library keeps all pairs (232 junctions, about
       7,000 searches).
     - The recorded time of the kit-list run. Built so far: the grid and
       lef checks over the 446 structures of the hd kit take 0.47 s and
       over the 334 of hdll 0.45 s (*aplint manual*, Section 6).
     - Open. Abutment and routing, whose pairs this finding bounds, are
       not built yet.
   * - R10. A fault command that runs the whole checker fails on a clean
       copy
     - Medium
     - Every [[fault]] entry must pass on a clean copy and fail with its
       patch. If its command runs every aplint check, any unrelated finding
       on the clean copy (made certain by R1) fails every fault entry.
     - Each fault's command runs only the check that it tests
       (``aplint check --only grid`` and so on) and names the message that
       it must print.
     - The signoff faults check. Built: pin_off_track, width_off_sites and
       lef_pin_off_shape, each running ``aplint check --only grid`` or
       ``--only lef``, caught 3 of 3.
     - Closed for the three faults built. nwell_pulled_back, buried_pin
       and rise_halved come with their checks.
   * - R11. Kit GDS structures with no LEF macro break the kit list
     - Medium
     - The kit's hd GDS holds 446 structures against 437 macros in
       sky130_fd_sc_hd.lef. The nine others are sky130_ef_sc_hd cells,
       eight of them in sky130_ef_sc_hd.lef and fill_2 in none, and the
       hdll GDS has wrapper structures with no macro. If a structure
       without a macro were an input error, the kit list would exit 2 and
       fail CI although it gates nothing, and the abutment check, which
       reads the kit GDS for its neighbours, would stop too.
     - A structure of the library under check that has no macro is a
       finding, never an input error. Extra structures in a kit file that
       is read only for neighbour cells are information.
     - ``a_top_structure_without_a_macro_is_a_finding`` (two top cells and
       one macro, one cell failing, exit 1) in ``aplint/tests/limits.rs``;
       ``the_kit_list_reads_every_cell`` (nine ``no_macro`` findings with
       the fd LEF alone, only fill_2 with both hd LEFs) and
       ``the_hdll_library_is_read_as_shipped`` in
       ``aplint/tests/library.rs``; ``make kit-list`` and
       ``make kit-list-hdll`` in ``make check``.
     - Closed for the library under check. No check reads a kit file for
       neighbour cells yet, so the information case waits for the
       abutment check.
   * - R12. The area bar of the kit study rejects the fast structure at
       once
     - Medium
     - The fast structure's hand count of 47 to 51 sites is 1.47 to 1.59
       times two fa_1 (32 sites), and RBA_X1 at 49 to 54 sites against 41
       passes a 20% area bar only at 49 sites, so step 11 would order a
       second redraw of the cells that step 5 has just drawn.
     - CMP42_X1 and RBA_X1 are judged in the kit study on area times
       delay_max and on energy, not on area alone.
     - The kit comparison study's table.
     - Open. The kit study is not built yet. The redesign is built:
       CMP42_X1 is 54 sites (1.69 times two fa_1) and RBA_X1 56 sites
       (1.37 times its reference). On the own benches of this landing their
       area times delay_max is 1.39 (tt) and 1.28 (ss) times that of two
       fa_1 for CMP42_X1 and 1.12 and 1.06 times that of the reference for
       RBA_X1, and their energy 1.99 to 2.00 and 1.66 to 1.67 times.
   * - R13. The structure of Section 3.4 broke the conditions of
       Section 3.3
     - Medium
     - The third level's select and data come from the second level's
       transmission-gate multiplexers, not from gate outputs, so the
       simulated 73-device circuit was one that Section 3.3 forbade.
     - A multiplexer's data and select may come from one other
       multiplexer, so that no path crosses more than two transmission
       gates between restoring stages, while pins still drive only gates
       and outputs are still restored.
     - The redesign's schematic, and signoff's lvs check and its logic
       check at both corners, which drive every input vector.
     - Closed. CMP42_X1 and RBA_X1 are drawn on the structure of
       Section 3.4, with ab and bb from inverters rather than a second
       AOI22 gate (datasheet Section 3.3). Their schematics keep the
       conditions of Section 3.3, and both cells pass signoff's lvs check and
       its logic check at tt_025C_1v80 and ss_100C_1v60.
   * - R14. The energy walk of Section 8.1 cannot exist
     - Low
     - A walk in which every input toggles exactly once from every state
       of the others uses each edge of the input cube once, which needs at
       most two states of odd degree. With three inputs all eight states
       have degree 3 and with five all 32 have degree 5, so edges must
       repeat, and a cell and its kit reference could be walked
       differently.
     - Every input rises once and falls once from every state of the
       others, n 2^n steps, a closed walk that always exists and visits
       every state n times.
     - The tests of ``benches/generate.py`` in ``tests/test_benches.py``,
       which count every directed step exactly once for FA_X1 (three
       inputs) and CMP42_X1 (five).
     - Closed. The four benches walk this way from this landing.

CI budget
---------

The table below replaces the estimates of the architecture's budget with
the times of ``.ci/run`` on a clean clone with an empty HOME. The first
column is this landing's run on the machine's 8 cores (commit c1de896). The
other two are of the landing that added characterisation (commit b571576),
whose CMP42_X1 and RBA_X1 were two mirror adders, once on 8 cores and once
bound to 2 cores with ``taskset -c 0,1``. This landing was not timed on 2
cores. The block and its kit-only twin are not built yet.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, this landing
     - 8 cores, b571576
     - 2 cores, b571576
     - Estimate (8 and 2 cores)
   * - ``make all``: cargo build, the four drawn cells in Magic with their
       LEF and extraction, characterisation, Verilog, bench decks and
       aplint on the library
     - 245 s
     - 730 s
     - 2,260 s
     - 15 and 49 min
   * - of which characterisation, two corners
     - 225 s
     - 653 s
     - 2,110 s
     - 10 and 40 min
   * - ``make check``: models, cargo and Python tests, the two kit lists
       and ``signoff run`` whole
     - 111 s
     - 319 s
     - 689 s
     - 17 and 34 min
   * - The block and its kit-only twin
     - not built
     - not built
     - not built
     - 8 and 20 min
   * - Whole ``.ci/run``
     - 356 s (5.9 min)
     - 1,049 s (17.5 min)
     - 2,949 s (49.1 min)
     - 40 and 103 min
