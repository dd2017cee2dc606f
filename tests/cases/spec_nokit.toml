# ------------------------------------------------------------
# spec_nokit.toml: the arith specification on a kit that is absent
# ------------------------------------------------------------

# kit files, under $PDK_ROOT/NAME
[kit]
name      = "nokit"
techlef   = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
layer_map = "libs.tech/klayout/tech/sky130A.map"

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
# join no nets
[nets]
local = "li1"
poly  = ["66/20"]
tap   = ["65/44"]
licon = ["66/44"]
