# ------------------------------------------------------------
# CMP42_X1.tcl: 4:2 compressor layout, two mirror adders
# ------------------------------------------------------------
source [file join [file dirname [info script]] .. lib draw.tcl]
source [file join [file dirname [info script]] .. lib mirror_adder.tcl]

begin_cell CMP42_X1

# first adder: X1, X2, X3 give COUT and s1; second: X4, CIN, s1 give CARRY, SUM
mirror_adder one 0.26
mirror_adder two [expr {$one(i4_c2) + $gap}]

# whole sites, with the kit's 0.135 um from diffusion to the side edge
set width [expr {ceil(($two(i4_c2) + 0.125 + 0.135) / $row(site) - 1e-6) * $row(site)}]

# ------------------------------------------------------------
# s1 between the adders
# ------------------------------------------------------------
# s1 rises midway between the adders
set s1_x [expr {($one(i4_c2) + $two(i1_c0)) / 2.0}]
chain_sum one two $s1_x

# ------------------------------------------------------------
# Pins widened to hold a routing lattice point
# ------------------------------------------------------------
# li1 outputs take L1M1_PR at row 0.51 on a tab to the nearest column, and
# met1 inputs take a via block as mirror_adder.tcl chooses its column.
set lattice [lattice $width]
foreach x $lattice { if {$x <= $one(i1_c1) + 1e-6} { set cout_column $x } }
foreach x $lattice { if {$x <= $two(i1_c1) + 1e-6} { set carry_column $x } }
foreach x [lreverse $lattice] { if {$x >= $two(i4_c1) - 1e-6} { set sum_column $x } }
rect locali [expr {$cout_column - 0.085}] 0.40 $one(i1_c1) 0.62
rect locali [expr {$carry_column - 0.085}] 0.40 $two(i1_c1) 0.62
rect locali $two(i4_c1) 0.40 [expr {$sum_column + 0.085}] 0.62

lassign [input_columns one $lattice $one(y_g0) -100] x1_column x2_column x3_column
# the second adder's blocks clear the s1 landing by a block, a space and a landing
lassign [input_columns two $lattice $s1_x [expr {$s1_x + $landing_reach}]] x4_column cin_column

pin_block $x1_column 0.85 $m_a $one(x_g1) $one(s_g3)
pin_block $x2_column 1.19 $m_b $one(x_g0) $one(s_g5)
pin_block $x3_column 1.53 $m_c $one(y_g0) $one(s_g6)
pin_block $x4_column 0.85 $m_a $two(x_g1) $two(s_g3)
pin_block $cin_column 1.19 $m_b $two(x_g0) $two(s_g5)
puts [format "CMP42_X1 pin columns: X1 %.2f, X2 %.2f, X3 %.2f, X4 %.2f, CIN %.2f,\
              CARRY %.2f, COUT %.2f, SUM %.2f" $x1_column $x2_column $x3_column \
              $x4_column $cin_column $carry_column $cout_column $sum_column]

# ------------------------------------------------------------
# Rails, wells, labels
# ------------------------------------------------------------
rails $width
wells $width
rect pwell 0.145 -0.085 0.315 0.085

# labels sit on plain metal between the landings
track_label X1  [midpoint $one(x_g1) $one(s_g3)] $m_a 1
track_label X2  [midpoint $one(x_g0) $one(x_g3)] $m_b 2
track_label X3  [midpoint $one(y_g0) $one(s_g1)] $m_c 3
track_label X4  [midpoint $two(x_g1) $two(s_g3)] $m_a 4
track_label CIN [midpoint $two(x_g0) $two(x_g3)] $m_b 5
pin VGND metal1 0.38 -0.085 0.54 0.085 6 ground inout
pin VNB  pwell  0.145 -0.085 0.315 0.085 7 ground inout
pin VPB  nwell  0.145 2.635 0.315 2.805 8 power inout
pin VPWR metal1 0.38 2.635 0.54 2.805 9 power inout
tab_label CARRY $two(i1_c1) 10
tab_label COUT  $one(i1_c1) 11
tab_label SUM   $two(i4_c1) 12

end_cell CMP42_X1 $width
quit -noprompt
