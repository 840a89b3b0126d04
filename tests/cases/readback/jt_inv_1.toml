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
class    = "CORE"
size_um  = [1.44, 5.04]
site     = "JotileSite"
symmetry = "X Y"
obs      = false

# RECTs are the merged Metal1 of a pin cut into horizontal slices. A bar
# 0.16 um wide on its track widens to the 0.21 um Via1 landing at y = 2.1,
# and Y joins the drain straps (x 0.85 to 1.01) below and above its bar.
[[lef.pins]]
name      = "A"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[0.400, 1.310, 0.560, 1.955],
             [0.375, 1.955, 0.585, 2.245],    # landing
             [0.400, 2.245, 0.560, 3.090]]

[[lef.pins]]
name      = "Y"
direction = "OUTPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[0.850, 0.500, 1.010, 1.000],    # NMOS drain strap
             [0.850, 1.000, 1.040, 1.100],
             [0.880, 1.100, 1.040, 1.955],
             [0.855, 1.955, 1.065, 2.245],    # landing
             [0.880, 2.245, 1.040, 3.200],
             [0.850, 3.200, 1.040, 3.300],
             [0.850, 3.300, 1.010, 4.140]]    # PMOS drain strap

[[lef.pins]]
name      = "VDD"
direction = "INOUT"
use       = "POWER"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[0.00,  4.82, 1.44, 5.26]]    # rail, the PMOS source butts the n ring

[[lef.pins]]
name      = "VSS"
direction = "INOUT"
use       = "GROUND"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[0.00, -0.22, 1.44, 0.22]]    # rail, the NMOS source butts the p ring
