# ============================================================================
# jt_inv_1.toml  expected read-back of the inverter views
# ============================================================================
cell   = "jt_inv_1"
box_um = [0.0, 0.0, 1.92, 5.04]

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------
# Shapes a layer: frame of 4 sites, then the devices, straps and pins.
[gds.shapes]
"1/0"    = 10    # ring 8, NMOS and PMOS Activ
"5/0"    = 4     # two gates, two poly pads
"6/0"    = 20    # rail 8, poly pad 2, source and drain 10
"8/0"    = 6     # rails, straps, A and Y
"8/2"    = 4     # VSS, VDD, A, Y
"8/25"   = 4     # texts
"14/0"   = 5     # ring 4, PMOS
"31/0"   = 1
"189/4"  = 1

[[gds.labels]]
text  = "VSS"
layer = "8/25"
at_um = [0.96, 0.0]

[[gds.labels]]
text  = "VDD"
layer = "8/25"
at_um = [0.96, 5.04]

[[gds.labels]]
text  = "A"
layer = "8/25"
at_um = [0.75, 2.1]

[[gds.labels]]
text  = "Y"
layer = "8/25"
at_um = [1.26, 2.1]

# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------
[lef]
class    = "CORE"
size_um  = [1.92, 5.04]
site     = "JotileSite"
symmetry = "X Y"
obs      = false

# RECTs are the merged Metal1 of a pin cut into horizontal slices, so a
# strap that overlaps its rail is listed from the rail edge on.
[[lef.pins]]
name      = "A"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[0.67, 1.31, 0.83, 3.09]]

[[lef.pins]]
name      = "Y"
direction = "OUTPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[1.18, 0.50, 1.34, 4.14]]

[[lef.pins]]
name      = "VDD"
direction = "INOUT"
use       = "POWER"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[0.67,  3.27, 0.83, 4.82],    # PMOS source strap
             [0.00,  4.82, 1.92, 5.26]]    # rail

[[lef.pins]]
name      = "VSS"
direction = "INOUT"
use       = "GROUND"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[0.00, -0.22, 1.92, 0.22],    # rail
             [0.67,  0.22, 0.83, 1.10]]    # NMOS source strap
