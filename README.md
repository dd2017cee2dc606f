# aplint and the arith cell library

arith is a library of redundant-binary and compressor cells for the SKY130
sky130_fd_sc_hd row, drawn in Magic Tcl, characterised with ngspice and placed
and routed in a small block. aplint is a Rust checker that reads a cell
library's GDS, LEF and Liberty beside the kit and gives a verdict for each cell:
wells that stop short of the cell edge, pins off the site grid or off their
tracks, LEF pins that left their shapes, inputs that the router cannot reach
and unbalanced Liberty arcs. The arith cells must pass aplint, and patched
copies of them must fail it.

## Set-up

The machine needs the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`),
Magic, Netgen, KLayout, ngspice, OpenROAD, Yosys, Rust (cargo, with
`RUSTUP_HOME` set where the toolchain lies) and `signoff`, the machine's
sign-off command. Two commands build and test everything:

    make          # aplint, every cell (layout, GDS, LEF, extracted netlist), its Liberty and
                  # Verilog, the bench decks, aplint on the library
    make check    # tests, the kit list, the open items, then signoff run signoff/arith.toml

`make check` is the test command that CI runs (`.ci/run` installs what it
needs and calls it). It runs aplint on the library (a failing cell stops it),
the exhaustive test of the Verilog models against the equations of the
specification, aplint's own tests and the tests of the project's studies,
benches and faults, lists
the cells of the kit's hd and hdll libraries with aplint (`make kit-list` and
`make kit-list-hdll`, not gated), prints the open
items and runs `signoff run signoff/arith.toml` whole, and its last line is
signoff's verdict. Only a last line of
`SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending` with its reason.

## aplint

`make aplint` builds the checker as `build/target/release/aplint`. Today it
has two checks: `grid` (row height, whole sites, the manufacturing grid and
signal pins on the routing lattice) and `lef` (the LEF abstract against the
GDS: outline, pin shapes on their own metal, pins without a port, own-net
metal outside the pin shapes, labels, joined nets and metal outside every
OBS). The wells, tap distance, abutment, pin access, routing and Liberty
checks are listed in `signoff/pending`. A run on one cell, and the command
that opens its markers over the layout in KLayout:

    build/target/release/aplint check --spec spec/arith.toml \
        --gds build/gds/FA_X1.gds --lef lef/FA_X1.lef --lyrdb build/aplint/fa_x1.lyrdb
    klayout build/gds/FA_X1.gds -m build/aplint/fa_x1.lyrdb

aplint reads GDS, cell LEF, the kit's technology LEF, LEF/DEF layer map and
KLayout layer properties, and a specification file in TOML. It does not
read the Magic technology file, DEF or GDS properties, and it sets LEF
PROPERTY statements aside and counts them. doc/aplint.rst is its manual
and gives the value form of every key of the specification file.

aplint is also the library's characteriser. `aplint characterise` runs
ngspice in batch on the netlists that `signoff extract` writes and writes
NLDM Liberty at tt_025C_1v80 and ss_100C_1v60 (`make liberty`), and
`aplint verilog` writes the Verilog models with their specify delays from
the typical Liberty (`make verilog`). Both read the cells' pins, functions
and corners from cells/lib/library.toml, which the bench generator also
reads.

## Layout of the repository

| folder | contents |
|---|---|
| aplint/ | the Rust crate of aplint, the library checker (doc/aplint.rst is its manual) |
| spec/ | aplint's specification file of the arith library |
| cells/ | Magic Tcl layout, hand-written schematic and pre-layout sizing study of each cell (`make sizing`); shared Tcl procedures, the mirror adder and fast compressor bodies, the sizing study (which runs `aplint characterise` on each sized schematic) and library.toml (the cells' pins, functions and characterisation corners) in cells/lib |
| benches/ | the own bench of each central cell beside its kit reference, which signoff runs after extraction; the decks are written by benches/generate.py (`make benches`) and their figures by benches/figures.py |
| lef/, lib/, verilog/ | committed views, each equal to its rebuilt copy: Magic's LEF, the Liberty of `aplint characterise` and the Verilog of `aplint verilog`; lib/summary.py writes the datasheet's table of Liberty figures, on the Python scripts' Liberty reader lib/liberty.py |
| signoff/ | arith.toml, the locked arith.limits.toml and the list of open items |
| tests/ | tests of the sizing studies, of the benches and the Liberty and their second simulations, of the cell description, of aplint's reports and of the fault margins, and the exhaustive test of the Verilog models against the equations (tests/models, `make models`); tests/faults holds the fault patches that signoff plants, and tests/cases the hand-written inputs |
| doc/ | datasheet, aplint manual, the summaries of the two kit lists and the design review table |

Build output goes to build/ and is never committed.
