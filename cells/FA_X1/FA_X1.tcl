# ------------------------------------------------------------
# FA_X1.tcl: mirror full adder layout, 27 sites
# ------------------------------------------------------------
source [file join [file dirname [info script]] .. lib draw.tcl]
source [file join [file dirname [info script]] .. lib mirror_adder.tcl]

begin_cell FA_X1
mirror_adder fa 0.26

# whole sites, with the kit's 0.135 um from diffusion to the side edge
set width [expr {ceil(($fa(i4_c2) + 0.125 + 0.135) / $row(site) - 1e-6) * $row(site)}]

# ------------------------------------------------------------
# Pins widened to hold a routing lattice point
# ------------------------------------------------------------
# li1 outputs take L1M1_PR at row 0.51 on a tab to the nearest column, and
# met1 inputs take a via block as mirror_adder.tcl chooses its column.
set lattice [lattice $width]
foreach x $lattice { if {$x <= $fa(i1_c1) + 1e-6} { set cout_column $x } }
foreach x [lreverse $lattice] { if {$x >= $fa(i4_c1) - 1e-6} { set sum_column $x } }
rect locali [expr {$cout_column - 0.085}] 0.40 $fa(i1_c1) 0.62
rect locali $fa(i4_c1) 0.40 [expr {$sum_column + 0.085}] 0.62

lassign [input_columns fa $lattice $fa(y_g0) -100] a_column b_column c_column

pin_block $a_column 0.85 $m_a $fa(x_g1) $fa(s_g3)
pin_block $b_column 1.19 $m_b $fa(x_g0) $fa(s_g5)
pin_block $c_column 1.53 $m_c $fa(y_g0) $fa(s_g6)
puts [format "FA_X1 pin columns: A %.2f, B %.2f, CIN %.2f, COUT %.2f, SUM %.2f" \
          $a_column $b_column $c_column $cout_column $sum_column]

# ------------------------------------------------------------
# Rails, wells, labels
# ------------------------------------------------------------
rails $width
wells $width
rect pwell 0.145 -0.085 0.315 0.085

# labels sit on plain metal between the landings
set la [expr {($fa(x_g1) + $fa(s_g3)) / 2.0}]
set lb [expr {($fa(x_g0) + $fa(x_g3)) / 2.0}]
set lc [expr {($fa(y_g0) + $fa(s_g1)) / 2.0}]
pin A    metal1 [expr {$la - 0.07}] [expr {$m_a - 0.07}] [expr {$la + 0.07}] [expr {$m_a + 0.07}] 1 signal input
pin B    metal1 [expr {$lb - 0.07}] [expr {$m_b - 0.07}] [expr {$lb + 0.07}] [expr {$m_b + 0.07}] 2 signal input
pin CIN  metal1 [expr {$lc - 0.07}] [expr {$m_c - 0.07}] [expr {$lc + 0.07}] [expr {$m_c + 0.07}] 3 signal input
pin VGND metal1 0.38 -0.085 0.54 0.085 4 ground inout
pin VNB  pwell  0.145 -0.085 0.315 0.085 5 ground inout
pin VPB  nwell  0.145 2.635 0.315 2.805 6 power inout
pin VPWR metal1 0.38 2.635 0.54 2.805 7 power inout
pin COUT locali [expr {$fa(i1_c1) - 0.085}] 0.51 [expr {$fa(i1_c1) + 0.085}] 0.67 8 signal output
pin SUM  locali [expr {$fa(i4_c1) - 0.085}] 0.51 [expr {$fa(i4_c1) + 0.085}] 0.67 9 signal output

end_cell FA_X1 $width
quit -noprompt
