# ------------------------------------------------------------
# FA_X1.tcl: mirror full adder layout, 27 sites
# ------------------------------------------------------------
source [file join [file dirname [info script]] .. lib draw.tcl]

begin_cell FA_X1

# ------------------------------------------------------------
# Vertical plan (um)
# ------------------------------------------------------------
# nfet 0.42 in the mirror stages and 0.55 in the inverters; pfet 1.0 in the
# mirror stages and two fingers of 0.84 in the inverters
set n_lo      0.235
set n_hi      0.655
set n_hi_inv  0.785
set p_lo      1.485
set p_lo_inv  1.645
set p_hi      2.485
set pad_y     1.16

# diffusion contact rows
set n_cut     0.42
set n_cuts_inv {0.51}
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
# Mirror-stage nfets take a longer channel than the inverters so that their
# pull-down matches a single 1.0 um pfet finger.
set ln        0.35

# centre to centre: contact to gate, link to a gate with a pad, gate to gate
# across an uncontacted node, and contact to contact across a diffusion gap
set cg   [expr {max(0.24, 0.14 + $ln / 2.0)}]
set lg   [expr {max(0.34, $cg)}]
set gg   [expr {max(0.48, 0.21 + $ln)}]
set gap  0.52

proc after {x step} {
    return [expr {$x + $step}]
}

# COUT inverter: VDD | Cb | COUT | Cb | VDD/GND
set i1_c0  0.26
set i1_g0  [after $i1_c0 0.24]
set i1_c1  [after $i1_g0 0.24]
set i1_g1  [after $i1_c1 0.34]
set i1_c2  [after $i1_g1 0.24]
# carry, first island: Cb | B | n1 | A | GND | A | n2 | B | GND
set x_c0   [after $i1_c2 $gap]
set x_g0   [after $x_c0  $lg]
set x_g1   [after $x_g0  $gg]
set x_c2   [after $x_g1  $cg]
set x_g2   [after $x_c2  $cg]
set x_c3   [after $x_g2  $cg]
set x_g3   [after $x_c3  $cg]
set x_c4   [after $x_g3  $cg]
# carry, second island: n2 | CIN | Cb
set y_c0   [after $x_c4  $gap]
set y_g0   [after $y_c0  $cg]
set y_c1   [after $y_g0  $lg]
# sum: n3 | Cb | Sb | CIN | n4 | B | n5 | A | GND | A | n3 | B | GND | CIN | n3
set s_c0   [after $y_c1  $gap]
set s_g0   [after $s_c0  $cg]
set s_c1   [after $s_g0  $lg]
set s_g1   [after $s_c1  $lg]
set s_g2   [after $s_g1  $gg]
set s_g3   [after $s_g2  $gg]
set s_c4   [after $s_g3  $cg]
set s_g4   [after $s_c4  $cg]
set s_c5   [after $s_g4  $cg]
set s_g5   [after $s_c5  $cg]
set s_c6   [after $s_g5  $cg]
set s_g6   [after $s_c6  $cg]
set s_c7   [after $s_g6  $cg]
# SUM inverter: VDD/GND | Sb | SUM | Sb | VDD
set i4_c0  [after $s_c7  $gap]
set i4_g0  [after $i4_c0 0.24]
set i4_c1  [after $i4_g0 0.34]
set i4_g1  [after $i4_c1 0.24]
set i4_c2  [after $i4_g1 0.24]

# whole sites, with the kit's 0.135 um from diffusion to the side edge
set width [expr {ceil(($i4_c2 + 0.125 + 0.135) / $row(site) - 1e-6) * $row(site)}]

# ------------------------------------------------------------
# Diffusion
# ------------------------------------------------------------
set e 0.125
diffusion p [expr {$i1_c0 - $e}] $p_lo_inv [expr {$i1_c2 + $e}] $p_hi
diffusion n [expr {$i1_c1 - $e}] $n_lo [expr {$i1_c2 + $e}] $n_hi_inv
diffusion p [expr {$x_c0 - $e}] $p_lo [expr {$x_c4 + $e}] $p_hi
diffusion n [expr {$x_c0 - $e}] $n_lo [expr {$x_c4 + $e}] $n_hi
diffusion p [expr {$y_c0 - $e}] $p_lo [expr {$y_c1 + $e}] $p_hi
diffusion n [expr {$y_c0 - $e}] $n_lo [expr {$y_c1 + $e}] $n_hi
diffusion p [expr {$s_c0 - $e}] $p_lo [expr {$s_c7 + $e}] $p_hi
diffusion n [expr {$s_c0 - $e}] $n_lo [expr {$s_c7 + $e}] $n_hi
diffusion p [expr {$i4_c0 - $e}] $p_lo_inv [expr {$i4_c2 + $e}] $p_hi
diffusion n [expr {$i4_c0 - $e}] $n_lo [expr {$i4_c1 + $e}] $n_hi_inv

# ------------------------------------------------------------
# Poly: full columns cross both diffusions
# ------------------------------------------------------------
set poly_bot [expr {$n_lo - 0.13}]
set poly_top [expr {$p_hi + 0.13}]
foreach x [list $x_g0 $x_g1 $x_g2 $x_g3 $y_g0 \
               $s_g0 $s_g1 $s_g2 $s_g3 $s_g4 $s_g5 $s_g6] {
    poly_column $x $poly_bot $poly_top
    gates_on n $x $n_lo $n_hi $ln
    gates_on p $x $p_lo $p_hi
}

# inverter fingers: one over both diffusions, one over the pfet only
foreach x [list $i1_g1 $i4_g0] {
    poly_column $x $poly_bot $poly_top
    gates_on n $x $n_lo $n_hi_inv
    gates_on p $x $p_lo_inv $p_hi
}
foreach x [list $i1_g0 $i4_g1] {
    poly_column $x 0.995 $poly_top
    gates_on p $x $p_lo_inv $p_hi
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
proc signal {kind x ys} {
    diffusion_contacts $kind $x $ys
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
signal n $x_c3 $n_cut
signal p $x_c3 $p_cuts
supply_n $x_c4 $n_cut
supply_p $x_c4 $p_cuts

signal n $y_c0 $n_cut
signal p $y_c0 $p_cuts
link     $y_c1 $n_cut $p_cuts

signal n $s_c0 $n_cut
signal p $s_c0 $p_cuts
link     $s_c1 $n_cut $p_cuts
supply_n $s_c4 $n_cut
supply_p $s_c4 $p_cuts
signal n $s_c5 $n_cut
signal p $s_c5 $p_cuts
supply_n $s_c6 $n_cut
supply_p $s_c6 $p_cuts
signal n $s_c7 $n_cut
signal p $s_c7 $p_cuts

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
# li1 outputs take L1M1_PR at row 0.51. Each met1 input takes the met1 part of
# M1M2_PR (0.32 by 0.26) at its row, on the column nearest its track whose
# block keeps 0.14 um from every other net's track and landing, and its track
# is extended to that column.
set lattice {}
for {set i 0} {0.23 + 0.46 * $i < $width} {incr i} {
    lappend lattice [expr {0.23 + 0.46 * $i}]
}

# intervals of x that a block centred there would come too close to
proc near {xs reach} {
    set spans {}
    foreach x $xs { lappend spans [list [expr {$x - $reach}] [expr {$x + $reach}]] }
    return $spans
}
proc along {xa xb reach} {
    return [list [list [expr {$xa - $reach}] [expr {$xb + $reach}]]]
}
# a block may overlap a landing of its own net, but not leave a notch beside it
proc beside {xs} {
    set spans {}
    foreach x $xs {
        lappend spans [list [expr {$x - 0.445}] [expr {$x - 0.305}]]
        lappend spans [list [expr {$x + 0.305}] [expr {$x + 0.445}]]
    }
    return $spans
}
# another pin's block: too near it, or beyond it so that the extension of
# the track would pass over it
proc around {block lo hi} {
    set spans [near [list $block] 0.46]
    if {$block < $lo} { lappend spans [list -100 [expr {$block + 0.46}]] }
    if {$block > $hi} { lappend spans [list [expr {$block - 0.46}] 100] }
    return $spans
}
proc pin_column {lattice prefer spans} {
    set best ""
    foreach x $lattice {
        set free 1
        foreach span $spans {
            if {$x > [lindex $span 0] + 1e-6 && $x < [lindex $span 1] - 1e-6} { set free 0 }
        }
        if {$free && ($best eq "" || abs($x - $prefer) < abs($best - $prefer) - 1e-6)} { set best $x }
    }
    if {$best eq ""} { error "no routing column holds a pin block clear of $spans" }
    return $best
}
proc via_block {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

foreach x $lattice { if {$x <= $i1_c1 + 1e-6} { set cout_column $x } }
foreach x [lreverse $lattice] { if {$x >= $i4_c1 - 1e-6} { set sum_column $x } }
rect locali [expr {$cout_column - 0.085}] 0.40 $i1_c1 0.62
rect locali $i4_c1 0.40 [expr {$sum_column + 0.085}] 0.62

# reach from a block centre: half the block, the spacing, half a landing
set landing_reach [expr {0.16 + 0.14 + 0.145}]
set track_reach   [expr {0.16 + 0.14}]
set m_n_landings  [list $x_c3 $y_c0 $s_c0 $s_c5 $s_c7]
set a_landings    [list $x_g1 $s_g3]
set b_landings    [list $x_g0 $x_g3 $s_g2 $s_g5]
set c_landings    [list $y_g0 $s_g1 $s_g6]

set a_column [pin_column $lattice $x_g1 [concat \
    [along [expr {$x_g0 - 0.145}] [expr {$s_g5 + 0.145}] $track_reach] \
    [near $m_n_landings $landing_reach] [beside $a_landings]]]
set b_column [pin_column $lattice $x_g3 [concat \
    [along [expr {$y_g0 - 0.145}] [expr {$s_g6 + 0.145}] $track_reach] \
    [near $a_landings $landing_reach] [beside $b_landings] \
    [near [list $i4_g0] [expr {0.16 + 0.14 + 0.115}]] \
    [around $a_column $x_g0 $s_g5]]]
set c_column [pin_column $lattice $y_g0 [concat \
    [along [expr {$x_c3 - 0.145}] [expr {$y_c0 + 0.145}] $track_reach] \
    [along [expr {$s_c0 - 0.145}] [expr {$s_c7 + 0.145}] $track_reach] \
    [near $b_landings $landing_reach] [beside $c_landings] \
    [near [list $i4_g0] [expr {0.16 + 0.14 + 0.115}]] \
    [around $b_column $y_g0 $s_g6]]]

proc pin_block {column y track lo hi} {
    via_block $column $y
    track $track [expr {min($column, $lo)}] [expr {max($column, $hi)}]
}
pin_block $a_column 0.85 $m_a $x_g1 $s_g3
pin_block $b_column 1.19 $m_b $x_g0 $s_g5
pin_block $c_column 1.53 $m_c $y_g0 $s_g6
puts [format "FA_X1 pin columns: A %.2f, B %.2f, CIN %.2f, COUT %.2f, SUM %.2f" \
          $a_column $b_column $c_column $cout_column $sum_column]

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
