# ------------------------------------------------------------
# SRBA_X1P.tcl: simplified redundant-binary digit layout
# ------------------------------------------------------------
source [file join [file dirname [info script]] .. lib draw.tcl]

begin_cell SRBA_X1P

# ------------------------------------------------------------
# Vertical plan (um)
# ------------------------------------------------------------
# nfets 0.42 wide, 0.58 in the A-B stack of the SN gate; every pfet one
# finger of 1.0
set n_lo      0.235
set n_hi      0.655
set n_hi_wide 0.815
set p_lo      1.485
set p_hi      2.485
set pad_y     1.16
set n_cut     {0.42}
set n_cut_wide {0.50}
set p_cuts    {1.91 2.25}

# met1 tracks: SN below, nr and B in the middle band, p2 above
set m_n       0.495
set m_r       1.165
set m_b       1.49
set m_p       1.86

# ------------------------------------------------------------
# Columns (x, um)
# ------------------------------------------------------------
set l_nor    0.65
set l_single 0.25
# centre to centre to a pfet-only finger across a gap in the nfet diffusion
set split    0.26
set lg       0.34

# nr stage: GND/nr | B | nr/p1 | A | GND/VDD
set k0   0.26
set g_b  [after $k0  [contact_gate $l_nor]]
set k1   [after $g_b [contact_gate $l_nor]]
set g_a  [after $k1  [contact_gate $l_nor]]
set k2   [after $g_a [contact_gate $l_nor]]
# SN gate: A finger over the pfet only, then the A-B stack
set g_a1 [after $k2   $split]
set k3   [after $g_a1 $split]
set g_a2 [after $k3   [contact_gate 0.15]]
set k4   [after $g_a2 [contact_gate 0.15]]
set g_b1 [after $k4   [contact_gate 0.15]]
set k5   [after $g_b1 [contact_gate 0.15]]
# nr fingers of the SN gate around the SN link, the nfet on the second
set g_r1 [after $k5   $split]
set k6   [after $g_r1 $lg]
set g_r2 [after $k6   [contact_gate $l_single]]
set k7   [after $g_r2 [contact_gate $l_single]]
# second B finger over the pfet only, then the CP inverter
set g_b2 [after $k7   $split]
set k8   [after $g_b2 $split]
set g_cp [after $k8   [contact_gate $l_single]]
set k9   [after $g_cp $lg]

# whole sites, with the kit's 0.135 um from diffusion to the side edge
set width [expr {ceil(($k9 + 0.125 + 0.135) / $row(site) - 1e-6) * $row(site)}]

# ------------------------------------------------------------
# Diffusion
# ------------------------------------------------------------
set e 0.125
diffusion p [expr {$k0 - $e}] $p_lo [expr {$k9 + $e}] $p_hi
diffusion n [expr {$k0 - $e}] $n_lo [expr {$k2 + $e}] $n_hi
diffusion n [expr {$k3 - $e}] $n_lo [expr {$k5 + $e}] $n_hi_wide
diffusion n [expr {$k6 - $e}] $n_lo [expr {$k7 + $e}] $n_hi
diffusion n [expr {$k8 - $e}] $n_lo [expr {$k9 + $e}] $n_hi

# ------------------------------------------------------------
# Poly
# ------------------------------------------------------------
set poly_bot [expr {$n_lo - 0.13}]
set poly_top [expr {$p_hi + 0.13}]
foreach {x top l} [list $g_b $n_hi $l_nor  $g_a $n_hi $l_nor \
                        $g_a2 $n_hi_wide 0.15  $g_b1 $n_hi_wide 0.15 \
                        $g_r2 $n_hi $l_single  $g_cp $n_hi $l_single] {
    poly_column $x $poly_bot $poly_top
    gates_on n $x $n_lo $top $l
    gates_on p $x $p_lo $p_hi
}

# fingers over the pfet only
foreach x [list $g_a1 $g_r1 $g_b2] {
    poly_column $x 0.995 $poly_top
    gates_on p $x $p_lo $p_hi
}

# the three A gates and the two nr gates of the SN stage
fork $g_a  $g_a2
fork $g_r1 $g_r2

# one pad a gate net or finger group
foreach x [list $g_b $g_a1 $g_b1 $g_r1 $g_b2 $g_cp] {
    poly_pad $x $pad_y
}

# ------------------------------------------------------------
# Diffusion contacts
# ------------------------------------------------------------
supply_n $k0 $n_cut
signal p $k0 $p_cuts
signal n $k1 $n_cut
supply_n $k2 $n_cut
supply_p $k2 $p_cuts

signal n $k3 $n_cut_wide
signal p $k3 $p_cuts
supply_p $k4 $p_cuts
supply_n $k5 $n_cut_wide
signal p $k5 $p_cuts

link     $k6 $n_cut $p_cuts
supply_n $k7 $n_cut
signal p $k7 $p_cuts

supply_n $k8 $n_cut
supply_p $k8 $p_cuts
link     $k9 $n_cut $p_cuts

# ------------------------------------------------------------
# li1
# ------------------------------------------------------------
# nr leaves its pfet downwards and its nfets upwards to the nr track
vbar locali $k0 0.17 [expr {$m_r - 0.115}] 2.415
vbar locali $k1 0.17 0.255 [expr {$m_r + 0.115}]

# B pads reach up to the B track
foreach x [list $g_a1 $g_r1 $g_cp] {
    vbar locali $x 0.17 0.995 1.325
}
foreach x [list $g_b $g_b1 $g_b2] {
    vbar locali $x 0.17 0.995 1.575
}

# ------------------------------------------------------------
# met1
# ------------------------------------------------------------
foreach x [list $k3 $k6] { landing $x $m_n }
track $m_n $k3 $k6
foreach x [list $k0 $k1 $g_r1 $g_cp] { landing $x $m_r }
track $m_r $k0 $g_cp
foreach x [list $g_b $g_b1 $g_b2] { landing $x $m_b }
track $m_b $g_b $g_b2
foreach x [list $k3 $k5 $k7] { landing $x $m_p }
track $m_p $k3 $k7

# ------------------------------------------------------------
# Pins widened to hold a routing lattice point
# ------------------------------------------------------------
# li1 pins take L1M1_PR on a tab, inputs at row 1.19 from their pad and
# outputs at row 0.51 from their link, 0.17 um clear of every other li1 bar.
# B and SN also run in met1, so each takes the met1 part of M1M2_PR on its
# track: B at row 1.53 left of the p2 track, SN at row 0.51.
set lattice [lattice $width]
set clear [expr {0.085 + 0.17 + 0.085}]
set b_column  [tab_column $lattice $g_b  [expr {$k0 + $clear}] [expr {$k1 - $clear}]]
set a_column  [tab_column $lattice $g_a1 [expr {$k1 + $clear}] [expr {$g_b1 - $clear}]]
set sn_column [tab_column $lattice $k6   [expr {$k5 + $clear}] [expr {$k7 - $clear}]]
set cp_column [tab_column $lattice $k9   [expr {$k8 + $clear}] [expr {$width - 0.17}]]

tab $g_b  $b_column  1.19
tab $g_a1 $a_column  1.19
tab $k6   $sn_column 0.51
tab $k9   $cp_column 0.51

set b_block  [pin_column $lattice $g_b1 [concat \
    [along [expr {$k3 - 0.145}] [expr {$k7 + 0.145}] $track_reach] \
    [near [list $k0 $k1] $landing_reach]]]
set sn_block [pin_column $lattice [expr {($k3 + $k6) / 2.0}] [beside [list $k3 $k6]]]
pin_block $b_block  1.53 $m_b $g_b $g_b2
pin_block $sn_block 0.51 $m_n $k3 $k6
puts [format "SRBA_X1P pin columns: A %.2f, B %.2f and %.2f, CP %.2f, SN %.2f and %.2f" \
          $a_column $b_column $b_block $cp_column $sn_column $sn_block]

# ------------------------------------------------------------
# Rails, wells, labels
# ------------------------------------------------------------
rails $width
wells $width
rect pwell 0.145 -0.085 0.315 0.085

pin A    locali [expr {$g_a1 - 0.085}] 1.075 [expr {$g_a1 + 0.085}] 1.245 1 signal input
pin B    locali [expr {$g_b - 0.085}]  1.075 [expr {$g_b + 0.085}]  1.245 2 signal input
pin VGND metal1 0.38 -0.085 0.54 0.085 3 ground inout
pin VNB  pwell  0.145 -0.085 0.315 0.085 4 ground inout
pin VPB  nwell  0.145 2.635 0.315 2.805 5 power inout
pin VPWR metal1 0.38 2.635 0.54 2.805 6 power inout
pin CP   locali [expr {$k9 - 0.085}] 0.69 [expr {$k9 + 0.085}] 0.86 7 signal output
pin SN   locali [expr {$k6 - 0.085}] 0.69 [expr {$k6 + 0.085}] 0.86 8 signal output

end_cell SRBA_X1P $width
quit -noprompt
