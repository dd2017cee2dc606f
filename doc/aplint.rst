aplint manual
=============

1. Function
-----------

aplint reads a standard-cell library's GDS and LEF beside the kit's
technology LEF and LEF/DEF layer map, and gives each cell a verdict of pass
or fail. A cell passes when no check finds anything in it. Every finding
names its cell, its check, its kind, its cause and its place in the cell's
own microns. aplint runs no DRC deck and no LVS, and its verdicts are not
sign-off, which is the ``signoff`` command's.

At this release aplint has two checks, ``grid`` and ``lef``. The wells,
abutment, pin access and Liberty checks of the architecture are not built
yet and are listed in ``signoff/pending``.

2. Command line
---------------

The only command is ``check``. The library's own rules are read from its
specification file, ``spec/arith.toml`` for arith::

    aplint check --spec spec/arith.toml --gds build/gds/FA_X1.gds --lef lef/FA_X1.lef

The options are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Option
     - Meaning
   * - ``--spec FILE``
     - The specification file. Required.
   * - ``--gds FILE``
     - A GDS file of the library. May be given more than once, and a cell
       may be in one file only.
   * - ``--lef FILE``
     - A cell LEF file. May be given more than once. Every MACRO is a cell
       of the library.
   * - ``--techlef FILE``
     - The technology LEF. By default it is the specification's
       ``[kit] techlef`` under ``$PDK_ROOT/NAME``.
   * - ``--layer-map FILE``
     - The LEF/DEF layer map. By default it is the specification's
       ``[kit] layer_map`` under ``$PDK_ROOT/NAME``.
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
       line is wrong. The message names the file, and no verdict is given.

3. Inputs
---------

The GDS is read with gds21 and the cell LEF with lef21. The technology LEF
and the layer map are read by readers of aplint's own, which stop with
status 2 at any statement that they do not know. The database unit is taken
from the GDS units record in metres. Every coordinate is held as a whole
number of 0.0001 um, so GDS and LEF values meet exactly. Placed structures
are flattened into the cell, and their labels are dropped, because they
name the pins of the placed cell.

The specification file holds the sections below. Rule values (site size,
manufacturing grid, track pitch and offset, via shapes) are read from the
technology LEF and are not repeated in it.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Section
     - Keys
   * - ``[kit]``
     - ``name``, the kit's folder under ``$PDK_ROOT``, and ``techlef`` and
       ``layer_map``, the two kit files under it.
   * - ``[row]``
     - ``site``, ``height_um`` (which must equal the site's height) and
       ``outline``, the GDS layer of the boundary marker.
   * - ``[lattice]``
     - ``columns`` and ``rows``, the vertical and horizontal routing layers
       whose pitch and offset give the routing lattice, ``min_points``,
       the lattice crossings that a signal pin must hold, and ``pin_vias``,
       the via whose shape must fit on a pin of each layer.
   * - ``[wells]``
     - ``drawing`` and ``labels``, GDS layers of the wells that the map
       does not name, and ``substrate``, the well layer that stands for the
       undrawn substrate outside the n-well.
   * - ``[nets]``
     - ``local``, ``poly``, ``tap`` and ``licon``. Through licon, li1 joins
       poly and taps. A tap joins the well that it lies in, or else the
       substrate. Diffusion is left out, so devices join no nets.

4. Checks
---------

4.1 grid
~~~~~~~~

The grid check judges the LEF SIZE, SITE and ORIGIN, every LEF coordinate
and GDS vertex, and the place of every signal pin. Its kinds of finding are
below.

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
   * - ``pin_layer``
     - A signal pin has no routing-layer shape, or lies on a layer for
       which the specification names no via.
   * - ``pin_off_lattice``
     - A signal pin holds fewer lattice crossings than ``min_points`` on
       its own layer, which is its highest routing layer. A crossing counts
       when the via's shape on that layer, centred on it, lies wholly on
       the pin's shapes. The finding names the nearest crossing and the
       via area that it leaves off the pin.
   * - ``no_layout``
     - No GDS structure has the cell's name, so its vertices are not
       judged.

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
   * - ``pin_off_shape``
     - A LEF pin rectangle does not lie wholly on GDS shapes of its layer
       on a net labelled with the pin's name. A substrate pin must stay out
       of the n-well, and the substrate must carry its name.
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
     - A polygon or path is not Manhattan, a path is round-ended, or a
       placement is turned by other than a quarter turn or magnified, so
       its layer is not judged there.
   * - ``no_layout``
     - No GDS structure has the cell's name.

Metal on a pin's own net need not be covered by the pin. A LEF pin that
leaves part of its net's metal uncovered therefore passes, as Section 9 of
the architecture requires of a pin inset by one grid unit.

5. Reports
----------

Without ``--list`` the terminal shows a table with one row per cell and one
column per check, followed by every finding of a failing cell, one a line:
cell, check, kind, place and cause. With ``--list`` it shows every finding
and then a summary of the counts by kind, which names each finding of a
kind that has eight or fewer.

The JSON report holds the inputs, the checks run, and for each cell its
verdict and each check's verdict, findings and figures. A finding holds
``cell``, ``check``, ``kind``, ``cause``, ``x_um`` and ``y_um``, and
``area_um`` (x1, y1, x2, y2) where the finding is an area. The KLayout
marker database holds one item a finding, in a category named after its
check, with a box on the finding's place and its kind and cause as text.

6. The kit list
---------------

``make kit-list`` runs ``aplint check --list`` over the whole of
sky130_fd_sc_hd (437 cells) with ``spec/arith.toml``. It gates nothing. Its
summary is committed as ``doc/kit_list.txt``, and signoff's rebuilt check
holds it equal to the one just written.

The whole kit list (both checks on all 437 cells, reading the kit's GDS and
LEF) takes 0.36 s of wall time and 44 MB on one thread, the median of ten
runs of the command below on this project's 8-core machine, with the
slowest run at 0.38 s. Bound to one core (``taskset -c 0``), the median is
0.41 s. ::

    for i in $(seq 10); do
        /usr/bin/time -f "%e s %M kB" build/target/release/aplint check --list \
            --spec spec/arith.toml \
            --gds $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
            --lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef > /dev/null
    done
