# ------------------------------------------------------------
# FA_X1.tcl: mirror full adder layout, 24 sites
# ------------------------------------------------------------
source [file join [file dirname [info script]] .. lib draw.tcl]

set width 11.04
begin_cell FA_X1

# ------------------------------------------------------------
# Vertical plan (um)
# ------------------------------------------------------------
# nfet 0.42 in the mirror stages, 0.65 in the inverters; pfet 1.0
set n_lo      0.235
set n_hi      0.655
set n_hi_inv  0.885
set p_lo      1.485
set p_hi      2.485
set pad_y     1.16

# diffusion contact rows
set n_cut     0.42
set n_cuts_inv {0.42 0.76}
set p_cuts    {1.91 2.25}

# met1 tracks: inner links, the three inputs, inner links
set m_n       0.495
set m_a       0.84
set m_b       1.165
set m_c       1.49
set m_p       1.86
set m_p2      2.185

# ------------------------------------------------------------
# Columns (x, um)
# ------------------------------------------------------------
# COUT inverter: VDD | Cb | COUT | Cb | VDD/GND
set i1_c0  0.26
set i1_g0  0.50
set i1_c1  0.74
set i1_g1  1.08
set i1_c2  1.32
# carry, first island: Cb | B | n1 | A | GND | A | n2 | B | GND
set x_c0   1.84
set x_g0   2.18
set x_g1   2.66
set x_c2   2.90
set x_g2   3.14
set x_c3   3.38
set x_g3   3.62
set x_c4   3.86
# carry, second island: n2 | CIN | Cb
set y_c0   4.38
set y_g0   4.62
set y_c1   4.96
# sum: n3 | Cb | Sb | CIN | n4 | B | n5 | A | GND | A | n3 | B | GND | CIN | n3
set s_c0   5.48
set s_g0   5.72
set s_c1   6.06
set s_g1   6.40
set s_g2   6.88
set s_g3   7.36
set s_c4   7.60
set s_g4   7.84
set s_c5   8.08
set s_g5   8.32
set s_c6   8.56
set s_g6   8.80
set s_c7   9.04
# SUM inverter: VDD/GND | Sb | SUM | Sb | VDD
set i4_c0  9.56
set i4_g0  9.80
set i4_c1  10.14
set i4_g1  10.38
set i4_c2  10.62

# ------------------------------------------------------------
# Diffusion
# ------------------------------------------------------------
# the output ends of the inverter nfets hold two cuts, so they get 0.06 at the side
set e 0.125
diffusion p [expr {$i1_c0 - $e}] $p_lo [expr {$i1_c2 + $e}] $p_hi
diffusion n [expr {$i1_c1 - $e - 0.02}] $n_lo [expr {$i1_c2 + $e}] $n_hi_inv
diffusion p [expr {$x_c0 - $e}] $p_lo [expr {$x_c4 + $e}] $p_hi
diffusion n [expr {$x_c0 - $e}] $n_lo [expr {$x_c4 + $e}] $n_hi
diffusion p [expr {$y_c0 - $e}] $p_lo [expr {$y_c1 + $e}] $p_hi
diffusion n [expr {$y_c0 - $e}] $n_lo [expr {$y_c1 + $e}] $n_hi
diffusion p [expr {$s_c0 - $e}] $p_lo [expr {$s_c7 + $e}] $p_hi
diffusion n [expr {$s_c0 - $e}] $n_lo [expr {$s_c7 + $e}] $n_hi
diffusion p [expr {$i4_c0 - $e}] $p_lo [expr {$i4_c2 + $e}] $p_hi
diffusion n [expr {$i4_c0 - $e}] $n_lo [expr {$i4_c1 + $e + 0.02}] $n_hi_inv

# ------------------------------------------------------------
# Poly: full columns cross both diffusions
# ------------------------------------------------------------
set poly_bot [expr {$n_lo - 0.13}]
set poly_top [expr {$p_hi + 0.13}]
foreach x [list $x_g0 $x_g1 $x_g2 $x_g3 $y_g0 \
               $s_g0 $s_g1 $s_g2 $s_g3 $s_g4 $s_g5 $s_g6] {
    poly_column $x $poly_bot $poly_top
    gates_on n $x $n_lo $n_hi
    gates_on p $x $p_lo $p_hi
}

# inverter fingers: one over both diffusions, one over the pfet only
foreach x [list $i1_g1 $i4_g0] {
    poly_column $x $poly_bot $poly_top
    gates_on n $x $n_lo $n_hi_inv
    gates_on p $x $p_lo $p_hi
}
foreach x [list $i1_g0 $i4_g1] {
    poly_column $x 0.995 $poly_top
    gates_on p $x $p_lo $p_hi
}

# fork bars join finger pairs in the middle band
proc fork {xa xb} {
    rect poly [expr {$xa - 0.075}] 0.995 [expr {$xb + 0.075}] 1.145
}
fork $i1_g0 $i1_g1
fork $i4_g0 $i4_g1
fork $x_g1  $x_g2
fork $s_g3  $s_g4

# poly contacts: one pad a gate net and finger group
foreach x [list $i1_g1 $x_g0 $x_g1 $x_g3 $y_g0 \
               $s_g0 $s_g1 $s_g2 $s_g3 $s_g5 $s_g6 $i4_g0] {
    poly_pad $x $pad_y
}

# ------------------------------------------------------------
# Diffusion contacts
# ------------------------------------------------------------
# supply contacts run to the rails in li1
proc supply_n {x ys} {
    diffusion_contacts n $x $ys
    set top [expr {[lindex $ys end] + 0.165}]
    vbar locali $x 0.17 0 $top
}
proc supply_p {x ys} {
    diffusion_contacts p $x $ys
    set bottom [expr {[lindex $ys 0] - 0.165}]
    vbar locali $x 0.17 $bottom 2.72
}
# signal contacts keep their li1 inside the diffusion band
proc signal_n {x ys} {
    diffusion_contacts n $x $ys
    vbar locali $x 0.17 [expr {[lindex $ys 0] - 0.165}] [expr {[lindex $ys end] + 0.165}]
}
proc signal_p {x ys} {
    diffusion_contacts p $x $ys
    vbar locali $x 0.17 [expr {[lindex $ys 0] - 0.165}] [expr {[lindex $ys end] + 0.165}]
}
# a node whose nfet and pfet sides join in li1 across the middle band
proc link {x nys pys} {
    diffusion_contacts n $x $nys
    diffusion_contacts p $x $pys
    vbar locali $x 0.17 [expr {[lindex $nys 0] - 0.165}] [expr {[lindex $pys end] + 0.165}]
}

supply_p $i1_c0 $p_cuts
link     $i1_c1 $n_cuts_inv $p_cuts
supply_n $i1_c2 $n_cut
supply_p $i1_c2 $p_cuts

link     $x_c0 $n_cut $p_cuts
supply_n $x_c2 $n_cut
supply_p $x_c2 $p_cuts
signal_n $x_c3 $n_cut
signal_p $x_c3 $p_cuts
supply_n $x_c4 $n_cut
supply_p $x_c4 $p_cuts

signal_n $y_c0 $n_cut
signal_p $y_c0 $p_cuts
link     $y_c1 $n_cut $p_cuts

signal_n $s_c0 $n_cut
signal_p $s_c0 $p_cuts
link     $s_c1 $n_cut $p_cuts
supply_n $s_c4 $n_cut
supply_p $s_c4 $p_cuts
signal_n $s_c5 $n_cut
signal_p $s_c5 $p_cuts
supply_n $s_c6 $n_cut
supply_p $s_c6 $p_cuts
signal_n $s_c7 $n_cut
signal_p $s_c7 $p_cuts

supply_n $i4_c0 $n_cut
supply_p $i4_c0 $p_cuts
link     $i4_c1 $n_cuts_inv $p_cuts
supply_p $i4_c2 $p_cuts

# ------------------------------------------------------------
# li1 on the poly pads
# ------------------------------------------------------------
# A pads reach down to the A track, CIN pads up to the CIN track
foreach x [list $x_g1 $s_g3] {
    vbar locali $x 0.17 0.755 1.325
}
foreach x [list $x_g0 $x_g3 $s_g2 $s_g5 $i1_g1 $s_g0 $i4_g0] {
    vbar locali $x 0.17 0.995 1.325
}
foreach x [list $y_g0 $s_g1 $s_g6] {
    vbar locali $x 0.17 0.995 1.575
}

# Cb reaches its inverter and sum gates along the pad row in li1
hbar locali $pad_y 0.17 $i1_g1 $x_c0
hbar locali $pad_y 0.17 $y_c1 $s_g0

# ------------------------------------------------------------
# met1
# ------------------------------------------------------------
# landing: 0.29 along the track, 0.23 across it
proc landing {x y} {
    mcon $x $y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
proc track {y xa xb} {
    hbar metal1 $y 0.14 $xa $xb
}

# A, B and CIN
foreach x [list $x_g1 $s_g3] { landing $x $m_a }
track $m_a $x_g1 $s_g3
foreach x [list $x_g0 $x_g3 $s_g2 $s_g5] { landing $x $m_b }
track $m_b $x_g0 $s_g5
foreach x [list $y_g0 $s_g1 $s_g6] { landing $x $m_c }
track $m_c $y_g0 $s_g6

# n2 and p2 between the carry islands
foreach x [list $x_c3 $y_c0] {
    landing $x $m_n
    landing $x $m_p
}
track $m_n $x_c3 $y_c0
track $m_p $x_c3 $y_c0

# n3 and p3 across the sum island
foreach x [list $s_c0 $s_c5 $s_c7] {
    landing $x $m_n
    landing $x $m_p
}
track $m_n $s_c0 $s_c7
track $m_p $s_c0 $s_c7

# Cb between the carry islands
foreach x [list $x_c0 $y_c1] { landing $x $m_p2 }
track $m_p2 $x_c0 $y_c1

# Sb from the sum island to its inverter, then down to the pad
landing $s_c1 $m_p2
track $m_p2 $s_c1 $i4_g0
landing $i4_g0 $pad_y
vbar metal1 $i4_g0 0.23 $pad_y [expr {$m_p2 + 0.07}]

# ------------------------------------------------------------
# Pins widened to hold a routing lattice point
# ------------------------------------------------------------
# li1 outputs take L1M1_PR at row 0.51; met1 inputs take the met1 part of
# M1M2_PR (0.32 by 0.26) at their rows, where no other track is near
rect locali 0.605 0.40 $i1_c1 0.62
rect locali $i4_c1 0.40 10.435 0.62
proc via_block {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
track $m_a 1.61 $x_g1
via_block 1.61 0.85
via_block 3.45 1.19
via_block 4.83 1.53

# ------------------------------------------------------------
# Rails, wells, labels
# ------------------------------------------------------------
rails $width
wells $width
rect pwell 0.145 -0.085 0.315 0.085

# labels sit on plain metal between the landings
set la [expr {($x_g1 + $s_g3) / 2.0}]
set lb [expr {($x_g0 + $x_g3) / 2.0}]
set lc [expr {($y_g0 + $s_g1) / 2.0}]
pin A    metal1 [expr {$la - 0.07}] [expr {$m_a - 0.07}] [expr {$la + 0.07}] [expr {$m_a + 0.07}] 1 signal input
pin B    metal1 [expr {$lb - 0.07}] [expr {$m_b - 0.07}] [expr {$lb + 0.07}] [expr {$m_b + 0.07}] 2 signal input
pin CIN  metal1 [expr {$lc - 0.07}] [expr {$m_c - 0.07}] [expr {$lc + 0.07}] [expr {$m_c + 0.07}] 3 signal input
pin VGND metal1 0.38 -0.085 0.54 0.085 4 ground inout
pin VNB  pwell  0.145 -0.085 0.315 0.085 5 ground inout
pin VPB  nwell  0.145 2.635 0.315 2.805 6 power inout
pin VPWR metal1 0.38 2.635 0.54 2.805 7 power inout
pin COUT locali [expr {$i1_c1 - 0.085}] 0.51 [expr {$i1_c1 + 0.085}] 0.67 8 signal output
pin SUM  locali [expr {$i4_c1 - 0.085}] 0.51 [expr {$i4_c1 + 0.085}] 0.67 9 signal output

end_cell FA_X1 $width
quit -noprompt
