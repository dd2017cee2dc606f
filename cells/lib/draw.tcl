# ------------------------------------------------------------
# draw.tcl: shared Magic procedures for arith row cells
# ------------------------------------------------------------

# ------------------------------------------------------------
# Row conventions (um)
# ------------------------------------------------------------
set row(site)        0.46
set row(height)      2.72
set row(rail_met1)   0.24
set row(rail_li1)    0.085
set row(nwell_lo)    1.305
set row(nwell_hi)    2.91
set row(nwell_out)   0.19
set row(nsdm_lo)    -0.19
set row(nsdm_hi)     1.015
set row(psdm_lo)     1.355
set row(psdm_hi)     2.91
set row(hvtp_lo)     1.25
set row(hvtp_hi)     2.72
set row(npc_lo)      0.975
set row(npc_hi)      1.345

# ------------------------------------------------------------
# Vertical plan of the cell bodies (um)
# ------------------------------------------------------------
# nfet 0.42 in the stages and 0.55 in the output inverters; pfet 1.0 in the
# stages and two fingers of 0.84 in the output inverters
set n_lo       0.235
set n_hi       0.655
set n_hi_inv   0.785
set p_lo       1.485
set p_lo_inv   1.645
set p_hi       2.485
set pad_y      1.16

# diffusion contact rows
set n_cut      0.42
set n_cuts_inv {0.51}
set p_cuts     {1.91 2.25}

# Magic's internal unit is one manufacturing grid step.
proc iu {um} {
    return [expr {int(round($um / 0.005))}]
}

proc at {x1 y1 x2 y2} {
    box [iu $x1] [iu $y1] [iu $x2] [iu $y2]
}

# ------------------------------------------------------------
# Painting
# ------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# Vertical bar centred on x, and horizontal bar centred on y
proc vbar {layer x width y1 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hbar {layer y width x1 x2} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Square contact of the layer's cut size centred on (x, y)
proc cut {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# ------------------------------------------------------------
# Devices
# ------------------------------------------------------------
# Poly painted over diffusion becomes the generic nfet or pfet, which extracts
# as pfet_01v8 rather than pfet_01v8_hvt. The standard-cell types are locked in
# the kit's technology file, so the gate is erased and the locked type painted.
proc gate {kind x1 y1 x2 y2} {
    set type [expr {$kind eq "n" ? "scnfet" : "scpfethvt"}]
    tech unlock $type
    at $x1 $y1 $x2 $y2
    erase [expr {$kind eq "n" ? "nfet" : "pfet"}]
    paint $type
    tech lock $type
}

# Diffusion strip from x1 to x2 between y1 and y2
proc diffusion {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        rect ndiff $x1 $y1 $x2 $y2
    } else {
        rect pdiff $x1 $y1 $x2 $y2
    }
}

# Poly column at x from y1 to y2, with gates where it crosses diffusion
proc poly_column {x y1 y2} {
    vbar poly $x 0.15 $y1 $y2
}

# Gate of length l centred on x across a diffusion band from y1 to y2. A gate
# longer than the column widens the poly 0.13 um past both diffusion edges.
proc gates_on {kind x y1 y2 {l 0.15}} {
    set half [expr {$l / 2.0}]
    if {$l > 0.15} {
        rect poly [expr {$x - $half}] [expr {$y1 - 0.13}] [expr {$x + $half}] [expr {$y2 + 0.13}]
    }
    gate $kind [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Poly column over both diffusion bands with a gate on each, the nfet of
# length ln; n_top and p_bottom set a band edge other than the stages'
proc full_gate {x {ln 0.15} {n_top ""} {p_bottom ""}} {
    global n_lo n_hi p_lo p_hi
    if {$n_top eq ""} { set n_top $n_hi }
    if {$p_bottom eq ""} { set p_bottom $p_lo }
    poly_column $x [expr {$n_lo - 0.13}] [expr {$p_hi + 0.13}]
    gates_on n $x $n_lo $n_top $ln
    gates_on p $x $p_bottom $p_hi
}

# Diffusion contacts stacked in a column
proc diffusion_contacts {kind x ys} {
    set layer [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    foreach y $ys {
        cut $layer $x $y
    }
}

# Poly contact pad: 0.27 wide, 0.33 tall around a 0.17 licon
proc poly_pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut polycont $x $y
}

# mcon between li1 and met1
proc mcon {x y} {
    cut viali $x $y
}

# ------------------------------------------------------------
# Contacts, links and tracks
# ------------------------------------------------------------
proc after {x step} {
    return [expr {$x + $step}]
}

# centre to centre from a contact to a gate of length l
proc contact_gate {l} {
    return [expr {max(0.24, 0.14 + $l / 2.0)}]
}

# fork bars join finger pairs in the middle band
proc fork {xa xb} {
    rect poly [expr {$xa - 0.075}] 0.995 [expr {$xb + 0.075}] 1.145
}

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

# landing: 0.29 along the track, 0.23 across it
proc landing {x y} {
    mcon $x $y
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
proc track {y xa xb} {
    hbar metal1 $y 0.14 $xa $xb
}

# an li1 hop over one gate in the n band, from a contact column to the next
proc hop {xa xb {y 0.42}} {
    rect locali [expr {min($xa, $xb) - 0.085}] [expr {$y - 0.085}] \
                [expr {max($xa, $xb) + 0.085}] [expr {$y + 0.085}]
}
# a free li1 column in a diffusion gap, joining met1 rows
proc riser {x y1 y2} {
    vbar locali $x 0.17 $y1 $y2
}
proc jog {x y1 y2} {
    vbar metal1 $x 0.14 [expr {min($y1, $y2) - 0.07}] [expr {max($y1, $y2) + 0.07}]
}
# via1 with the met1 and met2 parts of M1M2_PR, 0.32 along x and 0.26 across
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc strap {y xa xb} {
    hbar metal2 $y 0.14 $xa $xb
}

# ------------------------------------------------------------
# Transmission-gate multiplexer
# ------------------------------------------------------------
# n diffusion d0 | g0 | y | g1 | d1 and p diffusion the same, y a link and
# each gate column one select net on both devices, so that a data net meets
# the n contact at one end and the p contact at the other. Each pad moves
# 0.1 um outward over its data column, the gates 0.24 um from both
# contacts. n_ends drops an end's n contact where the n diffusion runs on
# into a neighbour.
proc tg_mux {name x0 {n_ends {1 1}}} {
    upvar #0 $name c
    global n_lo n_hi p_lo p_hi pad_y n_cut p_cuts
    set c(d0) $x0
    set c(g0) [after $c(d0) 0.24]
    set c(y)  [after $c(g0) 0.24]
    set c(g1) [after $c(y)  0.24]
    set c(d1) [after $c(g1) 0.24]
    set c(p0) [expr {$c(g0) - 0.1}]
    set c(p1) [expr {$c(g1) + 0.1}]
    diffusion n [expr {$c(d0) - 0.125}] $n_lo [expr {$c(d1) + 0.125}] $n_hi
    diffusion p [expr {$c(d0) - 0.125}] $p_lo [expr {$c(d1) + 0.125}] $p_hi
    foreach g {g0 g1} p {p0 p1} {
        full_gate $c($g)
        offset_pad $c($g) $c($p)
    }
    if {[lindex $n_ends 0]} { signal n $c(d0) $n_cut }
    signal p $c(d0) $p_cuts
    link     $c(y)  $n_cut $p_cuts
    if {[lindex $n_ends 1]} { signal n $c(d1) $n_cut }
    signal p $c(d1) $p_cuts
}

# poly pad at x on the pad row, joined to the gate column at gate
proc offset_pad {gate x} {
    global pad_y
    poly_pad $x $pad_y
    if {abs($x - $gate) > 1e-6} {
        rect poly [expr {min($x, $gate) - 0.075}] [expr {$pad_y - 0.165}] \
                  [expr {max($x, $gate) + 0.075}] [expr {$pad_y + 0.165}]
    }
}

# ------------------------------------------------------------
# Rails, wells and implants
# ------------------------------------------------------------
proc rails {width} {
    global row
    set h $row(height)
    set m $row(rail_met1)
    set l $row(rail_li1)
    rect metal1 0 [expr {-$m}] $width $m
    rect metal1 0 [expr {$h - $m}] $width [expr {$h + $m}]
    rect locali 0 [expr {-$l}] $width $l
    rect locali 0 [expr {$h - $l}] $width [expr {$h + $l}]

    # mcons on the rails every site
    for {set x 0.23} {$x < $width} {set x [expr {$x + 0.46}]} {
        mcon $x 0
        mcon $x $h
    }
}

proc wells {width} {
    global row
    set o $row(nwell_out)
    rect nwell [expr {-$o}] $row(nwell_lo) [expr {$width + $o}] $row(nwell_hi)
}

# Full-width implant strips in the kit's bands, written by Magic as mask hints
proc implant_hints {width} {
    global row
    set w [iu $width]
    property MASKHINTS_NSDM "0 [iu $row(nsdm_lo)] $w [iu $row(nsdm_hi)]"
    property MASKHINTS_PSDM "0 [iu $row(psdm_lo)] $w [iu $row(psdm_hi)]"
    property MASKHINTS_HVTP "0 [iu $row(hvtp_lo)] $w [iu $row(hvtp_hi)]"
    property MASKHINTS_NPC  "0 [iu $row(npc_lo)] $w [iu $row(npc_hi)]"
}

proc outline {width} {
    global row
    property FIXED_BBOX "0 0 [iu $width] [iu $row(height)]"
}

# ------------------------------------------------------------
# Labels and ports
# ------------------------------------------------------------
# port make needs exactly one label under its box. The box must lie on plain
# metal, not on a contact, or lef write takes only the contact as the pin.
proc pin {name layer x1 y1 x2 y2 index use direction} {
    at $x1 $y1 $x2 $y2
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
    port use $use
    port class $direction
}

# labels on plain metal: a met1 input track, or an li1 output link above
# its tab at row 0.51
proc midpoint {a b} { return [expr {($a + $b) / 2.0}] }
proc track_label {name x y index} {
    pin $name metal1 [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}] \
        $index signal input
}
proc tab_label {name x index} {
    pin $name locali [expr {$x - 0.085}] 0.51 [expr {$x + 0.085}] 0.67 $index signal output
}

# ------------------------------------------------------------
# Pin columns
# ------------------------------------------------------------
# Each met1 input takes the met1 part of M1M2_PR (0.32 by 0.26) at its
# lattice row, on the column nearest its track whose block keeps 0.14 um from
# every other net's track and landing, and its track is extended to that
# column.
proc lattice {width} {
    set columns {}
    for {set i 0} {0.23 + 0.46 * $i < $width} {incr i} {
        lappend columns [expr {0.23 + 0.46 * $i}]
    }
    return $columns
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
# reach from a block centre: half the block, the spacing, and half a landing
# or half a track
set landing_reach [expr {0.16 + 0.14 + 0.145}]
set track_reach   [expr {0.16 + 0.14}]

# the nearest column from lo to hi, as pin_column picks one outside spans
proc tab_column {lattice prefer lo hi} {
    return [pin_column $lattice $prefer [list [list -100 $lo] [list $hi 100]]]
}
# an li1 tab along a row from a pin's bar to its column
proc tab {xa xb y} {
    rect locali [expr {min($xa, $xb) - 0.085}] [expr {$y - 0.085}] \
                [expr {max($xa, $xb) + 0.085}] [expr {$y + 0.085}]
}
proc via_block {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc pin_block {column y track lo hi} {
    via_block $column $y
    track $track [expr {min($column, $lo)}] [expr {max($column, $hi)}]
}

# ------------------------------------------------------------
# Cell start and end
# ------------------------------------------------------------
proc begin_cell {name} {
    drc off
    snap internal
    cellname rename (UNNAMED) $name
    load $name
}

proc end_cell {name width} {
    global row
    outline $width
    implant_hints $width
    property LEFclass    CORE
    property LEFsite     unithd
    property LEFsymmetry "X Y"
    select top cell
    save $name
    gds write $name
    lef write $name
}
