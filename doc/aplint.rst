aplint manual
=============

1. Function
-----------

aplint reads a standard-cell library's GDS and LEF beside the kit's
technology LEF, LEF/DEF layer map and KLayout layer properties, and gives
each cell a verdict of pass or fail. A cell passes when no check finds
anything in it. Every finding names its cell, its check, its kind, its
cause and its place in the cell's own microns. aplint runs no DRC deck and
no LVS, and its verdicts are not sign-off, which is the ``signoff``
command's.

At this release aplint has two checks, ``grid`` and ``lef``, described in
Section 4. The wells, tap distance, abutment, pin access, routing and
Liberty checks of the architecture are not built yet and are listed in
``signoff/pending``. aplint does not read the kit's Magic technology file,
DEF, GDS properties or the labels of placed structures, and in a LEF it
does not read PROPERTY statements, which are set aside and counted
(Section 3.2).

aplint also holds the library's characteriser and its Verilog writer. The
``characterise`` command runs ngspice on the extracted netlists and writes
NLDM Liberty (Section 7), and the ``verilog`` command reads the typical
Liberty with aplint's own Liberty reader and writes the functional models
with their specify delays (Section 8).

2. Command line
---------------

aplint is built by ``make aplint`` (or by ``make``), and the binary is
``build/target/release/aplint``. Its commands are ``check``, which is
described here, ``characterise`` (Section 7) and ``verilog`` (Section 8).
The library's own rules are read from its specification file,
``spec/arith.toml`` for arith::

    build/target/release/aplint check --spec spec/arith.toml \
        --gds build/gds/FA_X1.gds --lef lef/FA_X1.lef

The options are listed below. ``aplint check --help`` prints them and
exits 0.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Option
     - Meaning
   * - ``--spec FILE``
     - The specification file. Required.
   * - ``--gds FILE``
     - A GDS file of the library. May be given more than once, and a cell
       may be in one file only.
   * - ``--lef FILE``
     - A cell LEF file. May be given more than once. Every MACRO is a cell
       of the library. A technology LEF given here is refused with a
       message that says so.
   * - ``--techlef FILE``
     - The technology LEF. By default it is the specification's
       ``[kit] techlef`` under ``$PDK_ROOT/NAME``.
   * - ``--layer-map FILE``
     - The LEF/DEF layer map. By default it is ``[kit] layer_map``.
   * - ``--layer-properties FILE``
     - The KLayout layer properties. By default it is
       ``[kit] layer_properties``.
   * - ``--only CHECK``
     - Runs one check (``grid`` or ``lef``). May be given more than once.
   * - ``--list``
     - Prints every finding and a summary by kind, and exits 0 whatever
       the verdicts. This is how the kit is listed.
   * - ``--report FILE``
     - Writes the JSON report.
   * - ``--lyrdb FILE``
     - Writes a KLayout marker database, which opens over the layout.

The exit status is given below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Status
     - Meaning
   * - 0
     - Every cell passes, or ``--list`` was given.
   * - 1
     - At least one cell fails.
   * - 2
     - An input is missing, empty, unreadable or garbled, or the command
       line is wrong. The message names the file and says in a sentence
       what is wrong with it, and no verdict is given.

3. Inputs
---------

3.1 The specification file
~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification file is TOML, and an unknown key is an input error. Rule
values (site size, manufacturing grid, track pitch and offset, via shapes)
are read from the technology LEF and are not repeated in it. Its keys are
below. A GDS layer is written as the string ``"L/D"`` (layer and
datatype).

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Key
     - Value
     - Meaning
   * - ``kit.name``
     - string
     - The kit's folder under ``$PDK_ROOT`` (``sky130A``).
   * - ``kit.techlef``, ``kit.layer_map``, ``kit.layer_properties``
     - string, a path
     - The technology LEF, the LEF/DEF layer map and the KLayout layer
       properties, under the kit's folder.
   * - ``row.site``
     - string
     - The row's site, which must be a SITE of the technology LEF.
   * - ``row.height_um``
     - number, um
     - The row height, which must equal the site's height.
   * - ``row.outline``
     - GDS layer
     - The boundary marker (areaid.standardc, ``"81/4"``).
   * - ``lattice.columns``, ``lattice.rows``
     - string, a layer
     - The vertical and the horizontal routing layer whose track pitch and
       offset give the lattice.
   * - ``lattice.min_points``
     - integer, at least 1
     - The lattice crossings that a signal pin must hold.
   * - ``lattice.pin_vias``
     - table of layer = via
     - The via whose shape must fit on a pin of each routing layer.
   * - ``wells.drawing``, ``wells.labels``
     - table of layer = list of GDS layers
     - Well shapes and well labels that the layer map does not name.
   * - ``wells.substrate``
     - string, a layer
     - The well layer that stands for the undrawn substrate outside the
       n-well (``pwell``).
   * - ``nets.local``
     - string, a layer
     - The routing layer that licon reaches (``li1``).
   * - ``nets.poly``, ``nets.tap``, ``nets.licon``
     - list of GDS layers
     - Poly, tap and licon. Through licon, li1 joins poly and taps. A tap
       joins the well that it lies in, or else the substrate. Diffusion is
       left out, so devices join no nets.
   * - ``nets.poly_resistor``
     - list of GDS layers
     - The marker of poly resistors. Poly under it is a resistor body and
       joins nothing. For sky130A this is poly.short (66/15), which the
       kit's Magic technology reads as the res_generic_po resistor.
   * - ``lef.bare_metal_um``
     - number, um
     - The widest own-net metal outside a pin's LEF shapes that the lef
       check lets through (Section 4.2).

Every layer that the file names is checked before any cell is read. A GDS
layer must be one of the kit's layer properties, a layer name must be a
layer of the technology LEF (a routing layer where the key needs one), and
no list or table may be empty. Any other value is an input error that
names the key, for example ``nets.poly: 66/2 is not a layer of the kit's
layer properties``.

3.2 GDS and LEF
~~~~~~~~~~~~~~~

The GDS is read with gds21 and the cell LEF with lef21. The technology
LEF, the layer map and the layer properties are read by readers of
aplint's own, which stop with status 2 at any statement that they do not
know. The database unit is taken from the GDS units record in metres.
Every coordinate is held as a whole number of 0.0001 um, so GDS and LEF
values meet exactly.

Placed structures are flattened into the cell, and their labels are
dropped, because they name the pins of the placed cell. A BOX element is
read as a rectangle on its layer and box type, as KLayout and Magic read
it. A NODE element, a path with round ends, a polygon that is not
Manhattan and a placement turned by other than a quarter turn or
magnified are not read, and each is a ``not_read`` finding of both checks
at its place.

A cell is a LEF MACRO. Its GDS structure is the one that FOREIGN names,
and a FOREIGN offset is applied, so the structure's origin lies at the
offset in the macro. A top structure of the GDS (one that no other
structure places) that no macro names is a cell without a LEF view, and
fails every check with a ``no_macro`` finding.

lef21 stops at PROPERTYDEFINITIONS and PROPERTY statements, so aplint
blanks them in a copy of the file that keeps every line number, and the
summary and the report (``properties_set_aside``) give how many were set
aside. A VIA, ITERATE or PATH in a PORT or OBS and a FOREIGN with an
orientation are input errors.

4. Checks
---------

4.1 grid
~~~~~~~~

The grid check judges the LEF SIZE, SITE and ORIGIN, every LEF coordinate
and GDS vertex, and the place of every signal pin. A pin without USE is
taken as a signal pin. Its kinds of finding are below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Kind
     - Finding
   * - ``site``
     - SITE is missing or is not the specification's site.
   * - ``origin``
     - ORIGIN is not (0, 0).
   * - ``size``
     - The LEF gives no SIZE.
   * - ``height``
     - The height is not the row height.
   * - ``width_sites``
     - The width is not a whole number of sites.
   * - ``off_grid``
     - LEF coordinates, or GDS vertices of one layer, lie off the
       manufacturing grid. One finding names the count and the first.
   * - ``not_read``
     - Geometry that the reader could not read (Section 3.2), whose
       vertices are therefore not judged.
   * - ``pin_layer``
     - A signal pin has no routing-layer shape, or lies on a layer for
       which the specification names no via. The finding stands at the
       pin's shapes, or at the cell's centre if it has none, and says when
       the pin was taken as a signal pin for want of a USE.
   * - ``pin_off_lattice``
     - A signal pin holds fewer lattice crossings than ``min_points`` on
       its own layer, which is its highest routing layer. A crossing counts
       when the via's shape on that layer, centred on it, lies wholly on
       the pin's shapes. The finding names the nearest crossing and the
       via area that it leaves off the pin.
   * - ``no_layout``
     - No GDS structure has the cell's name, so its vertices are not
       judged.
   * - ``no_macro``
     - A top GDS structure has no LEF macro.

The count of each pin is reported as the figure ``PIN.lattice_points``.
The lattice is the columns of the vertical layer and the rows of the
horizontal one (x = 0.23 + 0.46 i and y = 0.17 + 0.34 j for sky130_fd_sc_hd),
which map onto themselves under every flip of a cell that is a whole number
of sites wide.

4.2 lef
~~~~~~~

The lef check holds the LEF abstract to the GDS. The GDS shapes of each LEF
layer are those that the layer map gives it (drawing, pin and via purposes),
and labels are read on its label and pin purposes. Shapes are joined into
nets through the cut layers between routing layers, through licon below
li1, and through taps to the wells. Its kinds of finding are below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Kind
     - Finding
   * - ``outline``
     - The outline marker is missing, has gaps, or does not span the LEF
       SIZE from the origin.
   * - ``pin_without_port``
     - A pin, supply or signal, has no PORT geometry.
   * - ``pin_off_shape``
     - A LEF pin rectangle does not lie wholly on GDS shapes of its layer
       on a net labelled with the pin's name. A substrate pin must stay out
       of the n-well, and the substrate must carry its name.
   * - ``pin_metal_bare``
     - Routing-layer metal of a pin's own net lies outside the pin's LEF
       shapes and every OBS of its layer, and is wider than
       ``lef.bare_metal_um`` somewhere.
   * - ``pin_layer``
     - A LEF pin lies on a layer that the map does not make a conductor.
   * - ``label_without_pin``
     - A GDS label has no LEF pin of its name.
   * - ``floating_label``
     - A GDS label touches no shape of its layer.
   * - ``joined_nets``
     - One net carries two names.
   * - ``metal_not_covered``
     - Routing-layer metal on no LEF pin's net lies outside every OBS of
       its layer.
   * - ``not_read``
     - Geometry that the reader could not read (Section 3.2), so its layer
       is not judged there.
   * - ``no_layout``
     - No GDS structure has the cell's name.
   * - ``no_macro``
     - A top GDS structure has no LEF macro.

A router keeps its spacing only to the shapes of the LEF, so metal of a
pin's own net that neither the pin nor an OBS covers lets another net's
wire come closer to it than the rule allows. Such metal is let through up
to 0.01 um wide (``lef.bare_metal_um``). That is the most that the
specification's sound case of an inset pin leaves bare (a pin rectangle
inset by 0.005 um and moved by 0.005 um, Section 9 of the architecture),
and a router that keeps the layer's spacing from the LEF shape then comes
at most 0.01 um closer to the metal than the rule. A region counts as
wider than the tolerance when a square of that side plus 0.0001 um fits
inside it. The kit's hd and hdll cells give this finding only on the met5
pins of probec_p_8 (doc/kit_list.txt).

5. Reports
----------

Without ``--list`` the terminal shows a table with one row per cell and one
column per check, followed by every finding of a failing cell, one a line:
cell, check, kind, place and cause. With ``--list`` it shows every finding
and then a summary of the counts by kind, which names each finding of a
kind that has eight or fewer.

The JSON report holds the inputs, the checks run, the count of LEF
PROPERTY statements set aside, and for each cell its verdict and each
check's verdict, findings and figures. A finding holds ``cell``,
``check``, ``kind``, ``cause``, ``x_um`` and ``y_um``, and ``area_um``
(x1, y1, x2, y2) where the finding is an area. The KLayout marker
database holds one item a finding, in a category named after its check,
with a box on the finding's place and its kind and cause as text, every
character kept. It opens over the layout with::

    klayout build/gds/FA_X1.gds -m build/aplint/arith.lyrdb

6. The kit lists
----------------

Two lists run aplint with ``--list`` and ``spec/arith.toml`` over the kit's
own libraries. They gate nothing, their summaries are committed, and
signoff's rebuilt check holds each equal to the one just written. Both run
in ``make check``.

.. list-table::
   :header-rows: 1
   :widths: 22 30 24 24

   * - Target
     - Library and files
     - Cells
     - Summary
   * - ``make kit-list``
     - sky130_fd_sc_hd, its GDS with sky130_fd_sc_hd.lef and
       sky130_ef_sc_hd.lef
     - 446, of which 318 pass and 128 fail
     - ``doc/kit_list.txt``
   * - ``make kit-list-hdll``
     - sky130_fd_sc_hdll as shipped under ``$PDK_ROOT/sky130_fd_sc_hdll``,
       its GDS and merged LEF, with the hd technology LEF
     - 334, of which 288 pass and 46 fail
     - ``doc/kit_list_hdll.txt``

The hd GDS holds 446 structures. 437 are macros of sky130_fd_sc_hd.lef and
eight are macros of sky130_ef_sc_hd.lef, and sky130_ef_sc_hd__fill_2 is in
neither, so it is the list's one ``no_macro`` finding. In the hdll list,
999 PROPERTY statements are set aside, and the top structures
sky130_fd_sc_hdll__muxb and sky130_fd_sc_hdll__tap have no macro.

Each list was timed ten times with the command below while ngspice runs
shared the machine's 8 cores. The hd list took a median of 0.47 s of wall
time and 44 MB, and the hdll list 0.45 s and 40 MB. Bound to one core
(``taskset -c 0``), the hdll list took 0.38 s. ::

    for i in $(seq 10); do
        /usr/bin/time -f "%e s %M kB" build/target/release/aplint check --list \
            --spec spec/arith.toml \
            --gds $PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds \
            --lef $PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef > /dev/null
    done

7. Characterisation
-------------------

7.1 Command line
~~~~~~~~~~~~~~~~

``aplint characterise`` writes NLDM Liberty for every cell of a library
description from ngspice runs on the cells' extracted netlists, one file a
corner. ``make liberty`` runs it on the netlists that ``signoff extract``
writes, which are the netlists that signoff's arcs check simulates again::

    build/target/release/aplint characterise --library cells/lib/library.toml \
        --netlist 'build/extracted/{cell}.spice' --lef 'build/lef/{cell}.lef' \
        --out build/lib --work build/char

It writes ``build/lib/arith__tt_025C_1v80.lib`` and
``build/lib/arith__ss_100C_1v60.lib``, prints the side states that it
picked for every arc, and ends with a line that counts the ngspice
processes, transients and operating points and gives the wall time and
the summed time of the processes. The sizing studies (``make sizing``) run
the same command on each candidate's sized schematic, without a LEF and at
their own slews and loads. The options are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Option
     - Meaning
   * - ``--library FILE``
     - The library description: cells, their inputs, outputs and Liberty
       functions, and the corners (Section 7.2). Required.
   * - ``--netlist PATTERN``
     - Each cell's netlist, ``{cell}`` standing for its name. Its
       ``.subckt`` must have exactly the cell's pins and VPWR, VGND, VPB
       and VNB. Required.
   * - ``--lef PATTERN``
     - Each cell's LEF, whose SIZE gives the Liberty area. Without it the
       cell groups carry no area attribute, and the command prints a line
       that says so. ``make liberty`` always gives it.
   * - ``--out DIR``
     - The folder of the Liberty files. Required.
   * - ``--work DIR``
     - The run folders, one an ngspice process (default ``build/char``).
   * - ``--jobs N``
     - ngspice processes at once (default the cores that the process may
       use, so ``taskset`` limits it).
   * - ``--cell NAME``, ``--corner NAME``
     - Characterise only these cells or corners. Each may be given more
       than once.
   * - ``--simulator PATH``
     - The simulator, run as ``PATH -b deck.sp`` (default ``ngspice``).

The exit status is 0 when every Liberty file is written and 2 otherwise. A
missing or garbled input, a run that exits with an error, a log line that
starts with ``error``, and a measurement that is missing, given twice, not
a finite number, or in a file that ends before its last line all stop the
command with the deck's name and the file, and no Liberty file is written.
An output that has not settled by the end of its run and an input charge
of the wrong sign stop it too.

7.2 Conditions
~~~~~~~~~~~~~~

The description file ``cells/lib/library.toml`` holds the library's name,
the kit, the kit's combined models (``libs.tech/combined/sky130.lib.spice``),
the corners and the cells. Functions are written in Liberty's operators,
and the bench generator reads the same file. The conditions of every run
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Item
     - Value
   * - Corners
     - tt_025C_1v80 (tt, 1.80 V, 25 C) and ss_100C_1v60 (ss, 1.60 V, 100 C)
   * - Input slews (index_1)
     - the seven index points of the kit's fa_1 COUT tables at that corner,
       0.01 to 1.5 ns at tt and 0.01 to 5.0 ns at ss, as 20% to 80% times
   * - Loads (index_2)
     - the seven index points of the same tables, 0.0005 to 0.156565 pF at
       tt and 0.0005 to 0.341044 pF at ss, on every output at once
   * - Driver
     - A straight ramp, 0% to 100% in the slew over 0.6, after a 50 ps
       lead, from the operating point of the initial inputs. Each Liberty
       file declares this ramp as its default normalized_driver_waveform,
       beside its thresholds.
   * - Thresholds
     - delay from 50% of the input to the last 50% crossing of the output,
       slew from 20% to 80% of the output
   * - Supplies
     - VPWR and VPB on one source, and VGND and VNB at 0 V. Each input has
       a source of its own.
   * - Integration
     - ``method=gear``, gmin 1e-15 S and a largest step of 5 ps. At every
       load the points after the fastest slew take a tenth of the least
       output slew that the fastest gave, from 5 ps to 100 ps.
   * - End of a run
     - When the input ramp has ended and every switched output is within
       5% of its rail. An energy run then goes on to twice that time.
   * - Side state
     - Every stimulus of every input is run at four probe points: the
       centre point (fourth slew, fourth load), the centre slew with the
       heaviest load, and the slowest slew with the lightest and with the
       heaviest load. For each arc (output, input, sense, output edge) the
       slowest side state at each probe point is kept, and at every table
       point the slowest of the kept states gives the delay, slew and
       energy.
   * - Internal energy
     - the supply's energy less its leakage over the run and less
       C_load V V_out for each rising output, at the first, centre and
       last slew and load; rise_power and fall_power of an output and input
       are the mean over the input's senses
   * - Pin capacitance
     - the input source's charge over the swing at the centre point, the
       mean over the side states of each edge; capacitance is the mean of
       rise_capacitance and fall_capacitance
   * - Leakage
     - the supply current at the operating point of every input state,
       times the supply, with its ``when``; cell_leakage_power is the mean

Internal energy is the whole cell's energy of the input edge, so an edge
that switches two outputs counts its energy under both. This is how
signoff's arcs check compares it, and a power analysis that sums every
switched arc of one edge counts that energy once an output.

7.3 Runs
~~~~~~~~

Each ngspice process loads the models once and steps through its points
with ``alter`` in ``.control``, with one thread (``set num_threads=1``).
The first process of a cell and corner (``build/char/CORNER/CELL/probe``)
runs the side states and the leakage. As soon as it has been read, one
process for each input pin of that cell and corner
(``build/char/CORNER/CELL/PIN``) runs every table point of the pin's
kept side states, and the longest waiting deck starts first. Each point
writes its measurements to a file of its own (``point00000.txt``), which
ends with a line ``end``.

7.4 Cost
~~~~~~~~

The figures below are those of ``make liberty`` for the four central cells
at both corners. The first row is the run that wrote the committed
Liberty, on the machine's 8 cores, and the second the same step in
``.ci/run`` on a clean clone of this landing. Both have 38 ngspice
processes, each with one model load, 16,438 transients and 152 operating
points. The last two rows are the same step in ``.ci/run`` on a clean clone
of an earlier landing, whose CMP42_X1 and RBA_X1 were two mirror adders and whose side
states were probed at two points (14,050 transients), once on 8 cores and
once bound to 2 (``taskset -c 0,1``), where ``--jobs`` follows the cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - Summed process time
   * - ``make liberty``, 8 cores
     - 203 s
     - 1,376 s
   * - ``.ci/run``, 8 cores, this landing
     - 225 s
     - 1,576 s
   * - ``.ci/run``, 8 cores, earlier landing
     - 653 s
     - 4,756 s
   * - ``.ci/run``, 2 cores, earlier landing
     - 2,110 s
     - 4,215 s

A model load takes 7 to 11 s of a process's time. The fast structure's
transients are shorter than the mirror adders', so the run takes under a
third of the earlier process time with more transients. Over both corners
123 of the 228 arcs keep more than one side state: 13 of FA_X1's 36, 44 of
CMP42_X1's 84 and 66 of RBA_X1's 84. With probes only at the centre point
and at the centre slew with the heaviest load, signoff's arcs check found
RBA_X1's AN to CP rise (negative sense) at ss_100C_1v60, 1.775 ns and
0.5 fF, 14.1% slower from another side state than the table. The probes at
the slowest slew were added for it. In the landing before that, probing the
centre alone left four arcs of the mirror-adder RBA_X1's SN 27% to 39% too
fast under a heavy load.

7.5 RC extraction against C-only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

FA_X1 was characterised at tt on both extractions of its layout by ``make
rc-study``, each on the characteriser's own decks. The target writes a
configuration that differs from signoff/arith.toml only by
``parasitics = "rc"``, extracts the RC netlist with ``signoff extract``,
characterises FA_X1 on each netlist and compares every table point of the
two Liberty files with lib/compare.py.

Taken point by point against the C-only Liberty, the RC Liberty's delays
are 5.7% higher in the mean (−0.1% to +10.2%) and its slews 10.8% higher
(+3.6% to +16.7%). The slowest delay at the centre point is 582.4 ps on
the C-only netlist and 627.6 ps on the RC one. The cost of the two runs is
below.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Transients
     - Summed process time
     - Wall time on 8 cores (4 processes)
   * - C-only
     - 881
     - 114 s
     - 49 s
   * - RC
     - 832
     - 391 s
     - 168 s

A transient of the RC netlist takes about 4.6 times as long as one of the
C-only netlist (0.43 s against 0.093 s, model loads left out). The whole
``.ci/run`` takes 49.1 min on 2 cores with the C-only netlist, of which
characterisation takes 35.2 min. On RC, characterisation alone would take
about 150 min on 2 cores, before signoff's checks simulate the slower
netlist too, so CI could not end within 60 minutes on 2 cores and the
library stays on the C-only netlist.

8. Verilog models
-----------------

``aplint verilog`` writes one functional model ``CELL.v`` for every cell of
a Liberty file, and ``make verilog`` runs it on the typical Liberty::

    build/target/release/aplint verilog --liberty build/lib/arith__tt_025C_1v80.lib \
        --out build/verilog

Each model has one input or output port for every pin, in the Liberty's
order, one continuous assignment for every output from its Liberty
function, and a ``specify`` block with one path ``(IN => OUT) = (RISE,
FALL)`` for each input and output that a timing group joins. RISE and
FALL are cell_rise and cell_fall at the table's centre point in ns, the
greater of the two timing groups where the output is not unate in the
input. The file's first lines name the Liberty that it was written from.
Liberty binds exclusive or ahead of and, and Verilog the other way round,
so the writer parses each function and adds parentheses where the two
meet. An unknown operator, a function of a pin that is not an input, a
timing group without a related pin or a table without a centre point is
an input error, and a missing or garbled Liberty gives exit status 2
before any file is written.

aplint reads Liberty with a reader of its own. It takes groups, simple and
complex attributes, comments and line continuations, and a missing
semicolon, an unterminated string, comment or group, a values row shorter
or longer than its index, an index that does not increase, and a number
that does not parse (nan and inf among them) are input errors with their
line. It reads the kit's 13 MB typical Liberty in about 0.2 s.
