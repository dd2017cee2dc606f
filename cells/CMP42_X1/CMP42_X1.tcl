# ------------------------------------------------------------
# CMP42_X1.tcl: fast 4:2 compressor layout
# ------------------------------------------------------------
source [file join [file dirname [info script]] .. lib draw.tcl]
source [file join [file dirname [info script]] .. lib fast_compressor.tcl]

begin_cell CMP42_X1

# input inverter nfet lengths and the complement inverters' nfet width
set l_x1  0.15
set l_x2  0.15
set l_x3  0.25
set l_x4  0.15
set l_cin 0.25
set w_ab  0.55

# left: X2 near, forked to g4, X1 far; right: X3 near, X4 far
fast_compressor cmp [list fork {1 2} $l_x2 $l_x1] [list fork {1 2} $l_x3 $l_x4] $l_cin $w_ab
set width [expr {ceil(($cmp(right) + 0.26) / $row(site) - 1e-6) * $row(site)}]

# ------------------------------------------------------------
# Pins widened to hold a routing lattice point
# ------------------------------------------------------------
set lattice [lattice $width]
set pins [fast_compressor_pins cmp $lattice]
puts "CMP42_X1 lattice points: $pins"

# ------------------------------------------------------------
# Rails, wells, labels
# ------------------------------------------------------------
rails $width
wells $width
rect pwell 0.145 -0.085 0.315 0.085

fast_compressor_labels cmp {L_far X1 1 L_near X2 2 R_near X3 3 R_far X4 4 CIN CIN 5} \
    {CARRY CARRY 10 COUT COUT 11 SUM SUM 12}

end_cell CMP42_X1 $width
quit -noprompt
