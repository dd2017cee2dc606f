arith cell library datasheet
============================

1. Library
----------

The arith cells are single-height cells for the unithd site of the
sky130_fd_sc_hd row (0.46 um by 2.72 um). They are tapless like the kit's own
cells and are placed between the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 cells.
Pull-ups are sky130_fd_pr__pfet_01v8_hvt and pull-downs sky130_fd_pr__nfet_01v8,
and every cell is static complementary CMOS sized for equal rise and fall
delays. Each layout is drawn by a Magic Tcl script in cells/ and each
schematic is written by hand.

A pfet finger can be at most 1.0 um tall under the row's rails and wells,
and the smallest modelled nfet_01v8 is 0.42 um wide. A single 1.0 um finger
is too weak for a 0.42 um nfet at 0.15 um, so the arith cells give the
nfets of their inner stages a longer channel instead of folding every
pull-up into two fingers. The longer channel adds input capacitance and
width. A folded layout has not been drawn.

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
cells/FA_X1/sizing.txt. The study simulates every arc from A, B and CIN to
SUM and COUT at input slews of 0.01 and 0.06 ns (20% to 80%) and loads of
0.5 fF, 5 fF and the kit's largest load of the corner (156.6 fF at
tt_025C_1v80, 341 fF at ss_100C_1v60). Each output edge takes its slowest
state of the other inputs, and the rise over fall ratio is formed for each
arc and unateness. It varies the channel length of the twelve stage nfets
and the inverter widths.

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
     - 0.755 to 1.228
   * - 0.25
     - 0.65, 2 x 0.84
     - 0.731 to 1.255
     - 0.827 to 1.206
   * - 0.30
     - 0.65, 2 x 0.84
     - 0.810 to 1.241
     - 0.950 to 1.219
   * - 0.35 (chosen)
     - 0.55, 2 x 0.84
     - 0.870 to 1.078
     - 0.930 to 1.124

The chosen sizing lies inside the specification's aim of 0.85 to 1.18 at
both corners. Its slowest delay at 0.06 ns and 5 fF is 368 ps at
tt_025C_1v80 and 593 ps at ss_100C_1v60 (B to SUM), against 311 ps and
486 ps for the same circuit at L = 0.15 um with the kit's inverter sizes.
The input gate area W x L is 1.19 um² on A and B and 0.89 um² on CIN,
39% more than at L = 0.15 um. These are schematic figures. The figures
after extraction come from the cell's own bench and from characterisation,
which are not built yet.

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

Delay, balance, skew and energy after extraction, the Liberty views and the
cell's place in the routed block are open items, listed in signoff/pending.
