# ------------------------------------------------------------
# spec_nokit.toml: the arith specification on a kit that is absent
# ------------------------------------------------------------

# kit files, under $PDK_ROOT/NAME
[kit]
name             = "nokit"
techlef          = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
layer_map        = "libs.tech/klayout/tech/sky130A.map"
layer_properties = "libs.tech/klayout/tech/sky130A.lyp"

# the row: one unithd site high, outlined by areaid.standardc
[row]
site      = "unithd"
height_um = 2.72
outline   = "81/4"

# routing lattice: met2 tracks give the columns and met1 tracks the rows;
# a signal pin must hold a crossing where the kit's via fits inside it
[lattice]
columns    = "met2"
rows       = "met1"
min_points = 1
pin_vias   = { li1 = "L1M1_PR", met1 = "M1M2_PR" }

# the map names no n-well drawing and no label layer that the kit's cells
# use for the p-substrate, which is undrawn and lies outside the n-well
[wells]
drawing   = { nwell = ["64/20"] }
labels    = { pwell = ["64/59"] }
substrate = "pwell"

# licon joins li1 to poly and to taps, and a tap joins the n-well that it
# lies in or else the substrate; diffusion is left out, so that devices
# join no nets. Poly under poly.short (66/15) is the kit's
# res_generic_po resistor (rmp in its Magic technology), not a conductor.
[nets]
local         = "li1"
poly          = ["66/20"]
poly_resistor = ["66/15"]
tap           = ["65/44"]
licon         = ["66/44"]

# own-net metal beyond a pin's LEF shapes and outside every OBS is let
# through up to this width, the most that the inset pin rectangle of the
# lef_pin_off_shape fault's inside case leaves bare
[lef]
bare_metal_um = 0.01
