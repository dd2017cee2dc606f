# ------------------------------------------------------------
# mirror_adder.tcl: mirror full adder body
# ------------------------------------------------------------

# met1 tracks: inner links, the three inputs, inner links
set m_n       0.495
set m_a       0.84
set m_b       1.165
set m_c       1.49
set m_p       1.86
set m_p2      2.185

# ------------------------------------------------------------
# Pitches (um)
# ------------------------------------------------------------
# Mirror-stage nfets take a longer channel than the inverters so that their
# pull-down matches a single 1.0 um pfet finger.
set ln        0.35

# centre to centre: contact to gate, link to a gate with a pad, gate to gate
# across an uncontacted node, and contact to contact across a diffusion gap
set cg   [contact_gate $ln]
set lg   [expr {max(0.34, $cg)}]
set gg   [expr {max(0.48, 0.21 + $ln)}]
set gap  0.52

# ------------------------------------------------------------
# Adder body
# ------------------------------------------------------------
# Draws one adder with its COUT inverter's outer contact at x0 and keeps its
# columns in the global array of the given name. Inputs A, B and CIN run on
# the met1 tracks m_a, m_b and m_c; COUT and SUM are the li1 links at
# columns i1_c1 and i4_c1. Without the SUM inverter, the sum stage's own
# link at s_c1 carries !SUM and the adder ends at s_c7. A weak COUT inverter,
# given as its pfet and nfet lengths, is one finger of each with its COUT link
# at x0.
proc mirror_adder {name x0 {sum_inverter 1} {weak_cout {}}} {
    upvar #0 $name c
    global n_lo n_hi n_hi_inv p_lo p_lo_inv p_hi pad_y n_cut n_cuts_inv p_cuts
    global m_n m_a m_b m_c m_p m_p2 ln cg lg gg gap

    # COUT inverter: VDD | Cb | COUT | Cb | VDD/GND
    set weak [expr {[llength $weak_cout] == 2}]
    if {$weak} {
        # COUT | Cb | GND/VDD, the contacts cleared for the longer nfet
        lassign $weak_cout weak_pl weak_nl
        set weak_cg  [contact_gate [expr {max($weak_pl, $weak_nl)}]]
        set c(i1_c0) $x0
        set c(i1_g0) $x0
        set c(i1_c1) $x0
        set c(i1_g1) [after $c(i1_c1) [expr {max(0.34, $weak_cg)}]]
        set c(i1_c2) [after $c(i1_g1) $weak_cg]
    } else {
        set c(i1_c0) $x0
        set c(i1_g0) [after $c(i1_c0) 0.24]
        set c(i1_c1) [after $c(i1_g0) 0.24]
        set c(i1_g1) [after $c(i1_c1) 0.34]
        set c(i1_c2) [after $c(i1_g1) 0.24]
    }
    # carry, first island: Cb | B | n1 | A | GND | A | n2 | B | GND
    set c(x_c0) [after $c(i1_c2) $gap]
    set c(x_g0) [after $c(x_c0)  $lg]
    set c(x_g1) [after $c(x_g0)  $gg]
    set c(x_c2) [after $c(x_g1)  $cg]
    set c(x_g2) [after $c(x_c2)  $cg]
    set c(x_c3) [after $c(x_g2)  $cg]
    set c(x_g3) [after $c(x_c3)  $cg]
    set c(x_c4) [after $c(x_g3)  $cg]
    # carry, second island: n2 | CIN | Cb
    set c(y_c0) [after $c(x_c4)  $gap]
    set c(y_g0) [after $c(y_c0)  $cg]
    set c(y_c1) [after $c(y_g0)  $lg]
    # sum: n3 | Cb | Sb | CIN | n4 | B | n5 | A | GND | A | n3 | B | GND | CIN | n3
    set c(s_c0) [after $c(y_c1)  $gap]
    set c(s_g0) [after $c(s_c0)  $cg]
    set c(s_c1) [after $c(s_g0)  $lg]
    set c(s_g1) [after $c(s_c1)  $lg]
    set c(s_g2) [after $c(s_g1)  $gg]
    set c(s_g3) [after $c(s_g2)  $gg]
    set c(s_c4) [after $c(s_g3)  $cg]
    set c(s_g4) [after $c(s_c4)  $cg]
    set c(s_c5) [after $c(s_g4)  $cg]
    set c(s_g5) [after $c(s_c5)  $cg]
    set c(s_c6) [after $c(s_g5)  $cg]
    set c(s_g6) [after $c(s_c6)  $cg]
    set c(s_c7) [after $c(s_g6)  $cg]
    # SUM inverter: VDD/GND | Sb | SUM | Sb | VDD
    set c(i4_c0) [after $c(s_c7)  $gap]
    set c(i4_g0) [after $c(i4_c0) 0.24]
    set c(i4_c1) [after $c(i4_g0) 0.34]
    set c(i4_g1) [after $c(i4_c1) 0.24]
    set c(i4_c2) [after $c(i4_g1) 0.24]

    # ------------------------------------------------------------
    # Diffusion
    # ------------------------------------------------------------
    set e 0.125
    if {$weak} {
        diffusion p [expr {$c(i1_c1) - $e}] $p_lo [expr {$c(i1_c2) + $e}] $p_hi
        diffusion n [expr {$c(i1_c1) - $e}] $n_lo [expr {$c(i1_c2) + $e}] $n_hi
    } else {
        diffusion p [expr {$c(i1_c0) - $e}] $p_lo_inv [expr {$c(i1_c2) + $e}] $p_hi
        diffusion n [expr {$c(i1_c1) - $e}] $n_lo [expr {$c(i1_c2) + $e}] $n_hi_inv
    }
    diffusion p [expr {$c(x_c0) - $e}] $p_lo [expr {$c(x_c4) + $e}] $p_hi
    diffusion n [expr {$c(x_c0) - $e}] $n_lo [expr {$c(x_c4) + $e}] $n_hi
    diffusion p [expr {$c(y_c0) - $e}] $p_lo [expr {$c(y_c1) + $e}] $p_hi
    diffusion n [expr {$c(y_c0) - $e}] $n_lo [expr {$c(y_c1) + $e}] $n_hi
    diffusion p [expr {$c(s_c0) - $e}] $p_lo [expr {$c(s_c7) + $e}] $p_hi
    diffusion n [expr {$c(s_c0) - $e}] $n_lo [expr {$c(s_c7) + $e}] $n_hi
    if {$sum_inverter} {
        diffusion p [expr {$c(i4_c0) - $e}] $p_lo_inv [expr {$c(i4_c2) + $e}] $p_hi
        diffusion n [expr {$c(i4_c0) - $e}] $n_lo [expr {$c(i4_c1) + $e}] $n_hi_inv
    }

    # ------------------------------------------------------------
    # Poly: full columns cross both diffusions
    # ------------------------------------------------------------
    set poly_bot [expr {$n_lo - 0.13}]
    set poly_top [expr {$p_hi + 0.13}]
    foreach x [list $c(x_g0) $c(x_g1) $c(x_g2) $c(x_g3) $c(y_g0) \
                   $c(s_g0) $c(s_g1) $c(s_g2) $c(s_g3) $c(s_g4) $c(s_g5) $c(s_g6)] {
        poly_column $x $poly_bot $poly_top
        gates_on n $x $n_lo $n_hi $ln
        gates_on p $x $p_lo $p_hi
    }

    # inverter fingers: one over both diffusions, one over the pfet only
    set inverters {}
    if {$weak} {
        # The pfet's poly is widened down to the pad, so that no notch is
        # left between the pad and the longer gate.
        poly_column $c(i1_g1) $poly_bot $poly_top
        gates_on n $c(i1_g1) $n_lo $n_hi $weak_nl
        gates_on p $c(i1_g1) $p_lo $p_hi $weak_pl
        vbar poly $c(i1_g1) $weak_pl $pad_y $p_lo
        poly_pad $c(i1_g1) $pad_y
    } else {
        lappend inverters [list $c(i1_g1) $c(i1_g0)]
    }
    if {$sum_inverter} { lappend inverters [list $c(i4_g0) $c(i4_g1)] }
    foreach pair $inverters {
        lassign $pair both upper
        poly_column $both $poly_bot $poly_top
        gates_on n $both $n_lo $n_hi_inv
        gates_on p $both $p_lo_inv $p_hi
        poly_column $upper 0.995 $poly_top
        gates_on p $upper $p_lo_inv $p_hi
        fork {*}[lsort -real $pair]
        poly_pad $both $pad_y
    }

    # fork bars join finger pairs in the middle band
    fork $c(x_g1)  $c(x_g2)
    fork $c(s_g3)  $c(s_g4)

    # poly contacts: one pad a gate net and finger group
    foreach x [list $c(x_g0) $c(x_g1) $c(x_g3) $c(y_g0) \
                   $c(s_g0) $c(s_g1) $c(s_g2) $c(s_g3) $c(s_g5) $c(s_g6)] {
        poly_pad $x $pad_y
    }

    # ------------------------------------------------------------
    # Diffusion contacts
    # ------------------------------------------------------------
    if {$weak} {
        link     $c(i1_c1) $n_cut $p_cuts
    } else {
        supply_p $c(i1_c0) $p_cuts
        link     $c(i1_c1) $n_cuts_inv $p_cuts
    }
    supply_n $c(i1_c2) $n_cut
    supply_p $c(i1_c2) $p_cuts

    link     $c(x_c0) $n_cut $p_cuts
    supply_n $c(x_c2) $n_cut
    supply_p $c(x_c2) $p_cuts
    signal n $c(x_c3) $n_cut
    signal p $c(x_c3) $p_cuts
    supply_n $c(x_c4) $n_cut
    supply_p $c(x_c4) $p_cuts

    signal n $c(y_c0) $n_cut
    signal p $c(y_c0) $p_cuts
    link     $c(y_c1) $n_cut $p_cuts

    signal n $c(s_c0) $n_cut
    signal p $c(s_c0) $p_cuts
    link     $c(s_c1) $n_cut $p_cuts
    supply_n $c(s_c4) $n_cut
    supply_p $c(s_c4) $p_cuts
    signal n $c(s_c5) $n_cut
    signal p $c(s_c5) $p_cuts
    supply_n $c(s_c6) $n_cut
    supply_p $c(s_c6) $p_cuts
    signal n $c(s_c7) $n_cut
    signal p $c(s_c7) $p_cuts

    if {$sum_inverter} {
        supply_n $c(i4_c0) $n_cut
        supply_p $c(i4_c0) $p_cuts
        link     $c(i4_c1) $n_cuts_inv $p_cuts
        supply_p $c(i4_c2) $p_cuts
    }

    # ------------------------------------------------------------
    # li1 on the poly pads
    # ------------------------------------------------------------
    # A pads reach down to the A track, CIN pads up to the CIN track
    foreach x [list $c(x_g1) $c(s_g3)] {
        vbar locali $x 0.17 0.755 1.325
    }
    foreach x [list $c(x_g0) $c(x_g3) $c(s_g2) $c(s_g5) $c(i1_g1) $c(s_g0)] {
        vbar locali $x 0.17 0.995 1.325
    }
    if {$sum_inverter} { vbar locali $c(i4_g0) 0.17 0.995 1.325 }
    foreach x [list $c(y_g0) $c(s_g1) $c(s_g6)] {
        vbar locali $x 0.17 0.995 1.575
    }

    # Cb reaches its inverter and sum gates along the pad row in li1
    hbar locali $pad_y 0.17 $c(i1_g1) $c(x_c0)
    hbar locali $pad_y 0.17 $c(y_c1) $c(s_g0)

    # ------------------------------------------------------------
    # met1
    # ------------------------------------------------------------
    # A, B and CIN
    foreach x [list $c(x_g1) $c(s_g3)] { landing $x $m_a }
    track $m_a $c(x_g1) $c(s_g3)
    foreach x [list $c(x_g0) $c(x_g3) $c(s_g2) $c(s_g5)] { landing $x $m_b }
    track $m_b $c(x_g0) $c(s_g5)
    foreach x [list $c(y_g0) $c(s_g1) $c(s_g6)] { landing $x $m_c }
    track $m_c $c(y_g0) $c(s_g6)

    # n2 and p2 between the carry islands
    foreach x [list $c(x_c3) $c(y_c0)] {
        landing $x $m_n
        landing $x $m_p
    }
    track $m_n $c(x_c3) $c(y_c0)
    track $m_p $c(x_c3) $c(y_c0)

    # n3 and p3 across the sum island
    foreach x [list $c(s_c0) $c(s_c5) $c(s_c7)] {
        landing $x $m_n
        landing $x $m_p
    }
    track $m_n $c(s_c0) $c(s_c7)
    track $m_p $c(s_c0) $c(s_c7)

    # Cb between the carry islands
    foreach x [list $c(x_c0) $c(y_c1)] { landing $x $m_p2 }
    track $m_p2 $c(x_c0) $c(y_c1)

    # Sb from the sum island to its inverter, then down to the pad
    if {$sum_inverter} {
        landing $c(s_c1) $m_p2
        track $m_p2 $c(s_c1) $c(i4_g0)
        landing $c(i4_g0) $pad_y
        vbar metal1 $c(i4_g0) 0.23 $pad_y [expr {$m_p2 + 0.07}]
    }
}

# ------------------------------------------------------------
# One adder's SUM into the next adder's CIN
# ------------------------------------------------------------
# The SUM link runs right in li1 below the pfets to a landing at x, and met1
# rises from there to the next adder's CIN track, which is extended to meet it.
proc chain_sum {from to x} {
    upvar #0 $from first $to second
    global m_c
    rect locali $first(i4_c1) 0.40 [expr {$x + 0.085}] 0.62
    landing $x 0.51
    vbar metal1 $x 0.14 0.51 [expr {$m_c + 0.07}]
    track $m_c $x $second(y_g0)
}

# ------------------------------------------------------------
# Input pin columns
# ------------------------------------------------------------
# pin columns on an adder's A, B and CIN tracks, with every block right of
# right_of and left of the SUM inverter. A CIN track that starts left of the
# adder at c_from carries s1 and takes no pin.
proc input_columns {name lattice c_from right_of} {
    upvar #0 $name c
    global landing_reach track_reach

    set m_n_landings [list $c(x_c3) $c(y_c0) $c(s_c0) $c(s_c5) $c(s_c7)]
    set a_landings   [list $c(x_g1) $c(s_g3)]
    set b_landings   [list $c(x_g0) $c(x_g3) $c(s_g2) $c(s_g5)]
    set c_landings   [list $c(y_g0) $c(s_g1) $c(s_g6)]
    set bounds       [list [list -100 $right_of] \
                          [list [expr {$c(i4_g0) - $landing_reach}] 100]]

    set a [pin_column $lattice $c(x_g1) [concat $bounds \
        [along [expr {$c(x_g0) - 0.145}] [expr {$c(s_g5) + 0.145}] $track_reach] \
        [near $m_n_landings $landing_reach] [beside $a_landings]]]
    set b [pin_column $lattice $c(x_g3) [concat $bounds \
        [along [expr {$c_from - 0.145}] [expr {$c(s_g6) + 0.145}] $track_reach] \
        [near $a_landings $landing_reach] [beside $b_landings] \
        [near [list $c(i4_g0)] $landing_reach] \
        [around $a $c(x_g0) $c(s_g5)]]]
    if {$c_from < $c(y_g0)} {
        return [list $a $b]
    }
    set cin [pin_column $lattice $c(y_g0) [concat $bounds \
        [along [expr {$c(x_c3) - 0.145}] [expr {$c(y_c0) + 0.145}] $track_reach] \
        [along [expr {$c(s_c0) - 0.145}] [expr {$c(s_c7) + 0.145}] $track_reach] \
        [near $b_landings $landing_reach] [beside $c_landings] \
        [near [list $c(i4_g0)] $landing_reach] \
        [around $b $c(y_g0) $c(s_g6)]]]
    return [list $a $b $cin]
}
