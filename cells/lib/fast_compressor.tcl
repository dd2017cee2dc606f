# ------------------------------------------------------------
# fast_compressor.tcl: fast 4:2 compressor body
# ------------------------------------------------------------

# met1 rows
set r(0) 0.495
set r(1) 0.84
set r(2) 1.165
set r(3) 1.49
set r(4) 1.86
set r(5) 2.185

# diffusion gap, contact to contact
set gap 0.52

# ------------------------------------------------------------
# Pads and gate columns
# ------------------------------------------------------------
# li1 on a pad reaches the met1 row given, or only covers the pad
proc pad_li {x {row ""}} {
    global r
    switch -- $row {
        1       { vbar locali $x 0.17 0.755 1.325 }
        3       { vbar locali $x 0.17 0.995 1.575 }
        default { vbar locali $x 0.17 0.995 1.325 }
    }
    if {$row ne ""} {
        landing $x $r($row)
    }
}

# li1 on a pad with its landing moved sideways to mx, clear of a landing
# on the next row
proc pad_li_aside {x row mx} {
    global r
    pad_li $x
    vbar locali $x 0.17 [expr {min($r($row) - 0.085, 0.995)}] [expr {max($r($row) + 0.085, 1.325)}]
    tab $x $mx $r($row)
    landing $mx $r($row)
}

# ------------------------------------------------------------
# AOI22 half
# ------------------------------------------------------------
# c0 | g1 | c1 | g2 | c2 | g3 | c3 | g4 | c4, n GND g1 - g2 out g3 - g4 GND
# and p node g1 out g2 node g3 VDD g4 node. The output is one link at c1
# with an li1 hop over g2 to its n contact at c2. The pads beside the link
# move 0.1 um away from it, the g1 pad over c0 and the g2 pad over c2, so
# g3 keeps 0.28 um from c2 and the later pads move 0.06 um to keep their
# pitch. pads gives each gate's pad as a met1 row, or "" for a pad alone.
proc aoi_half {name x0 pads} {
    upvar #0 $name c
    global n_lo n_hi p_lo p_hi n_cut p_cuts
    set c(c0) $x0
    set c(g1) [after $c(c0) 0.24]
    set c(c1) [after $c(g1) 0.24]
    set c(g2) [after $c(c1) 0.24]
    set c(c2) [after $c(g2) 0.24]
    set c(g3) [after $c(c2) 0.28]
    set c(c3) [after $c(g3) 0.24]
    set c(g4) [after $c(c3) 0.24]
    set c(c4) [after $c(g4) 0.24]
    set c(p1) [expr {$c(g1) - 0.1}]
    set c(p2) [expr {$c(g2) + 0.1}]
    set c(p3) [expr {$c(g3) + 0.06}]
    set c(p4) [expr {$c(g4) + 0.06}]

    diffusion n [expr {$c(c0) - 0.125}] $n_lo [expr {$c(c4) + 0.125}] $n_hi
    diffusion p [expr {$c(c0) - 0.125}] $p_lo [expr {$c(c4) + 0.125}] $p_hi
    foreach g {g1 g2 g3 g4} p {p1 p2 p3 p4} row $pads {
        full_gate $c($g)
        offset_pad $c($g) $c($p)
        pad_li $c($p) $row
    }

    supply_n $c(c0) $n_cut
    signal p $c(c0) $p_cuts
    diffusion_contacts p $c(c1) $p_cuts
    vbar locali $c(c1) 0.17 0.335 2.415
    hop $c(c1) $c(c2)
    signal n $c(c2) $n_cut
    signal p $c(c2) $p_cuts
    supply_p $c(c3) $p_cuts
    supply_n $c(c4) $n_cut
    signal p $c(c4) $p_cuts
}

# ------------------------------------------------------------
# Inverters
# ------------------------------------------------------------
# input inverter, supply | gate | link or link | gate | supply, one nfet
# of length ln and one pfet of 1.0; a pad sits 0.34 um from the link, and
# a gate without one kg from it
proc input_inverter {name x0 side {ln 0.15} {cg ""} {kg 0.34}} {
    upvar #0 $name c
    global n_lo n_hi p_lo p_hi n_cut p_cuts
    if {$cg eq ""} { set cg [contact_gate $ln] }
    if {$side eq "supply_first"} {
        set c(s) $x0
        set c(g) [after $c(s) $cg]
        set c(k) [after $c(g) $kg]
        set lo $c(s)
        set hi $c(k)
    } else {
        set c(k) $x0
        set c(g) [after $c(k) $kg]
        set c(s) [after $c(g) $cg]
        set lo $c(k)
        set hi $c(s)
    }
    diffusion n [expr {$lo - 0.125}] $n_lo [expr {$hi + 0.125}] $n_hi
    diffusion p [expr {$lo - 0.125}] $p_lo [expr {$hi + 0.125}] $p_hi
    full_gate $c(g) $ln
    supply_n $c(s) $n_cut
    supply_p $c(s) $p_cuts
    link $c(k) $n_cut $p_cuts
    set c(lo) $lo
    set c(hi) $hi
}

# output inverter: full supply | g (nfet and pfet) | link | g2 (pfet) |
# pfet supply, or mirrored; the pad on g moves 0.1 um over the full supply
proc output_inverter {name x0 side {wide 0}} {
    upvar #0 $name c
    global n_lo n_hi_inv p_lo_inv p_hi n_cuts_inv p_cuts pad_y
    # the pfet-only finger has no pad, so only licon keeps it from the
    # contacts: 0.085 + 0.055 + 0.075
    set cg2 0.215
    if {$side eq "full_first"} {
        set c(s)  $x0
        set c(g)  [after $c(s)  0.24]
        set c(k)  [after $c(g)  0.24]
        set c(g2) [after $c(k)  $cg2]
        set c(sp) [after $c(g2) $cg2]
        set c(p)  [expr {$c(g) - 0.1}]
        if {$wide} {
            set c(g)  [after $c(s)  0.34]
            set c(k)  [after $c(g)  0.34]
            set c(g2) [after $c(k)  $cg2]
            set c(sp) [after $c(g2) $cg2]
            set c(p)  $c(g)
        }
        set lo $c(s)
        set hi $c(sp)
        diffusion n [expr {$c(s) - 0.125}] $n_lo [expr {$c(k) + 0.125}] $n_hi_inv
    } else {
        set c(sp) $x0
        set c(g2) [after $c(sp) $cg2]
        set c(k)  [after $c(g2) $cg2]
        set c(g)  [after $c(k)  0.24]
        set c(s)  [after $c(g)  0.24]
        set c(p)  [expr {$c(g) + 0.1}]
        if {$wide} {
            set c(g)  [after $c(k) 0.34]
            set c(s)  [after $c(g) 0.24]
            set c(p)  $c(g)
        }
        set lo $c(sp)
        set hi $c(s)
        diffusion n [expr {$c(k) - 0.125}] $n_lo [expr {$c(s) + 0.125}] $n_hi_inv
    }
    diffusion p [expr {$lo - 0.125}] $p_lo_inv [expr {$hi + 0.125}] $p_hi
    full_gate $c(g) 0.15 $n_hi_inv $p_lo_inv
    poly_column $c(g2) 0.995 [expr {$p_hi + 0.13}]
    gates_on p $c(g2) $p_lo_inv $p_hi
    fork {*}[lsort -real [list $c(g) $c(g2)]]
    offset_pad $c(g) $c(p)
    supply_n $c(s) $n_cuts_inv
    supply_p $c(s) $p_cuts
    link $c(k) $n_cuts_inv $p_cuts
    supply_p $c(sp) $p_cuts
    set c(lo) $lo
    set c(hi) $hi
}

# ------------------------------------------------------------
# First-level side: AOI22, input inverters, complement inverter
# ------------------------------------------------------------
# half | near inverter (link, gate, supply) | complement inverter on the
# near supply (gate, link) | far inverter (supply, gate, link). The half's
# gates g1 to g4 take rows 3, 2 and 1 and a pad alone. With style fork the
# near gate is forked from g4 and the near link reaches g1 on row 3; with
# style pad the near gate lands on row 3 beside g1 and the near link joins
# g4 along the pad row. far_rows gives the rows of the far gate and link;
# the far gate's pad moves up to 0.06 um toward its supply, so that the
# link closes in to 0.28 um, and its landing 0.1 um further, off the
# link's landing on the next row.
# restore adds an inverter of the far link on the far supply, its pad on
# the far link's row, and then the far link's landing moves outward instead.
# The output leaves the half's link on row 4 and drops to row 3 at the
# complement inverter's pad; the complement leaves on row 0 and climbs to
# row 1 past the far pad.
proc first_level {name x0 style far_rows {l_near 0.15} {l_far 0.15} {wn 0.42} {exits 1} {restore ""}} {
    upvar #0 $name s
    global r gap pad_y n_lo n_hi p_lo p_hi n_cut p_cuts
    aoi_half ${name}_a $x0 [list 3 2 1 ""]
    upvar #0 ${name}_a a

    # near inverter and the complement inverter on its supply
    set kg [expr {$style eq "fork" ? [contact_gate $l_near] : 0.34}]
    input_inverter ${name}_n [after $a(c4) $gap] link_first $l_near "" $kg
    upvar #0 ${name}_n n
    # a wider complement nfet runs 0.25 um past its gate and stops 0.075 um
    # short of the near gate. With style fork the complement pad moves
    # 0.06 um toward the supply, poly 0.21 um from the near gate, and the
    # link closes in to 0.28 um.
    set abg [after $n(s) [contact_gate 0.15]]
    if {$wn > 0.42 + 1e-6} {
        set abg [expr {max($abg, $n(g) + $l_near / 2.0 + 0.40)}]
    }
    set s(abg) $abg
    if {$style eq "fork"} {
        set s(abg) [expr {max($abg - 0.06, $n(g) + 0.075 + 0.21 + 0.135)}]
    }
    set s(abk) [after $s(abg) 0.34]
    diffusion n $n(s) $n_lo [expr {$s(abk) + 0.125}] [expr {$n_lo + 0.42}]
    if {$wn > 0.42 + 1e-6} {
        set step [expr {$abg - 0.325}]
        diffusion n $step $n_lo [expr {$s(abk) + 0.125}] [expr {$n_lo + $wn}]
    }
    diffusion p $n(s) $p_lo [expr {$s(abk) + 0.125}] $p_hi
    full_gate $abg 0.15 [expr {$n_lo + $wn}]
    offset_pad $abg $s(abg)
    pad_li $s(abg) 3
    link $s(abk) $n_cut $p_cuts

    # far inverter, and the restoring inverter on its supply
    lassign $far_rows gate_row link_row
    set x [after $s(abk) $gap]
    if {$restore ne ""} {
        set s(rk) $x
        set s(rg) [after $s(rk) 0.34]
        set x [after $s(rg) [contact_gate $restore]]
        diffusion n [after $s(rk) -0.125] $n_lo $x $n_hi
        diffusion p [after $s(rk) -0.125] $p_lo $x $p_hi
        full_gate $s(rg) $restore
        poly_pad $s(rg) $pad_y
        pad_li $s(rg) $link_row
        link $s(rk) $n_cut $p_cuts
    }
    set kg [expr {$restore eq "" ? max(0.28, [contact_gate $l_far]) : 0.34}]
    input_inverter ${name}_f $x supply_first $l_far "" $kg
    upvar #0 ${name}_f f
    set f(p) [expr {min($f(g), $f(k) - 0.34)}]
    offset_pad $f(g) $f(p)
    if {$restore eq ""} {
        set f(m) [after $f(p) -0.1]
        pad_li_aside $f(p) $gate_row $f(m)
        rect locali [after $f(m) -0.085] [expr {min($r($gate_row) - 0.085, 0.995)}] \
                    [after $f(p) 0.085] 1.325
        set f(km) $f(k)
    } else {
        set f(m) $f(g)
        pad_li $f(g) $gate_row
        set f(km) [after $f(k) 0.1]
        vbar locali $f(k) 0.17 0.335 2.415
        tab $f(k) $f(km) $r($link_row)
    }
    landing $f(km) $r($link_row)
    track $r($link_row) $a(p[expr {$link_row == 2 ? 2 : 3}]) $f(km)
    track $r($gate_row) $a(p[expr {$gate_row == 2 ? 2 : 3}]) $f(m)

    # near inverter to g1 and g4
    if {$style eq "fork"} {
        fork $a(g4) $n(g)
        landing $n(k) $r(3)
        track $r(3) $a(p1) $n(k)
    } else {
        poly_pad $n(g) $pad_y
        pad_li $n(g) 3
        track $r(3) $a(p1) $n(g)
        tab $a(p4) $n(k) $pad_y
    }

    # p node of the half
    foreach k {c0 c2 c4} { landing $a($k) $r(5) }
    track $r(5) $a(c0) $a(c4)

    # output to the complement inverter's pad
    landing $a(c1) $r(4)
    track $r(4) $a(c1) $s(abg)
    jog $s(abg) $r(4) $r(3)

    # pin tabs along the pad row: from, to, label
    set from [after [expr {$restore eq "" ? $s(abk) : $s(rg)}] 0.34]
    set s(far_tab)  [list $from $f(p) $from]
    set s(g4_tab)   [list [after $a(p3) 0.34] [after $n(k) -0.34] [after $n(k) -0.34]]
    set s(g1_tab)   [list [after $x0 -0.03] $a(p1) [after $x0 -0.03]]
    set s(row1_lo)  [after $a(p3) 0.445]
    set s(row1_hi)  [after $s(abk) -0.445]
    set s(row2_lo)  [after $s(abg) 0.445]
    set s(row2_hi)  [after [expr {$restore eq "" ? $f(k) : $s(rg)}] -0.445]
    set s(rise_hi)  [after $f(g) -0.445]
    set s(row3_lo)  [after $x0 -0.1]
    set s(row3_hi)  [after $a(p1) 0.01]
    set s(out)      $a(c1)
    set s(c0)       $a(c0)
    set s(near)     $n(k)
    set s(far)      $f(k)
    set s(end)      $f(k)
    if {!$exits} { return }

    # complement: row 0, up to row 1 past the far pad
    landing $s(abk) $r(0)
    set s(ab_jog) [after $f(k) 0.02]
    track $r(0) $s(abk) $s(ab_jog)
    jog $s(ab_jog) $r(0) $r(1)
}

# ------------------------------------------------------------
# coutb multiplexer and COUT inverter
# ------------------------------------------------------------
# n x1b | ab | coutb | a | x3b, p x3b | ab | coutb | a | x1b. x1b hops in
# from its link and reaches the far p contact on row 5. x3b joins its p
# contact and, through a riser past d1, its n contact on row 4; the strap
# lands on that row. coutb runs on row 2 to the COUT pad, the select
# landings beside it moved outward.
proc cout_stage {name x1b_link} {
    upvar #0 $name s
    global r gap n_cut
    tg_mux ${name}_m [after $x1b_link $gap]
    upvar #0 ${name}_m m
    hop $x1b_link $m(d0)
    landing $x1b_link $r(5)
    landing $m(d1) $r(5)
    track $r(5) $x1b_link $m(d1)

    pad_li_aside $m(p0) 1 [expr {$m(p0) - 0.1}]
    pad_li_aside $m(p1) 3 [expr {$m(p1) + 0.1}]
    set s(riser) [after $m(d1) 0.43]
    hop $m(d1) $s(riser)
    riser $s(riser) 0.335 [expr {$r(4) + 0.085}]
    landing $s(riser) $r(4)
    landing $m(d0) $r(4)
    track $r(4) $m(d0) $s(riser)

    output_inverter ${name}_i [after $s(riser) 0.34] full_first
    upvar #0 ${name}_i i
    pad_li $i(p) 2
    landing $m(y) $r(2)
    track $r(2) $m(y) $i(p)

    # ab climbs to row 2 past the COUT pad
    set s(ab_jog) [after $i(p) 0.36]
    jog $s(ab_jog) $r(1) $r(2)

    set s(a)   [expr {$m(p1) + 0.1}]
    set s(ab)  [expr {$m(p0) - 0.1}]
    set s(out) $i(k)
    set s(end) $i(sp)
    set s(out_lo) [after $i(k) -0.14]
    set s(out_hi) [after $i(sp) 0.085]
}

# ------------------------------------------------------------
# t and tb multiplexers
# ------------------------------------------------------------
# n bb | a | t | ab | b | a | tb | ab | bb and p b | a | t | ab | bb | a |
# tb | ab | b: the outputs are links and the data meet one diffusion at
# each end and the other in the middle. At each end a riser takes the p
# contact (b) by a hop in the p band and a second riser the n contact (bb)
# by a hop under the first. b crosses on row 1 and meets the middle n
# contact, whose li1 rises between pads kept 0.34 um and more away; bb
# crosses on row 5. a lands on row 3 and ab on row 2; t leaves on row 0
# and tb on row 4. Both straps land on the left risers, 0.14 um clear of
# the rails.
proc t_stage {name x0} {
    upvar #0 $name c
    global r gap n_lo n_hi p_lo p_hi n_cut p_cuts
    set c(bbl) $x0
    set c(bl)  [after $c(bbl) 0.34]
    set c(c0)  [after $c(bl) 0.21]
    set c(g0)  [after $c(c0) 0.24]
    set c(c1)  [after $c(g0) 0.24]
    set c(g1)  [after $c(c1) 0.34]
    set c(c2)  [after $c(g1) 0.40]
    set c(g2)  [after $c(c2) 0.34]
    set c(c3)  [after $c(g2) 0.34]
    set c(g3)  [after $c(c3) 0.24]
    set c(c4)  [after $c(g3) 0.24]
    set c(br)  [after $c(c4) 0.26]
    set c(bbr) [after $c(br) 0.34]
    set c(p0)  [expr {$c(g0) - 0.1}]
    set c(p3)  [expr {$c(g3) + 0.1}]

    diffusion n [expr {$c(c0) - 0.125}] $n_lo [expr {$c(c4) + 0.125}] $n_hi
    diffusion p [expr {$c(c0) - 0.125}] $p_lo [expr {$c(c4) + 0.125}] $p_hi
    foreach g {g0 g1 g2 g3} x [list $c(p0) $c(g1) $c(g2) $c(p3)] {
        full_gate $c($g)
        offset_pad $c($g) $x
    }
    foreach k {c0 c2 c4} {
        signal n $c($k) $n_cut
        signal p $c($k) $p_cuts
    }
    link $c(c1) $n_cut $p_cuts
    link $c(c3) $n_cut $p_cuts

    # a and ab pads
    pad_li $c(p0) 3
    pad_li $c(g2) 3
    pad_li $c(g1) 2
    pad_li $c(p3) 2

    # b: p hops to the near risers, row 1 through the rising middle contact
    foreach {k x} [list c0 $c(bl) c4 $c(br)] {
        rect locali [expr {min($c($k), $x) - 0.085}] 1.745 [expr {max($c($k), $x) + 0.085}] 1.995
        riser $x [expr {$r(1) - 0.085}] [expr {[lindex $p_cuts 0] + 0.085}]
        landing $x $r(1)
    }
    vbar locali $c(c2) 0.17 0.255 [expr {$r(1) + 0.085}]
    landing $c(c2) $r(1)
    track $r(1) $c(bl) $c(br)
    rect metal1 [expr {$c(bl) - 0.16}] 0.51 [expr {$c(bl) + 0.16}] $r(1)
    via1 $c(bl) 0.51

    # bb: n hops under them to the outer risers, row 5 to the middle p contact
    foreach {k x} [list c0 $c(bbl) c4 $c(bbr)] {
        hop $c($k) $x
        riser $x 0.335 [expr {$r(5) + 0.085}]
        landing $x $r(5)
    }
    landing $c(c2) $r(5)
    track $r(5) $c(bbl) $c(bbr)
    via1 $c(bbl) 2.21

    # outputs
    landing $c(c1) $r(0)
    track $r(0) $c(c1) $c(bbr)
    landing $c(c3) $r(4)
    track $r(4) $c(c3) $c(bbr)
    set c(end) $c(bbr)
}

# ------------------------------------------------------------
# Third level: SUM, CIN inverters, sumb and carryb, CARRY
# ------------------------------------------------------------
# CIN gate from the shared supply, 0.075 um clear of the SUM nfet's wider
# diffusion
proc cin_gate {lcin} {
    return [expr {max(0.29, 0.16 + $lcin / 2.0)}]
}

# SUM and the cinb inverter on one supply | cinbb inverter | sumb
# multiplexer | carryb multiplexer | CARRY. The multiplexers share their
# cinb n diffusion, whose contact between them rises in li1 to row 3 and
# climbs to row 4, where cinb also meets both multiplexers' far p
# contacts. cinbb hops into sumb and reaches its other contact on row 5;
# x4b comes from the right on rows 0 and 5. t lands on row 1, tb on row 2,
# and the outputs leave on row 3. The cinb link joins the cinbb inverter's
# pad along the pad row. With sum_swap the sum multiplexer takes tb on its
# first gate and t on its second.
proc third_level {name x0 t_x tb_x {lcin 0.25} {sum_swap 0}} {
    upvar #0 $name s
    global r gap pad_y n_lo n_hi n_hi_inv p_lo p_lo_inv n_cut p_cuts
    # t and tb come down to rows 1 and 2
    jog $t_x $r(0) $r(1)
    jog $tb_x $r(4) $r(2)

    output_inverter ${name}_sum $x0 pfet_first 1
    upvar #0 ${name}_sum o1
    pad_li $o1(p) 3
    input_inverter ${name}_a $o1(s) supply_first $lcin [cin_gate $lcin]
    upvar #0 ${name}_a ia
    # Each inverter's wider diffusion runs 0.25 um past its own gate and
    # stops short of the shared supply's far side, 0.075 um from the other
    # gate.
    at [expr {$o1(s) + 0.085}] $n_hi [expr {$o1(s) + 0.125}] $n_hi_inv
    erase ndiff
    at [expr {$o1(s) - 0.125}] $p_lo [expr {$o1(s) - 0.035}] $p_lo_inv
    erase pdiff
    input_inverter ${name}_b [after $ia(k) $gap] supply_first
    upvar #0 ${name}_b ib
    foreach i [list ${name}_a ${name}_b] {
        upvar #0 $i ii
        poly_pad $ii(g) $pad_y
        pad_li $ii(g)
    }
    tab $ia(k) $ib(g) $pad_y

    tg_mux ${name}_s [after $ib(k) $gap] {1 0}
    upvar #0 ${name}_s ms
    set s(j) [after $ms(d1) 0.36]
    tg_mux ${name}_c [after $s(j) 0.20] {0 1}
    upvar #0 ${name}_c mc
    rect ndiff $ms(d1) $n_lo $mc(d0) $n_hi
    diffusion_contacts n $s(j) $n_cut
    vbar locali $s(j) 0.17 0.255 [expr {$r(3) + 0.085}]
    landing $s(j) $r(3)
    rect metal1 [expr {$s(j) - 0.145}] $r(3) [expr {$s(j) + 0.145}] $r(4)

    output_inverter ${name}_carry [after $mc(d1) $gap] full_first
    upvar #0 ${name}_carry o2
    pad_li $o2(p) 3

    # selects: t on row 1, tb on row 2 with its landing moved off the sum link
    if {$sum_swap} {
        pad_li $ms(p1) 1
        pad_li_aside $ms(p0) 2 [expr {$ms(p0) - 0.1}]
    } else {
        pad_li $ms(p0) 1
        pad_li_aside $ms(p1) 2 [expr {$ms(p1) + 0.1}]
    }
    pad_li $mc(p0) 1
    pad_li_aside $mc(p1) 2 [expr {$mc(p1) + 0.1}]
    track $r(1) $t_x $mc(p0)
    track $r(2) $tb_x [expr {$mc(p1) + 0.1}]

    # outputs
    landing $ms(y) $r(3)
    track $r(3) $o1(p) $ms(y)
    landing $mc(y) $r(3)
    track $r(3) $mc(y) $o2(p)

    # cinb
    foreach x [list $ia(k) $ms(d0) $mc(d1)] { landing $x $r(4) }
    track $r(4) $ia(k) $mc(d1)

    # cinbb
    hop $ib(k) $ms(d0)
    foreach x [list $ib(k) $ms(d1)] { landing $x $r(5) }
    track $r(5) $ib(k) $ms(d1)

    # x4b contacts, joined from the right
    landing $mc(d1) $r(0)
    landing $mc(d0) $r(5)

    set s(x4b_n) $mc(d1)
    set s(x4b_p) $mc(d0)
    set s(sum)   $o1(k)
    set s(carry) $o2(k)
    set s(cin)   $ia(g)
    set s(end)   $o2(sp)
    set s(sum_lo)   $o1(sp)
    set s(sum_hi)   [after $o1(k) 0.325]
    set s(carry_lo) [after $o2(k) -0.14]
    set s(carry_hi) [after $o2(sp) 0.265]
    set s(cin_lo)   [after $o1(s) 0.10]
}

# ------------------------------------------------------------
# Mirrored first-level side
# ------------------------------------------------------------
# The right-hand side is the left-hand one flipped: drawn clear of the
# cell, flipped in place and moved so that its far link sits at x_left.
# The locked gate types are unlocked for the move, or Magic leaves them.
proc mirrored_first_level {name x_left style far_rows l_near l_far wn {restore ""}} {
    upvar #0 $name m
    set far 200
    first_level ${name}_raw $far $style $far_rows $l_near $l_far $wn 0 $restore
    upvar #0 ${name}_raw raw

    # with the far gate on row 2, the side moves right until the pin
    # window on that row holds a lattice column
    if {[lindex $far_rows 0] == 2} {
        set lo [expr {$x_left + $raw(far) - $raw(row2_hi)}]
        set hi [expr {$x_left + $raw(far) - $raw(row2_lo)}]
        set column [expr {0.23 + 0.46 * ceil(($lo - 0.23) / 0.46 - 1e-6)}]
        set x_left [expr {$x_left + max(0, $column - $hi)}]
    }
    tech unlock scnfet
    tech unlock scpfethvt
    at [expr {$far - 1}] -0.5 [expr {$far + 30}] 3.5
    select area
    lassign [select bbox] lo - hi -
    sideways
    set shift [expr {[iu $x_left] - ($lo + $hi - [iu $raw(far)])}]
    if {$shift < 0} { move w [expr {-$shift}] } else { move e $shift }
    select clear
    tech lock scnfet
    tech lock scpfethvt
    set m(offset) [expr {($lo + $hi + $shift) * 0.005}]
    foreach key {out abk c0 near far row1_lo row1_hi row2_lo row2_hi rise_hi row3_lo row3_hi} {
        set m($key) [expr {$m(offset) - $raw($key)}]
    }
    if {$restore ne ""} { set m(rk) [expr {$m(offset) - $raw(rk)}] }
    foreach key {far_tab g4_tab g1_tab} {
        set m($key) {}
        foreach x $raw($key) { lappend m($key) [expr {$m(offset) - $x}] }
    }
}

# ------------------------------------------------------------
# Body
# ------------------------------------------------------------
# Each side is given as style, far rows, near and far nfet lengths and,
# on the right, the nfet length of an inverter restoring the far link for
# the carryb data, as RBA_X1 needs; wn is the complement inverters' nfet
# width. x3b rides a met2 strap on row 4 from the coutb multiplexer and
# rises in met2 to a via on the right-hand near link at 2.21 um, where
# row 4 carries b. bb rides a strap at 2.21 um from the right-hand
# complement inverter to the tb multiplexer. b drops from vias at 0.51 um
# on the right-hand half and the t multiplexer to a strap at 0.14 um over
# the ground rail, so that every strap keeps 0.37 um from the pin rows at
# 0.51, 1.19 and 1.53 um, where the router will put M1M2_PR.
proc fast_compressor {name left right lcin wn {sum_swap 0}} {
    upvar #0 $name f
    global r pad_y gap
    first_level ${name}_l 0.26 {*}[lrange $left 0 3] $wn 1
    upvar #0 ${name}_l ls
    cout_stage ${name}_c $ls(far)
    upvar #0 ${name}_c cs
    track $r(3) $ls(abg) $cs(a)
    track $r(1) $ls(ab_jog) $cs(ab)

    t_stage ${name}_t [after $cs(end) 0.34]
    upvar #0 ${name}_t tt
    track $r(3) $cs(a) $tt(g2)
    track $r(1) $cs(ab) $cs(ab_jog)
    track $r(2) $cs(ab_jog) $tt(p3)

    # the third level moves right until its CIN tab, from 1.11 um past its
    # start to the CIN gate, holds a lattice column
    set x0 [after $tt(bbr) 0.34]
    set lo [after $x0 1.11]
    set hi [after $x0 [expr {1.01 + [cin_gate $lcin]}]]
    set column [expr {0.23 + 0.46 * ceil(($lo - 0.23) / 0.46 - 1e-6)}]
    set x0 [expr {$x0 + max(0, $column - $hi)}]
    set jx [after $tt(bbr) 0.17]
    track $r(0) $tt(bbr) $jx
    track $r(4) $tt(bbr) $jx
    third_level ${name}_3 $x0 $jx $jx $lcin $sum_swap
    upvar #0 ${name}_3 th

    # the carryb data: the right-hand far link, or its restoring inverter
    mirrored_first_level ${name}_r [after $th(end) $gap] {*}[lrange $right 0 3] $wn \
        [lindex $right 4]
    upvar #0 ${name}_r rs
    # the restoring link's row 0 landing moves outward, off its pad's on row 1
    set data $rs(far)
    set data_0 $data
    if {[lindex $right 4] ne ""} {
        set data $rs(rk)
        set data_0 [after $data 0.1]
        tab $data $data_0 $r(0)
    }
    landing $data_0 $r(0)
    track $r(0) $th(x4b_n) $data_0
    landing $data $r(5)
    track $r(5) $th(x4b_p) $data

    # straps
    via1 $cs(riser) $r(4)
    strap $r(4) $cs(riser) [after $rs(near) 0.07]
    vbar metal2 $rs(near) 0.14 [after $r(4) -0.07] 2.21
    landing $rs(near) $r(5)
    via1 $rs(near) 2.21
    landing $rs(out) $r(0)
    via1 $rs(out) 0.51
    foreach x [list $tt(bl) $rs(out)] { vbar metal2 $x 0.14 0.07 0.51 }
    strap 0.14 [after $tt(bl) -0.07] [after $rs(out) 0.07]
    landing $rs(abk) $r(5)
    via1 $rs(abk) 2.21
    strap 2.21 $tt(bbl) $rs(abk)

    # pin tabs: the far gate of each side, and g4 or g1 by style
    set tabs(fork) g4_tab
    set tabs(pad)  g1_tab
    array set f [list right $rs(c0) \
        L_far $ls(far_tab) L_near $ls($tabs([lindex $left 0])) \
        R_far $rs(far_tab) R_near $rs($tabs([lindex $right 0])) \
        L_far_row [list ${name}_l [lindex $left 1]] \
        R_far_row [list ${name}_r [lindex $right 1]] \
        L_near_row [near_block ${name}_l [lindex $left 0]] \
        R_near_row [near_block ${name}_r [lindex $right 0]] \
        CIN [list $th(cin_lo) $th(cin) [midpoint $th(cin_lo) $th(cin)]] \
        COUT [list $cs(out) $cs(out_lo) $cs(out_hi)] \
        SUM [list $th(sum) $th(sum_lo) $th(sum_hi)] \
        CARRY [list $th(carry) $th(carry_lo) $th(carry_hi)]]
}

# met1 pin blocks: from, to, y. The far gate's lies at row 0.51 under row
# 1, or on row 2 itself between the landings of rows 1 and 3, or failing a
# column there at row 1.53 above row 2, which the right-hand side's
# alignment avoids. With style pad the near gate's lies on row 3.
proc far_block {side rows lattice} {
    upvar #0 $side s
    if {[lindex $rows 0] == 1} {
        return [list {*}[lsort -real [list $s(row1_lo) $s(row1_hi)]] 0.51]
    }
    lassign [lsort -real [list $s(row2_lo) $s(row2_hi)]] lo hi
    foreach x $lattice {
        if {$x >= $lo - 1e-6 && $x <= $hi + 1e-6} { return [list $lo $hi 1.19] }
    }
    return [list {*}[lsort -real [list $s(row2_lo) $s(rise_hi)]] 1.53]
}
proc near_block {side style} {
    upvar #0 $side s
    if {$style eq "fork"} { return {} }
    return [list {*}[lsort -real [list $s(row3_lo) $s(row3_hi)]] 1.53]
}

# ------------------------------------------------------------
# Pins and labels
# ------------------------------------------------------------
# Inputs are li1 on the pad row: each tab takes the li1 part of L1M1_PR
# at row 1.19 on every lattice column along it. A tab too short for one
# leaves the pin to its met1 block, where its label then sits. An input with met1 also
# takes a met1 block for M1M2_PR on a lattice row, as far_block and
# near_block give it, over two columns where its span holds them. Outputs
# are links: a tab along row 0.51 in the free n band beside the link
# reaches the lattice columns from lo to hi.
proc fast_compressor_pins {name lattice} {
    upvar #0 $name f
    set found {}
    foreach pin {L_far L_near R_far R_near CIN} {
        lassign $f($pin) xa xb
        lassign [lsort -real [list $xa $xb]] xa xb
        set points {}
        foreach x $lattice {
            if {$x >= $xa - 1e-6 && $x <= $xb + 1e-6} {
                rect locali [expr {$x - 0.085}] 1.105 [expr {$x + 0.085}] 1.275
                lappend points [format "(%.2f, 1.19)" $x]
            }
        }
        if {$points eq "" && [info exists f(${pin}_row)] && $f(${pin}_row) ne ""} {
            set f(${pin}_on_met1) 1
        } elseif {$points eq ""} {
            error "no lattice column on the $pin tab from $xa to $xb"
        }
        rect locali [expr {$xa - 0.085}] 1.075 [expr {$xb + 0.085}] 1.325
        lappend found $pin $points
    }
    global r
    foreach side {L_far L_near R_far R_near} {
        if {$f(${side}_row) eq ""} { continue }
        set block $f(${side}_row)
        if {[string match *_far $side]} { set block [far_block {*}$block $lattice] }
        lassign $block lo hi y
        set x [pin_column $lattice [midpoint $lo $hi] [list [list -100 $lo] [list $hi 100]]]

        # a second column beside the first where the span holds one
        set columns [list $x]
        foreach x2 [list [after $x 0.46] [after $x -0.46]] {
            if {[llength $columns] == 1 && $x2 >= $lo - 1e-6 && $x2 <= $hi + 1e-6} {
                lappend columns $x2
            }
        }
        lassign [lsort -real $columns] xa xb
        if {$xb eq ""} { set xb $xa }
        rect metal1 [expr {$xa - 0.16}] [expr {$y - 0.13}] [expr {$xb + 0.16}] [expr {$y + 0.13}]
        switch -glob -- $side,$y {
            *,0.51      { rect metal1 [expr {$xa - 0.16}] 0.51 [expr {$xb + 0.16}] 0.91 }
            *_far,1.53  { rect metal1 [expr {$xa - 0.16}] $r(2) [expr {$xb + 0.16}] 1.53 }
            *_near,1.53 { track $r(3) $xa $hi }
        }
        foreach column $columns {
            lappend found ${side}_met1 [format "(%.2f, %.2f)" $column $y]
        }
        set f(${side}_block) [list $x $y]
    }
    foreach pin {COUT SUM CARRY} {
        lassign $f($pin) k lo hi
        set points {}
        foreach x $lattice {
            if {$x >= $lo - 1e-6 && $x <= $hi - 0.085 + 1e-6} {
                tab $k $x 0.51
                lappend points [format "(%.2f, 0.51)" $x]
            }
        }
        if {$points eq ""} { error "no lattice column beside the $pin link" }
        lappend found $pin $points
    }
    return $found
}

# inputs and outputs: position, net and port index
proc fast_compressor_labels {name inputs outputs} {
    upvar #0 $name f
    foreach {position net index} $inputs {
        if {[info exists f(${position}_on_met1)]} {
            lassign $f(${position}_block) x y
            pin $net metal1 [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}] \
                $index signal input
            continue
        }
        set x [lindex $f($position) 2]
        pin $net locali [expr {$x - 0.085}] 1.075 [expr {$x + 0.085}] 1.245 $index signal input
    }
    pin VGND metal1 0.38 -0.085 0.54 0.085 6 ground inout
    pin VNB  pwell  0.145 -0.085 0.315 0.085 7 ground inout
    pin VPB  nwell  0.145 2.635 0.315 2.805 8 power inout
    pin VPWR metal1 0.38 2.635 0.54 2.805 9 power inout
    foreach {position net index} $outputs {
        set k [lindex $f($position) 0]
        pin $net locali [expr {$k - 0.085}] 0.76 [expr {$k + 0.085}] 0.93 $index signal output
    }
}
