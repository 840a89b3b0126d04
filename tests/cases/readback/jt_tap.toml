# ============================================================================
# jt_tap.toml  expected read-back of the tap views
# ============================================================================
cell   = "jt_tap"
box_um = [0.0, 0.0, 0.48, 5.04]

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------
# Shapes a layer: frame of 1 site, then the p and n tap columns.
[gds.shapes]
"1/0"    = 10    # ring 8, p and n columns
"6/0"    = 13    # rail 2, p column 5, n column 6
"8/0"    = 4     # rails, column straps
"8/2"    = 2     # VSS, VDD
"8/25"   = 2     # texts
"14/0"   = 5     # ring 4, p column
"31/0"   = 1
"189/4"  = 1

[[gds.labels]]
text  = "VSS"
layer = "8/25"
at_um = [0.24, 0.0]

[[gds.labels]]
text  = "VDD"
layer = "8/25"
at_um = [0.24, 5.04]

# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------
[lef]
class    = "CORE WELLTAP"
size_um  = [0.48, 5.04]
site     = "JotileSite"
symmetry = "X Y"
obs      = false

# RECTs are the merged Metal1 of a pin cut into horizontal slices, so a
# strap that overlaps its rail is listed from the rail edge on.
[[lef.pins]]
name      = "VDD"
direction = "INOUT"
use       = "POWER"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[0.16,  2.87, 0.32, 4.82],    # n column strap
             [0.00,  4.82, 0.48, 5.26]]    # rail

[[lef.pins]]
name      = "VSS"
direction = "INOUT"
use       = "GROUND"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[0.00, -0.22, 0.48, 0.22],    # rail
             [0.16,  0.22, 0.32, 1.83]]    # p column strap
