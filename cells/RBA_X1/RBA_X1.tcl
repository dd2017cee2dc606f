# ------------------------------------------------------------
# RBA_X1.tcl: redundant-binary adder digit layout
# ------------------------------------------------------------
source [file join [file dirname [info script]] .. lib draw.tcl]
source [file join [file dirname [info script]] .. lib mirror_adder.tcl]

begin_cell RBA_X1

# ------------------------------------------------------------
# Columns (x, um)
# ------------------------------------------------------------
# AN inverter | first adder | second adder, no SUM inverter | BN inverter.
# Each input inverter is one nfet of 0.42 and one pfet finger of 1.0, with
# its supply contact on the outer side.
set l_input   0.15
set cg_input  [contact_gate $l_input]

set an_k0 0.26
set an_g  [after $an_k0 $cg_input]
set an_k1 [after $an_g 0.34]

# first adder: AP, BP and anb give HOUT and s1; second: bnb, HIN and s1 give
# CP from a weak inverter and, on its sum link, SN
set l_cp_p    0.25
set l_cp_n    0.65
mirror_adder one [after $an_k1 $gap]
mirror_adder two [expr {$one(i4_c2) + $gap}] 0 [list $l_cp_p $l_cp_n]

# The BN pad's tab needs a lattice column between the last sum contact and
# the pad, so the inverter moves right until one falls there.
set bn_from [expr {$two(s_c7) + 0.34}]
set bn_tab  [expr {0.23 + 0.46 * ceil(($bn_from - 0.23) / 0.46 - 1e-6)}]
set bn_k0 [after $two(s_c7) [expr {max($gap, $bn_tab - $cg_input - $two(s_c7))}]]
set bn_g  [after $bn_k0 $cg_input]
set bn_k1 [after $bn_g 0.34]

# whole sites, with the kit's 0.135 um from diffusion to the side edge
set width [expr {ceil(($bn_k1 + 0.125 + 0.135) / $row(site) - 1e-6) * $row(site)}]

# ------------------------------------------------------------
# Input inverters
# ------------------------------------------------------------
# The BN supply takes only the upper pfet contact, so that the BN pad can
# reach the lattice row 1.53 beside it in li1.
set e 0.125
foreach {k0 g k1 p_supply} [list $an_k0 $an_g $an_k1 $p_cuts \
                                 $bn_k0 $bn_g $bn_k1 [lindex $p_cuts end]] {
    diffusion p [expr {$k0 - $e}] $p_lo [expr {$k1 + $e}] $p_hi
    diffusion n [expr {$k0 - $e}] $n_lo [expr {$k1 + $e}] $n_hi
    poly_column $g [expr {$n_lo - 0.13}] [expr {$p_hi + 0.13}]
    gates_on n $g $n_lo $n_hi $l_input
    gates_on p $g $p_lo $p_hi
    poly_pad $g $pad_y
    supply_n $k0 $n_cut
    supply_p $k0 $p_supply
    link     $k1 $n_cut $p_cuts
}

# ------------------------------------------------------------
# anb, bnb and s1
# ------------------------------------------------------------
# anb runs on the first adder's CIN track, the input nearest its outputs,
# and bnb on the second adder's A track.
landing $an_k1 $m_c
track $m_c $an_k1 $one(y_g0)
landing $bn_k1 $m_a
track $m_a $two(s_g3) $bn_k1

# s1 rises under the SUM inverter's outer contact, clear of the CP link
set s1_x $one(i4_c2)
chain_sum one two $s1_x

# ------------------------------------------------------------
# Pins widened to hold a routing lattice point
# ------------------------------------------------------------
# HOUT and CP take L1M1_PR at row 0.51 on a tab to the nearest column, SN at
# row 2.21 above the pfet tracks. AN reaches row 1.19 and BN row 1.53 on a
# tab from its pad, each 0.17 um clear of every other li1 bar. AP, BP and
# HIN take a via block on their tracks.
set lattice [lattice $width]
set clear [expr {0.085 + 0.17 + 0.085}]

set hout_column [tab_column $lattice $one(i1_c1) [expr {$an_k1 + $clear}] \
                     [expr {$one(i1_c2) - $clear}]]
set cp_column [tab_column $lattice $two(i1_c1) [expr {$s1_x + $clear}] \
                   [expr {$two(i1_c2) - $clear}]]
set sn_column [tab_column $lattice $two(s_c1) [expr {$two(s_c0) + $clear}] \
                   [expr {$two(s_c4) - $clear}]]
set an_column [tab_column $lattice $an_g 0.17 [expr {$an_k1 - $clear}]]
set bn_column [tab_column $lattice $bn_g $bn_from [expr {$bn_k1 - $clear}]]
tab $hout_column $one(i1_c1) 0.51
tab $cp_column   $two(i1_c1) 0.51
tab $sn_column   $two(s_c1)  2.21
tab $an_column   $an_g       1.19
tab $bn_column   $bn_g       1.53
vbar locali $an_g 0.17 0.995 1.325
vbar locali $bn_g 0.17 0.995 1.615

# AP and BP as the first adder's A and B, whose CIN track starts at anb
lassign [input_columns one $lattice $an_k1 -100] ap_column bp_column

# HIN on the second adder's B track, clear of the s1 track and the bnb landing
set hin_column [pin_column $lattice $two(s_g5) [concat \
    [list [list -100 [expr {$s1_x + $landing_reach}]]] \
    [list [list [expr {$width - 0.23 - 1e-6}] 100]] \
    [along [expr {$s1_x - 0.145}] [expr {$two(s_g6) + 0.145}] $track_reach] \
    [near [list $two(x_g1) $two(s_g3) $bn_k1] $landing_reach] \
    [beside [list $two(x_g0) $two(x_g3) $two(s_g2) $two(s_g5)]]]]

pin_block $ap_column  0.85 $m_a $one(x_g1) $one(s_g3)
pin_block $bp_column  1.19 $m_b $one(x_g0) $one(s_g5)
pin_block $hin_column 1.19 $m_b $two(x_g0) $two(s_g5)
puts [format "RBA_X1 pin columns: AP %.2f, AN %.2f, BP %.2f, BN %.2f, HIN %.2f,\
              CP %.2f, HOUT %.2f, SN %.2f" $ap_column $an_column $bp_column \
              $bn_column $hin_column $cp_column $hout_column $sn_column]

# ------------------------------------------------------------
# Rails, wells, labels
# ------------------------------------------------------------
rails $width
wells $width
rect pwell 0.145 -0.085 0.315 0.085

# labels sit on plain metal between the landings
track_label AP  [midpoint $one(x_g1) $one(s_g3)] $m_a 1
pin AN locali [expr {$an_g - 0.085}] 1.075 [expr {$an_g + 0.085}] 1.245 2 signal input
track_label BP  [midpoint $one(x_g0) $one(x_g3)] $m_b 3
pin BN locali [expr {$bn_g - 0.085}] 1.075 [expr {$bn_g + 0.085}] 1.245 4 signal input
track_label HIN [midpoint $two(x_g0) $two(x_g3)] $m_b 5
pin VGND metal1 0.38 -0.085 0.54 0.085 6 ground inout
pin VNB  pwell  0.145 -0.085 0.315 0.085 7 ground inout
pin VPB  nwell  0.145 2.635 0.315 2.805 8 power inout
pin VPWR metal1 0.38 2.635 0.54 2.805 9 power inout
tab_label CP   $two(i1_c1) 10
tab_label HOUT $one(i1_c1) 11
pin SN locali [expr {$two(s_c1) - 0.085}] 0.69 [expr {$two(s_c1) + 0.085}] 0.86 12 signal output

end_cell RBA_X1 $width
quit -noprompt
