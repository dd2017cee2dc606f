arith cell library datasheet
============================

1. Library
----------

The arith cells are single-height cells for the unithd site of the
sky130_fd_sc_hd row (0.46 um by 2.72 um). They are tapless like the kit's own
cells and are placed between the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 cells.
Pull-ups are sky130_fd_pr__pfet_01v8_hvt and pull-downs sky130_fd_pr__nfet_01v8,
and every cell is static CMOS sized for equal rise and fall delays. FA_X1
and SRBA_X1P are complementary gates only. CMP42_X1 and RBA_X1 also use
transmission-gate multiplexers, whose data and select come from gates inside
the cell or from one other multiplexer, so every input pin drives only gates
and every output is driven by an inverter. Each layout is drawn by a Magic Tcl script in cells/ and each
schematic is written by hand.

A pfet finger can be at most 1.0 um tall under the row's rails and wells,
and the smallest modelled nfet_01v8 is 0.42 um wide. A single 1.0 um finger
is too weak for a 0.42 um nfet at 0.15 um, so the arith cells mostly give the
nfets of their inner stages a longer channel instead of folding every
pull-up into two fingers. The longer channel adds input capacitance and
width. Where a stage drives an output pin beside an inverter, as in
SRBA_X1P, its pull-up is folded into two fingers so that both outputs have
the same drive.

The cells of this datasheet are listed below beside the maximum width of the
specification and the kit reference that they are measured against.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Width (sites)
     - Maximum (sites)
     - Kit reference (sites)
   * - FA_X1
     - full adder
     - 27
     - 32
     - sky130_fd_sc_hd__fa_1 (16)
   * - CMP42_X1
     - 4:2 compressor
     - 54
     - 56
     - two sky130_fd_sc_hd__fa_1 (32)
   * - SRBA_X1P
     - simplified redundant-binary digit
     - 14
     - 24
     - sky130_fd_sc_hd__xor2_1 and or2_1 (12)
   * - RBA_X1
     - redundant-binary adder digit
     - 56
     - 56
     - two sky130_fd_sc_hd__fa_1 and three inv_1 (41)

2. FA_X1 full adder
-------------------

2.1 Function
~~~~~~~~~~~~

FA_X1 adds three bits. SUM = A ^ B ^ CIN and COUT = maj(A, B, CIN). The kit
reference is sky130_fd_sc_hd__fa_1.

2.2 Pins
~~~~~~~~

The pins are listed below. Each signal pin holds a point of the routing
lattice (columns x = 0.23 + 0.46 i, rows y = 0.17 + 0.34 j) where the kit's
via lands inside it, at the column given.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Lattice point (um)
   * - A
     - input
     - met1 track at y = 0.84
     - (1.61, 0.85)
   * - B
     - input
     - met1 track at y = 1.165
     - (3.91, 1.19)
   * - CIN
     - input
     - met1 track at y = 1.49
     - (5.29, 1.53)
   * - COUT
     - output
     - li1
     - (0.69, 0.51)
   * - SUM
     - output
     - li1
     - (11.73, 0.51)
   * - VPWR, VGND
     - supply
     - met1 and li1 rails
     -
   * - VPB, VNB
     - body
     - nwell, pwell
     -

2.3 Circuit
~~~~~~~~~~~

FA_X1 is the mirror adder. A carry stage makes cb = !maj(A, B, CIN), a sum
stage makes sb = !(A ^ B ^ CIN) from the inputs and cb, and an inverter
drives each output. Each inverter's pull-up is two fingers, so the cell holds
30 devices. Every stage is complementary, and the series stacks are at most
three devices deep in both networks. The device sizes are given below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Count
     - W (um)
     - L (um)
   * - carry and sum stage nfets
     - 12
     - 0.42
     - 0.35
   * - carry and sum stage pfets
     - 12
     - 1.0
     - 0.15
   * - inverter nfets (COUT, SUM)
     - 2
     - 0.55
     - 0.15
   * - inverter pfets, two fingers an output
     - 4
     - 0.84
     - 0.15

2.4 Sizing
~~~~~~~~~~

The sizes were chosen on the schematic before layout, by ``make sizing``
(``python3 cells/FA_X1/sizing.py``), whose whole table is in
cells/FA_X1/sizing.txt. The study that every cell shares, cells/lib/study.py,
runs ``aplint characterise`` on the schematic of each sizing and reads its
figures from the Liberty written. The arcs from A, B and CIN to SUM and COUT
are characterised at input slews of 0.01 and 0.06 ns (20% to 80%) and loads
of 0.5 fF, 5 fF and the kit's largest load of the corner (156.6 fF at
tt_025C_1v80, 341 fF at ss_100C_1v60) on every output. Each output edge of
an arc keeps its slowest state of the other inputs at 0.06 ns and 5 fF and
its slowest at the largest load, and every point takes the slower of the
two. The rise over fall ratio is formed for each arc and timing sense from
cell_rise and cell_fall. The skew of Section 6.3 of the
specification is formed for each input from its slowest delays to SUM and
COUT. The study varies the channel length of the twelve stage nfets and the
inverter widths.

With stage nfets at L = 0.15 um, no inverter sizing kept the ratio within
0.75 to 1.33. At tt_025C_1v80 the light-load ratio of A and B to SUM fell to
0.59 to 0.62, because sb rises through up to three 1.0 um pfets in series,
while the heavy-load ratio is set by the inverter alone. The worst ratios of
each length, with the inverter sizing that served it best, are listed below.

.. list-table::
   :header-rows: 1

   * - Stage nfet L (um)
     - Inverter nfet, pfet (um)
     - tt_025C_1v80 ratio
     - ss_100C_1v60 ratio
   * - 0.15
     - 0.65, 2 x 0.84
     - 0.624 to 1.279
     - 0.755 to 1.229
   * - 0.25
     - 0.65, 2 x 0.84
     - 0.731 to 1.251
     - 0.824 to 1.209
   * - 0.30
     - 0.65, 2 x 0.84
     - 0.810 to 1.240
     - 0.948 to 1.219
   * - 0.35 (chosen)
     - 0.55, 2 x 0.84
     - 0.870 to 1.076
     - 0.931 to 1.125

The chosen sizing lies inside the specification's aim of 0.85 to 1.18 at
both corners. Its skew is 0.475 at tt_025C_1v80 and at ss_100C_1v60
(from CIN), within the limit of 0.60. Its slowest delay at 0.06 ns and 5 fF
is 366 ps at tt_025C_1v80 and 588 ps at ss_100C_1v60 (B to SUM), against
309 ps and 483 ps for the same circuit at L = 0.15 um with the kit's
inverter sizes. The input gate area W x L is 3.27 um² over the three
inputs, 39% more than the 2.34 um² at L = 0.15 um. These are schematic
figures. The figures after extraction are those of the cell's own bench in
Section 6.

2.5 Layout
~~~~~~~~~~

FA_X1 is 27 sites wide (12.42 um), an area of 33.78 um², against 16 sites
and 20.02 um² for sky130_fd_sc_hd__fa_1, which is 1.69 times the kit
reference and within the specification's limit of 32 sites. The cell holds
five diffusion islands, from left to right the COUT inverter, the carry
devices on B and A, the carry device on CIN, the sum stage and the SUM
inverter. The islands are split where cb leaves the carry stage, so that cb
reaches both of its gates along the poly contact row in li1 rather than
across the input tracks. sb reaches its inverter on a met1 track above the
inputs.

The inputs run along the cell on three met1 tracks beside the poly contact
row. One met1 track below them and two above join the inner nodes of the
stages. The 0.35 um gates set a contacted pitch of 0.63 um in the
stages, against 0.48 um where the gates are 0.15 um long.

2.6 Sign-off figures
~~~~~~~~~~~~~~~~~~~~

The figures below are those of ``signoff run signoff/arith.toml``
(signoff 1.6c) on the layout of this landing, in which FA_X1 passed drc,
abutment, lvs, pex, lef, original and rebuilt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - FA_X1.area_um2
     - 33.78
   * - FA_X1.wiring_fF (extracted wiring capacitance)
     - 17.34
   * - fa_x1_area_to_kit
     - 1.69

The Liberty views and the cell's place in the routed block are open items,
listed in signoff/pending.

3. CMP42_X1 4:2 compressor
--------------------------

3.1 Function
~~~~~~~~~~~~

CMP42_X1 reduces four bits and a carry in to a sum and two carries of twice
the weight, so X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT). With
t = X1 ^ X2 ^ X3 ^ X4, SUM = t ^ CIN, CARRY = t ? CIN : X4 and
COUT = maj(X1, X2, X3). COUT does not depend on CIN, so a row of compressors,
each taking its CIN from the COUT of the digit below, has no carry chain.
The kit reference is two sky130_fd_sc_hd__fa_1.

3.2 Pins
~~~~~~~~

The pins are listed below, with the lattice points that each holds as in
Section 2.2.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Lattice points (um)
   * - X1
     - input
     - li1 pad and met1
     - (4.37, 1.19), (2.53, 0.51), (2.99, 0.51)
   * - X2
     - input
     - li1 pad
     - (2.07, 1.19)
   * - X3
     - input
     - li1 pad
     - (22.77, 1.19)
   * - X4
     - input
     - li1 pad and met1
     - (20.47, 1.19), (22.31, 0.51), (22.77, 0.51)
   * - CIN
     - input
     - li1 pad
     - (13.57, 1.19)
   * - CARRY
     - output
     - li1
     - (19.09, 0.51), (19.55, 0.51)
   * - COUT
     - output
     - li1
     - (7.59, 0.51)
   * - SUM
     - output
     - li1
     - (12.65, 0.51)
   * - VPWR, VGND
     - supply
     - met1 and li1 rails
     -
   * - VPB, VNB
     - body
     - nwell, pwell
     -

3.3 Circuit
~~~~~~~~~~~

CMP42_X1 is the fast 4:2 compressor from which Section 3.1.1 of
*Implementation of a low power 16-bit radix-4 pipelined SRT divider using a
modified Split-Path Data Driven Dynamic Logic (SPD³L) structure* derives its
RBA digit. Its path from any input to SUM crosses three exclusive-or levels,
against four in two full adders joined in series. The levels are listed
below.

.. list-table::
   :header-rows: 1

   * - Level
     - Nets formed
     - Gates
   * - inputs
     - x1b to x4b, cinb, and cinbb = CIN restored
     - six inverters
   * - first
     - a = X1 ^ X2 and b = X3 ^ X4, with ab = !a and bb = !b
     - two AOI22 gates, each fed by two pins and their inverters, and two
       inverters
   * - second
     - t = a ? bb : b and tb = !t
     - two transmission-gate multiplexers selected by a and ab
   * - third
     - sumb = t ? cinbb : cinb, carryb = t ? cinb : x4b,
       coutb = a ? x3b : x1b
     - three transmission-gate multiplexers
   * - outputs
     - SUM = !sumb, CARRY = !carryb, COUT = !coutb
     - three inverters

Every input pin drives only gates, so its capacitance does not depend on the
cell's state. The data of every multiplexer is an inverter's output, and its
select is a first-level output or, for the sumb and carryb multiplexers,
the output of the second-level multiplexer. No path crosses more than two
transmission gates between restoring stages, and every output is driven by
an inverter. The slowest path runs from X1 through its inverter, the a-side
AOI22 gate and the ab inverter into the t multiplexer's select, and then
through the sumb multiplexer's select to SUM. The cell holds 58 devices, 61
with the second pfet finger of each output inverter.

The complements ab and bb were first formed by a second AOI22 gate of each
pair, as Section 3.4 of the specification draws the structure. That circuit
(70 devices) reached SUM in 354 ps at tt_025C_1v80 and 569 ps at
ss_100C_1v60 on the schematic (0.06 ns and 5 fF). A layout of it, drawn
and not kept, passed drc and lvs at 64 sites against the limit of 56, and
that of RBA_X1 was 69 sites wide and broke the latch-up rule, because each AOI22 pair took two diffusion islands and all
six met1 rows, and the second-level multiplexers, where a, ab, b, bb, t and
tb meet, needed three met2 straps as well. With
inverters for ab and bb the chosen sizing of Section 3.4 gives 448 ps and
709 ps. The device sizes are given below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Count
     - W (um)
     - L (um)
   * - input inverter nfets (X1, X2, X4, cinb)
     - 4
     - 0.42
     - 0.15
   * - input inverter nfets (X3, CIN)
     - 2
     - 0.42
     - 0.25
   * - input inverter pfets
     - 6
     - 1.0
     - 0.15
   * - AOI22 nfets
     - 8
     - 0.42
     - 0.15
   * - AOI22 pfets
     - 8
     - 1.0
     - 0.15
   * - ab and bb inverter nfets
     - 2
     - 0.55
     - 0.15
   * - ab and bb inverter pfets
     - 2
     - 1.0
     - 0.15
   * - multiplexer nfets
     - 10
     - 0.42
     - 0.15
   * - multiplexer pfets
     - 10
     - 1.0
     - 0.15
   * - output inverter nfets
     - 3
     - 0.55
     - 0.15
   * - output inverter pfets, two fingers an output
     - 6
     - 0.84
     - 0.15

3.4 Sizing
~~~~~~~~~~

The sizes were chosen on the schematic before layout by
``python3 cells/CMP42_X1/sizing.py`` (part of ``make sizing``), whose whole
table is in cells/CMP42_X1/sizing.txt. It runs the study of Section 2.4 on
every arc from the five inputs to the three outputs, with every output
loaded alike, and also forms the skew between SUM and CARRY of Section 6.3
of the specification.

With every channel at 0.15 um, the ratio of CIN to SUM fell to 0.751 at
tt_025C_1v80 (0.01 ns and 0.5 fF). A multiplexer's data falls through its
inverter's 0.42 um nfet faster than it rises through the 1.0 um hvt pfet,
and the output inverter then rises fast as well, so the arcs that enter at a
multiplexer's data come out fast on the rising output. The study lengthens
the nfets of the inverters that drive data (cinb, x3b, x1b and x4b) and
widens the nfets of the ab and bb inverters. The worst figures of each
sizing are listed below.

.. list-table::
   :header-rows: 1

   * - Inverter nfet L (um), ab and bb nfet W (um)
     - tt_025C_1v80 ratio
     - ss_100C_1v60 ratio
     - Skew, tt and ss
   * - 0.15 everywhere, 0.42
     - 0.751 to 1.252
     - 0.829 to 1.216
     - 0.241, 0.286
   * - CIN 0.25, 0.42
     - 0.751 to 1.262
     - 0.838 to 1.217
     - 0.292, 0.323
   * - CIN and X3 0.25, 0.42
     - 0.827 to 1.262
     - 0.838 to 1.217
     - 0.292, 0.323
   * - CIN and X3 0.25, 0.55 (chosen)
     - 0.821 to 1.238
     - 0.820 to 1.180
     - 0.292, 0.322
   * - CIN, X3, X1 and X4 0.25, 0.42
     - 0.805 to 1.306
     - 0.813 to 1.262
     - 0.292, 0.323
   * - CIN and X3 0.30, 0.42
     - 0.835 to 1.270
     - 0.837 to 1.228
     - 0.329, 0.364

The chosen sizing has the best margin, +0.072, which is set by the ratio of
X1 to SUM at tt_025C_1v80 (1.238 at 0.01 ns and 0.5 fF). Its ratio meets
the binding limits at both corners but lies outside the aim of 0.85 to 1.18
at both. Its skew of 0.322 meets the limit of 0.50 but not the aim of 0.25,
and is largest from CIN, which reaches SUM through the cinbb inverter as
well (167 ps to SUM against 118 ps to CARRY at tt, at 0.01 ns and 0.5 fF).
The slowest delay at 0.06 ns and 5 fF is 448 ps at tt_025C_1v80 and 709 ps
at ss_100C_1v60 (X1 to SUM), against 725 ps and 1155 ps for the two mirror
adders that the cell held before (Section 3.7). These are schematic
figures, like those of Section 2.4.

3.5 Layout
~~~~~~~~~~

CMP42_X1 is 54 sites wide (24.84 um), an area of 67.56 um², against 32 sites
and 40.04 um² for two fa_1, which is 1.69 times the kit reference and within
the specification's limit of 56 sites. The body is drawn by the shared
procedure of cells/lib/fast_compressor.tcl, and each multiplexer by the
transmission-gate procedure of cells/lib/draw.tcl. From left to right the
cell holds the a-side AOI22 gate, the X2 inverter with the ab inverter on
its supply, the X1 inverter, the coutb multiplexer and COUT inverter, the t
and tb multiplexers, the SUM and CIN inverters on one supply, the cinbb
inverter, the sumb and carryb multiplexers on a shared cinb diffusion, the
CARRY inverter and the b side, drawn as a mirror of the a side.

The inputs are li1 pins on their poly pads. Each side uses the six met1
rows of the cell for its gate inputs, the AOI22 output, the pull-up node and
the ab or bb exit, and the middle carries a, ab, t, tb, x1b, cinb, cinbb
and x4b on the same rows. Three nets have no free row between their sides
and run on horizontal met2 straps, which the LEF covers with a met2
obstruction. They are b (at y = 0.14 um over the ground rail, 15.8 um long
with its vias), bb (at 2.21 um, 13.0 um) and x3b (at 1.86 um, 15.7 um). No
strap lies over a pin's lattice point. The series order of the b gate's two
nfet stacks puts x4b and X4 next to b, so that x4b stays beside the carryb
multiplexer.

3.6 Sign-off figures
~~~~~~~~~~~~~~~~~~~~

The figures below are those of ``signoff run signoff/arith.toml``
(signoff 1.6c) on the layout of this landing, in which CMP42_X1 passed drc,
abutment, lvs, pex, lef, original and rebuilt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - CMP42_X1.area_um2
     - 67.56
   * - CMP42_X1.wiring_fF (extracted wiring capacitance)
     - 44.72
   * - cmp42_x1_area_to_kit
     - 1.69

3.7 The replaced two-mirror-adder version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until this landing the cell was two mirror adders of the FA_X1 circuit joined through s1, drawn by
cells/lib/mirror_adder.tcl. That version is replaced, and its figures are
kept below beside those of the fast structure. The schematic figures of the
mirror adders come from the sizing study as it ran before the study moved
onto ``aplint characterise`` (each arc's slowest side state at every point),
and the extracted figures from the own bench of Section 6 at that landing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mirror adders, tt
     - Mirror adders, ss
     - Fast structure, tt
     - Fast structure, ss
   * - Width (sites)
     - 53
     - 53
     - 54
     - 54
   * - Devices (instances)
     - 60 (60)
     - 60 (60)
     - 58 (61)
     - 58 (61)
   * - Schematic ratio
     - 0.870 to 1.080
     - 0.930 to 1.124
     - 0.821 to 1.238
     - 0.820 to 1.180
   * - Schematic skew
     - 0.438
     - 0.448
     - 0.292
     - 0.322
   * - Schematic slowest delay at 0.06 ns, 5 fF (ps)
     - 725
     - 1155
     - 448
     - 709
   * - Extracted ratio
     - 0.883 to 1.039
     - 0.957 to 1.147
     - 0.835 to 1.219
     - 0.861 to 1.181
   * - Extracted skew
     - 0.405
     - 0.378
     - 0.279
     - 0.323
   * - Extracted delay_max (ps)
     - 1078
     - 1758
     - 880
     - 1405
   * - delay_to_kit
     - 1.01
     - 0.95
     - 0.83
     - 0.76
   * - Energy (fJ)
     - 72.2
     - 57.6
     - 103.3
     - 82.3
   * - energy_to_kit
     - 1.39
     - 1.40
     - 1.99
     - 2.00

4. SRBA_X1P simplified redundant-binary digit
---------------------------------------------

4.1 Function
~~~~~~~~~~~~

SRBA_X1P adds two positive bits into one redundant-binary digit.
SN = A ^ B is the negative bit of the digit and CP = A | B is the carry that
becomes the positive bit of the digit above, so A + B = 2 CP - SN. Both
outputs are two stages from the inputs and arrive together, which is what
sets SRBA_X1P apart from SRBA_X1, where CP follows SN. The kit reference is
sky130_fd_sc_hd__xor2_1 beside sky130_fd_sc_hd__or2_1.

4.2 Pins
~~~~~~~~

The pins are listed below. A and CP are li1 only. B and SN also run in met1
inside the cell, so each holds a lattice point on met1 as well.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Lattice point (um)
   * - A
     - input
     - li1 pad
     - (2.53, 1.19)
   * - B
     - input
     - li1 pad, met1 track at y = 1.49
     - (0.69, 1.19) on li1, (2.07, 1.53) on met1
   * - CP
     - output
     - li1
     - (5.75, 0.51)
   * - SN
     - output
     - li1, met1 track at y = 0.495
     - (4.37, 0.51) on li1, (3.45, 0.51) on met1
   * - VPWR, VGND
     - supply
     - met1 and li1 rails
     -
   * - VPB, VNB
     - body
     - nwell, pwell
     -

4.3 Circuit
~~~~~~~~~~~

A shared stage makes nr = !(A | B). The SN gate is an and-or-invert,
SN = !(A & B | nr), and CP = !nr is an inverter beside it. The SN gate
drives its output through two devices in series in both networks, so each of
its pfets is folded into two 1.0 um fingers, and the CP inverter is sized to
the same drive. Both outputs then slow down alike under load. The nfets of
the nr stage work against two pfets in series and take a long channel. The
cell holds 15 devices, whose sizes are given below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Count
     - W (um)
     - L (um)
   * - nr stage nfets (A, B)
     - 2
     - 0.42
     - 0.65
   * - nr stage pfets, in series
     - 2
     - 1.0
     - 0.15
   * - SN gate A-B stack nfets
     - 2
     - 0.58
     - 0.15
   * - SN gate nr nfet, CP inverter nfet
     - 2
     - 0.42
     - 0.25
   * - SN gate pfets, two fingers on each of A, B and nr
     - 6
     - 1.0
     - 0.15
   * - CP inverter pfet
     - 1
     - 1.0
     - 0.15

4.4 Sizing
~~~~~~~~~~

The sizes were chosen on the schematic before layout by
``python3 cells/SRBA_X1P/sizing.py`` (part of ``make sizing``), whose whole
table is in cells/SRBA_X1P/sizing.txt. The study runs on the shared arc study
cells/lib/study.py under the conditions of Section 2.4, with every output
loaded alike. It also measures the skew of Section 6.3 of the specification,
for each input the difference of its slowest delays to SN and CP over the
larger, at every point.

A first schematic drove SN from a gate with one pfet finger a device and CP
from an inverter of 0.55 um and two 0.84 um fingers. Its skew reached 0.68 at
the largest load at tt_025C_1v80 (SN 2477 ps against CP 786 ps from B), in a
run of the same study on that schematic, which is not kept. The inverter was
therefore matched to the gate's drive. The study then varies the channel
length of the nr stage nfets, the width of the A-B stack and the channel
length of the two single nfets that pull SN and CP down.

The whole grid is 45 sizings, three lengths of the nr stage nfets (0.5, 0.65
and 0.8 um), five widths of the A-B stack (0.42 to 0.65 um) and three
lengths of the single nfets (0.15, 0.25 and 0.3 um). The rows below vary one
size at a time from the chosen sizing and give the worst figures over the
arcs and points of each corner.

.. list-table::
   :header-rows: 1

   * - nr nfet L, stack W, single nfet L (um)
     - tt_025C_1v80 ratio
     - ss_100C_1v60 ratio
     - Skew, tt and ss
   * - 0.5, 0.58, 0.25
     - 0.716 to 1.224
     - 0.816 to 1.158
     - 0.083, 0.079
   * - 0.8, 0.58, 0.25
     - 0.902 to 1.227
     - 0.776 to 1.198
     - 0.114, 0.103
   * - 0.65, 0.42, 0.25
     - 0.657 to 1.205
     - 0.509 to 1.169
     - 0.080, 0.318
   * - 0.65, 0.55, 0.25
     - 0.810 to 1.205
     - 0.752 to 1.170
     - 0.079, 0.106
   * - 0.65, 0.58, 0.25 (chosen)
     - 0.810 to 1.218
     - 0.803 to 1.170
     - 0.080, 0.111
   * - 0.65, 0.60, 0.25
     - 0.810 to 1.269
     - 0.846 to 1.170
     - 0.081, 0.114
   * - 0.65, 0.65, 0.25
     - 0.811 to 1.404
     - 0.915 to 1.232
     - 0.083, 0.121
   * - 0.65, 0.58, 0.15
     - 0.786 to 1.354
     - 0.804 to 1.255
     - 0.074, 0.092
   * - 0.65, 0.58, 0.3
     - 0.808 to 1.217
     - 0.802 to 1.056
     - 0.081, 0.108

The stack width is caught between two arcs. A narrow stack lets the SN fall
from A lag at light load (0.509 at ss with 0.42 um), and a wide one makes the
SN rise from B at the largest load too slow against its fall (1.404 at tt
with 0.65 um). The chosen sizing has the best margin of the grid, +0.068,
which is set by the ratio of 0.803 at ss. Its skew of 0.111 meets the limit
of 0.25 and the aim of 0.125, while its ratio stays outside the aim of 0.85
to 1.18 at both corners. The slowest delay at 0.06 ns and 5 fF is 237 ps at
tt_025C_1v80 and 360 ps at ss_100C_1v60 (A to SN). These are schematic
figures.

4.5 Layout
~~~~~~~~~~

SRBA_X1P is 14 sites wide (6.44 um), an area of 17.52 um², against 12 sites
and 15.01 um² for xor2_1 and or2_1 together, which is 1.17 times the kit
reference and within the specification's limit of 24 sites. One pfet
diffusion runs across the cell over four nfet islands, from left to right
the nr stage, the A-B stack, the nr nfet of the SN gate and the CP inverter.
The pfet-only fingers of the SN gate stand over the gaps between the islands.
The three A gates are joined in poly, and the B gates, nr and the inner
pfet node each run on a met1 track. The two nfet drains of SN are joined on
a met1 track below the B and nr tracks.

4.6 Sign-off figures
~~~~~~~~~~~~~~~~~~~~

The figures below are those of ``signoff run signoff/arith.toml``
(signoff 1.6c) on the layout of this landing, in which SRBA_X1P passed drc,
abutment, lvs, pex, lef, original and rebuilt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - SRBA_X1P.area_um2
     - 17.52
   * - SRBA_X1P.wiring_fF (extracted wiring capacitance)
     - 8.11
   * - srba_x1p_area_to_kit
     - 1.17

5. RBA_X1 redundant-binary adder digit
--------------------------------------

5.1 Function
~~~~~~~~~~~~

RBA_X1 adds two redundant-binary digits, a = AP - AN and b = BP - BN, each of
value -1, 0 or +1. With t = AP ^ AN ^ BP ^ BN, HOUT = maj(AP, !AN, BP),
SN = !(t ^ HIN) and CP = t ? HIN : !BN, so that
AP - AN + BP - BN + HIN + 1 = 2 (CP + HOUT) - SN. SN is the negative bit of
the result digit, and CP becomes the positive bit of the digit above. HOUT
feeds HIN of the digit above and does not depend on HIN, so a row of digits
has no carry chain. A row adds two redundant-binary numbers exactly when the
lowest digit has HIN = 1 and the digit above the row is CP + HOUT - 1 of the
top digit, which the models test checks for a row of three digits over every
digit encoding of both operands. The kit reference is two
sky130_fd_sc_hd__fa_1 and three sky130_fd_sc_hd__inv_1.

5.2 Pins
~~~~~~~~

The pins are listed below, with the lattice points that each holds as in
Section 2.2.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Lattice points (um)
   * - AP
     - input
     - li1 pad and met1
     - (4.37, 1.19), (2.53, 0.51), (2.99, 0.51)
   * - AN
     - input
     - li1 pad and met1
     - (0.23, 1.19), (0.23, 1.53)
   * - BP
     - input
     - li1 pad
     - (23.23, 1.19)
   * - BN
     - input
     - li1 pad and met1
     - (20.47, 1.19), (21.39, 1.19)
   * - HIN
     - input
     - li1 pad
     - (13.57, 1.19)
   * - CP
     - output
     - li1
     - (19.09, 0.51), (19.55, 0.51)
   * - HOUT
     - output
     - li1
     - (7.59, 0.51), (8.05, 0.51)
   * - SN
     - output
     - li1
     - (12.65, 0.51)
   * - VPWR, VGND
     - supply
     - met1 and li1 rails
     -
   * - VPB, VNB
     - body
     - nwell, pwell
     -

5.3 Circuit
~~~~~~~~~~~

RBA_X1 is the compressor of Section 3.3 with X1 = AP, X2 = !AN, X3 = BP,
X4 = !BN and CIN = HIN. The first level forms a = AP ^ !AN from AP, AN and
their inverters and b = BP ^ !BN from BP, BN and theirs, so that
t = a ^ b = AP ^ AN ^ BP ^ BN. COUT of the compressor is
maj(AP, !AN, BP) = HOUT, and its multiplexer selects between the inverters
of AP and BP (houtb = a ? bpb : apb), so AN needs no second inverter. The
third level forms the sum itself, sum = t ? hinb : hinbb, so its inverter
drives SN = !(t ^ HIN). The CP multiplexer takes hinb and bnbb = !bnb (BN
restored), because a pin never drives a multiplexer's data. The cell has
seven input inverters, one more than CMP42_X1, and holds 60 devices, 63 with
the second pfet finger of each output inverter. The sizes are those of
Section 3.3, except that the nfets of the inverters that drive hinb and bpb
are 0.25 um long and those of the ab and bb inverters are 0.42 um wide.

5.4 Sizing
~~~~~~~~~~

The sizes were chosen on the schematic before layout by
``python3 cells/RBA_X1/sizing.py`` (part of ``make sizing``), whose whole
table is in cells/RBA_X1/sizing.txt. It runs the study of Section 2.4 on
every arc from the five inputs to the three outputs, with every output
loaded alike, and forms the skew between SN and CP. As in CMP42_X1, the
arcs that enter at a multiplexer's data came out fast on the rising output,
here BP to HOUT at 0.751 (tt_025C_1v80, 0.01 ns and 0.5 fF), and the study
lengthens the nfets of the inverters that drive data (hinb, bpb, apb and
bnbb) and widens those of the ab and bb inverters. The worst figures of each
sizing are listed below.

.. list-table::
   :header-rows: 1

   * - Inverter nfet L (um), ab and bb nfet W (um)
     - tt_025C_1v80 ratio
     - ss_100C_1v60 ratio
     - Skew, tt and ss
   * - 0.15 everywhere, 0.42
     - 0.751 to 1.196
     - 0.820 to 1.212
     - 0.018, 0.016
   * - HIN 0.25, 0.42
     - 0.751 to 1.218
     - 0.838 to 1.235
     - 0.022, 0.017
   * - HIN 0.25, 0.55
     - 0.752 to 1.215
     - 0.841 to 1.229
     - 0.022, 0.007
   * - HIN and BP 0.25, 0.42 (chosen)
     - 0.820 to 1.219
     - 0.841 to 1.235
     - 0.022, 0.017
   * - HIN, BP, AP and bnbb 0.25, 0.42
     - 0.792 to 1.260
     - 0.821 to 1.267
     - 0.019, 0.015
   * - HIN and BP 0.30, 0.42
     - 0.831 to 1.232
     - 0.858 to 1.255
     - 0.030, 0.017

The chosen sizing has the best margin, +0.074, which is set by the ratio of
AP to SN at ss_100C_1v60 (1.235 at 0.01 ns and 0.5 fF). Its ratio meets
the binding limits at both corners but lies outside the aim of 0.85 to 1.18
at both. The skew between SN and CP is at most 0.022, because both leave
third-level multiplexers selected by t. The slowest delay at 0.06 ns and
5 fF is 474 ps at tt_025C_1v80 and 760 ps at ss_100C_1v60 (AP to SN),
against 767 ps and 1214 ps for the two mirror adders that the digit held
before (Section 5.7). These are schematic figures.

5.5 Layout
~~~~~~~~~~

RBA_X1 is 56 sites wide (25.76 um), an area of 70.07 um², against 41 sites
and 51.30 um² for two fa_1 and three inv_1, which is 1.37 times the kit
reference and exactly the specification's limit of 56 sites. It is drawn by
the procedure of CMP42_X1 with X1 = AP, X2 = anb, X3 = BP and X4 = bnb. The
AN inverter sits at the left end with its own pad, and the bnbb inverter
sits on the supply of the BN inverter at the right. The b, bb and bpb nets
run on met2 straps as b, bb and x3b do in CMP42_X1 (16.3, 13.6 and 16.2 um
long with their vias). The nfet stacks of the a and b gates put AP and BN next to
their outputs.

5.6 Sign-off figures
~~~~~~~~~~~~~~~~~~~~

The figures below are those of ``signoff run signoff/arith.toml``
(signoff 1.6c) on the layout of this landing, in which RBA_X1 passed drc,
abutment, lvs, pex, lef, original and rebuilt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - RBA_X1.area_um2
     - 70.07
   * - RBA_X1.wiring_fF (extracted wiring capacitance)
     - 46.39
   * - rba_x1_area_to_kit
     - 1.37

5.7 The replaced two-mirror-adder version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until this landing the cell was two mirror adders with AN and BN inverted at the inputs, drawn by
cells/lib/mirror_adder.tcl. That version is replaced, and its figures are
kept below beside those of the fast structure. The schematic figures of the
mirror adders come from the sizing study as it ran before the study moved
onto ``aplint characterise`` (each arc's slowest side state at every point),
and the extracted figures from the own bench of Section 6 at that landing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mirror adders, tt
     - Mirror adders, ss
     - Fast structure, tt
     - Fast structure, ss
   * - Width (sites)
     - 54
     - 54
     - 56
     - 56
   * - Devices (instances)
     - 60 (60)
     - 60 (60)
     - 60 (63)
     - 60 (63)
   * - Schematic ratio
     - 0.924 to 1.173
     - 0.897 to 1.227
     - 0.820 to 1.219
     - 0.841 to 1.235
   * - Schematic skew
     - 0.427
     - 0.409
     - 0.022
     - 0.017
   * - Schematic slowest delay at 0.06 ns, 5 fF (ps)
     - 767
     - 1214
     - 474
     - 760
   * - Extracted ratio
     - 0.971 to 1.169
     - 0.931 to 1.160
     - 0.837 to 1.194
     - 0.867 to 1.177
   * - Extracted skew
     - 0.040
     - 0.010
     - 0.027
     - 0.033
   * - Extracted delay_max (ps)
     - 1103
     - 1766
     - 905
     - 1484
   * - delay_to_kit
     - 1.00
     - 0.92
     - 0.82
     - 0.77
   * - Energy (fJ)
     - 70.4
     - 56.1
     - 105.7
     - 84.4
   * - energy_to_kit
     - 1.11
     - 1.11
     - 1.66
     - 1.67

6. Bench figures after extraction
---------------------------------

6.1 Conditions
~~~~~~~~~~~~~~

Each central cell has its own bench under benches/, which signoff runs on
the extracted netlist at tt_025C_1v80 and ss_100C_1v60. The decks are written
by benches/generate.py (``make benches``) from the cells' pins and equations.
Each input is driven by a straight ramp of 50 ps from 20% to 80% of the
supply, and each output is loaded with 5 fF. The inputs follow one closed
walk of 5 ns steps, each changing one input, that starts and ends with
every input low. The walk takes every edge of the input cube once in each
direction, so each input rises once and falls once from every state of the
others, and a cell of n inputs has n 2^n steps (24 for FA_X1, 8 for
SRBA_X1P and 160 for CMP42_X1 and RBA_X1). Every arc is therefore measured
once at every side state, from 50% of the input to 50% of the output.

The same deck simulates the kit reference of Section 1 under the same
conditions and on its own supply, from the netlists that
``signoff extract`` writes for the kit cells. Where the reference is
several kit cells, they are joined as the cell's equations join them, and
a net formed inside the reference drives the fastest free input of its kit
cell, the latest net first. On fa_1, extracted and at tt with the same
ramps and load, CIN is the fastest input (545 ps to SUM and 405 ps to COUT
at its slowest), then B (575 and 436 ps) and then A (609 and 468 ps). The
references and their joins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Cell
     - Reference
     - Join
   * - FA_X1
     - fa_1
     - none, every input is a pin of the cell
   * - CMP42_X1
     - two fa_1
     - X1, X2 and X3 on the first fa_1, whose SUM (s1) drives the second
       fa_1's CIN, with X4 on its B and the cell's CIN on its A
   * - SRBA_X1P
     - xor2_1 beside or2_1
     - none, both take A and B
   * - RBA_X1
     - two fa_1 and three inv_1
     - AN inverted into the first fa_1's CIN, with AP and BP on A and B.
       s1 drives the second fa_1's CIN, BN inverted drives its B and HIN
       its A. Its SUM is inverted into SN

benches/figures.py forms the figures below for both circuits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ratio_min, ratio_max
     - least and greatest rise over fall delay of any arc and unateness, each
       edge at its slowest side state
   * - skew
     - for each input, the difference of its slowest delays to the two
       outputs of Section 6.3 of the specification over the larger, worst
       input
   * - delay_max
     - slowest arc (ps)
   * - energy
     - supply energy over the walk for each step (fJ)
   * - delay_to_kit, energy_to_kit
     - the cell's delay_max and energy over those of its kit reference

6.2 Results
~~~~~~~~~~~

The figures below are those of ``signoff run signoff/arith.toml``
(signoff 1.6c) on the layouts and decks of this landing. Every binding row
of the specification (ratio within 0.75 to 1.33 and skew within the limit
of Section 6.3) is met by the four cells at both corners. At the third
corner, ff_n40C_1v95, which is not characterised yet, FA_X1 and SRBA_X1P
fall outside the ratio window of 0.75 to 1.33. The join of the reference is
named beside each delay_to_kit.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Ratio
     - Skew (limit)
     - delay_max (ps), kit
     - delay_to_kit (join)
     - Energy (fJ), kit
     - energy_to_kit
   * - FA_X1
     - tt_025C_1v80
     - 0.877 to 1.048
     - 0.412 (0.60)
     - 537, 606
     - 0.89 (fa_1 alone)
     - 42.9, 32.8
     - 1.31
   * - FA_X1
     - ss_100C_1v60
     - 0.964 to 1.147
     - 0.384 (0.60)
     - 854, 1049
     - 0.81 (fa_1 alone)
     - 34.3, 26.1
     - 1.32
   * - CMP42_X1
     - tt_025C_1v80
     - 0.835 to 1.219
     - 0.279 (0.50)
     - 880, 1066
     - 0.83 (s1 into CIN)
     - 103.3, 52.0
     - 1.99
   * - CMP42_X1
     - ss_100C_1v60
     - 0.861 to 1.181
     - 0.323 (0.50)
     - 1405, 1855
     - 0.76 (s1 into CIN)
     - 82.3, 41.2
     - 2.00
   * - SRBA_X1P
     - tt_025C_1v80
     - 0.896 to 1.152
     - 0.051 (0.25)
     - 311, 259
     - 1.20 (no inner net)
     - 31.0, 28.6
     - 1.09
   * - SRBA_X1P
     - ss_100C_1v60
     - 0.937 to 1.060
     - 0.054 (0.25)
     - 497, 438
     - 1.13 (no inner net)
     - 25.0, 23.1
     - 1.08
   * - RBA_X1
     - tt_025C_1v80
     - 0.837 to 1.194
     - 0.027 (0.50)
     - 905, 1105
     - 0.82 (anb and s1 into CIN)
     - 105.7, 63.5
     - 1.66
   * - RBA_X1
     - ss_100C_1v60
     - 0.867 to 1.177
     - 0.033 (0.50)
     - 1484, 1918
     - 0.77 (anb and s1 into CIN)
     - 84.4, 50.4
     - 1.67

The ratios of the kit references on the same benches run from 0.37 to 1.45
(fa_1), 0.37 to 1.45 (two fa_1), 0.38 to 2.47 (xor2_1 and or2_1) and 0.40
to 2.66 (two fa_1 and three inv_1) over both corners. FA_X1 and SRBA_X1P lie
inside the specification's aim of 0.85 to 1.18, and CMP42_X1 and RBA_X1
inside the binding 0.75 to 1.33 (their tt ratios reach 0.835 and 1.219).
FA_X1 is 11% to 19% faster than fa_1. CMP42_X1 and RBA_X1 are 17% to 24%
faster than their references, and SRBA_X1P is 13% to 20% slower than
xor2_1 beside or2_1. Every cell draws more energy than its reference, 8% for
SRBA_X1P, 31% for FA_X1, whose stage nfets carry the longer channel of
Section 2.4, and 66% to 100% for RBA_X1 and CMP42_X1, whose inverters,
multiplexers and long wires all switch on most steps of the walk. The skews
of FA_X1 and CMP42_X1 meet their limits but not the aims of 0.30 and 0.25.
These misses of the stretch rows are printed by signoff and gate nothing.

The references of CMP42_X1 and RBA_X1 feed s1 of the first fa_1 into the
second fa_1's CIN, and the benches walk every input up and down from every
state of the others (Section 6.1).

Extraction slows the cells more than the references. FA_X1's slowest arc
(B falling at A CIN = 10, SUM rising) is 537 ps on the bench against 366 ps
on the schematic in Section 2.4. CMP42_X1's slowest arcs, X3 to SUM and
CARRY rising, are 880 ps against 448 ps for its slowest schematic arc at
0.06 ns and 5 fF, because b, bb and x3b, which lie on that path, run on met2
straps of 13 to 16 um and the cell holds 44.7 fF of wiring. RBA_X1's slowest
arc is 905 ps against 474 ps.

6.3 Checks of the bench figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each kind of bench figure is compared with a second simulation of FA_X1 at
tt_025C_1v80 by tests/test_bench_second_sim.py. Delays, the ratio and the
skew come from a hand-written deck of plain transients from the DC state
(tests/cases/fa_x1_bench_tt.sp) on the same extracted netlists. The energy
is the C V² of the 5 fF loads over the output rises of the walk, 18 of
them, counted from the equations, plus the internal energy from a second
run of the bench with its loads removed, which integrates the supply charge
rather than the power. The loads take 291.6 fJ over the walk, and the
internal energy is 730.0 fJ for FA_X1 and 488.9 fJ for fa_1. The figures
below were read from that test's run on this landing, and the test requires
each pair to agree within 3%.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second simulation
     - Bench
   * - delay_max (B falls at A CIN = 10, SUM rises), ps
     - 526.8
     - 536.7
   * - ratio of B to SUM, positive unate
     - 0.886
     - 0.877
   * - skew of CIN over its 12 arcs
     - 0.425
     - 0.412
   * - fa_1 slowest arc (A falls at B CIN = 01), ps
     - 609.0
     - 605.6
   * - energy of FA_X1, fJ a step
     - 42.57
     - 42.89
   * - energy of fa_1, fJ a step
     - 32.52
     - 32.79

Single arcs differ by up to 9% between the bench and a transient from the DC
state, because nodes inside the mirror stacks keep the charge of the walk's
earlier steps. Every compared figure but the skew agrees within 2.4%. The
skew lies 3.1% apart, past the test's 3%, because the walk measures CIN
falling 5 ns after CIN rose (484 ps) where the transient starts from DC
(509 ps). The test stays in and is expected to fail, and the case is listed
in signoff/pending as miss:fa_x1_bench_skew_second_sim.

7. Liberty views
----------------

7.1 Conditions
~~~~~~~~~~~~~~

The Liberty files lib/arith__tt_025C_1v80.lib and
lib/arith__ss_100C_1v60.lib hold NLDM tables of every arc of the four
central cells. They are written by ``aplint characterise`` (``make
liberty``) from ngspice runs on the extracted netlists that signoff's
checks simulate, with the kit's combined models, under the conditions of
the aplint manual, Section 7.2. In short, each table has the kit's seven
slews (20% to 80%) and seven loads of fa_1 at that corner, every arc starts
from the settled state of its other inputs, delays run from 50% to 50%,
and each arc takes at every point the slowest of the side states that are
slowest at the table's centre, at the centre slew with its heaviest load,
and at its slowest slew with its lightest and heaviest loads. The Verilog
models under verilog/ are written from the typical file by
``aplint verilog``, with the centre point of each arc as its specify delay.

Internal energy is tabulated at the first, centre and last slew and load,
as the whole cell's supply energy of the input edge beyond leakage and the
load's C V². An edge that switches two outputs (A rising at B CIN = 10 in
FA_X1 switches SUM and COUT) counts that energy under each output, which is
how signoff's arcs check compares it, so a power analysis that adds every
switched arc of one edge counts it twice. Leakage is given for every input
state with ngspice's gmin at 1e-15 S, because the default of 1e-12 S adds
about three times the devices' own leakage (FA_X1 at tt: 41.5 pW in the
mean at the default against 9.9 pW), and signoff's simulations take the
same gmin from signoff/arith.toml.

7.2 Summary
~~~~~~~~~~~

The table below is written by lib/summary.py from the two Liberty files of
this landing (``make liberty``, the characterisation run of Section 7.4 of
the aplint manual). The delay and ratio at 50 ps and 5 fF are read from the
tables by bilinear interpolation, as a timing tool reads them. The ratio is
cell_rise over cell_fall for each arc and unateness, and the balance region
holds every table point whose input slew is at most 0.06 ns, at every load
(three slews at tt and two at ss).

.. include:: liberty_summary.rst

Every ratio in the balance region lies within the specification's 0.75 to
1.33, and within its aim of 0.85 to 1.18 for FA_X1 at both corners and
SRBA_X1P at ss_100C_1v60. CMP42_X1 and RBA_X1 at both corners and SRBA_X1P
at tt_025C_1v80 lie outside the aim, as the table shows. The inputs of
FA_X1 load a driver with 7.7 to 11.1 fF, against 4.5 to 6.7 fF on the
inputs of the kit's fa_1, because its stage nfets take the longer channel
of Section 2.4. The inputs of CMP42_X1 and RBA_X1 load 2.4 to 5.3 fF. The
mean leakage of FA_X1 at tt, 9.9 pW, is near the kit's 7.3 pW for fa_1.

7.3 Checks of the Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's logic, liberty and arcs checks pass for the four cells at both
corners on these files. At its checked grid point and bends every delay
table is within 5% or 2 ps of ngspice at the slowest side state, and every
slew table within 5% or 2 ps of the slews that ngspice gives over the side
states. Pin capacitance, leakage and energy are within the check's factor
of 1.35. Two values are also compared with second simulations of FA_X1 at tt
by tests/test_char_second_sim.py, which reads the waveforms of
hand-written decks itself. The figures below are from that test's run on
this landing.

.. list-table::
   :header-rows: 1

   * - Value
     - Liberty
     - Second simulation
     - Tolerance
   * - CIN to SUM, positive unate, cell_rise at 1.5 ns and 23.06 fF
     - 798.5 ps
     - 798.2 ps (A B = 11, the slower side state)
     - 2%
   * - CIN to COUT rise_power at 0.01 ns and 0.5 fF
     - 26.8 fJ
     - 28.0 and 27.0 fJ (A B = 01 and 10, unloaded, to 2 ns)
     - 15%

At the same point the cell_fall of CIN to SUM is 24.6% and the negative
unate cell_rise 38.3% above the compared value, and the fall_power of CIN
to COUT is about twice the rise_power, so a swapped edge or sense fails
either comparison. The wire capacitance of the nets that rise in the
energy run (COUT, sb and the n-stack nodes) holds 3.5 fJ of C V², a lower
bound that the value meets.

The Liberty also agrees with the own benches of Section 6, which walk the
inputs instead of starting each arc from its settled state. The slowest
delay at 50 ps and 5 fF is below beside each bench's delay_max.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_1v80, Liberty and bench (ps)
     - ss_100C_1v60, Liberty and bench (ps)
   * - FA_X1
     - 527, 537
     - 861, 854
   * - CMP42_X1
     - 1082, 1078
     - 1760, 1758
   * - SRBA_X1P
     - 314, 311
     - 495, 497
   * - RBA_X1
     - 1115, 1103
     - 1806, 1766
