# ------------------------------------------------------------
# RBA_X1.tcl: redundant-binary adder digit layout
# ------------------------------------------------------------
source [file join [file dirname [info script]] .. lib draw.tcl]
source [file join [file dirname [info script]] .. lib fast_compressor.tcl]

begin_cell RBA_X1

# input inverter nfet lengths and the complement inverters' nfet width
set l_ap   0.15
set l_an   0.15
set l_bp   0.25
set l_bn   0.15
set l_hin  0.25
set l_bnbb 0.15
set w_ab   0.42

# the fast compressor with X1 = AP, X2 = anb, X3 = BP, X4 = bnb and CIN =
# HIN. Left: AN near with its own pad beside g1, AP far; right: BP near,
# forked to g4, BN far with its gate on row 2 and bnb on row 1, and bnbb
# on the BN supply restoring bnb for the CP multiplexer. The sum
# multiplexer takes hinbb under tb and hinb under t.
fast_compressor rba [list pad {1 2} $l_an $l_ap] [list fork {2 1} $l_bp $l_bn $l_bnbb] $l_hin $w_ab 1
set width [expr {ceil(($rba(right) + 0.26) / $row(site) - 1e-6) * $row(site)}]

# ------------------------------------------------------------
# Pins widened to hold a routing lattice point
# ------------------------------------------------------------
set lattice [lattice $width]
set pins [fast_compressor_pins rba $lattice]
puts "RBA_X1 lattice points: $pins"

# ------------------------------------------------------------
# Rails, wells, labels
# ------------------------------------------------------------
rails $width
wells $width
rect pwell 0.145 -0.085 0.315 0.085

fast_compressor_labels rba {L_far AP 1 L_near AN 2 R_near BP 3 R_far BN 4 CIN HIN 5} \
    {CARRY CP 10 COUT HOUT 11 SUM SN 12}

end_cell RBA_X1 $width
quit -noprompt
