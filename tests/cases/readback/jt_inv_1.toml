# ============================================================================
# jt_inv_1.toml  expected read-back of the inverter views
# ============================================================================
cell   = "jt_inv_1"
box_um = [0.0, 0.0, 1.44, 5.04]

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------
# Shapes a layer: frame of 3 sites, then the devices, straps and pins.
[gds.shapes]
"1/0"    = 10    # ring 8, NMOS and PMOS Activ
"5/0"    = 4     # two gates, two poly pads
"6/0"    = 13    # rail 6, poly pad 2, drain 5
"8/0"    = 8     # rails, drain straps, A and Y bars and landings
"8/2"    = 6     # VSS, VDD, A and Y bars and landings
"8/25"   = 4     # texts
"14/0"   = 5     # ring 4, PMOS
"31/0"   = 1
"189/4"  = 1

[[gds.labels]]
text  = "VSS"
layer = "8/25"
at_um = [0.72, 0.0]

[[gds.labels]]
text  = "VDD"
layer = "8/25"
at_um = [0.72, 5.04]

[[gds.labels]]
text  = "A"
layer = "8/25"
at_um = [0.48, 2.1]

[[gds.labels]]
text  = "Y"
layer = "8/25"
at_um = [0.96, 2.1]

# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------
[lef]
class   = "CORE"
size_um = [1.44, 5.04]
site    = "JotileSite"
obs     = false

[[lef.pins]]
name      = "A"
direction = "INPUT"
use       = "SIGNAL"

[[lef.pins]]
name      = "Y"
direction = "OUTPUT"
use       = "SIGNAL"

[[lef.pins]]
name      = "VDD"
direction = "INOUT"
use       = "POWER"

[[lef.pins]]
name      = "VSS"
direction = "INOUT"
use       = "GROUND"
