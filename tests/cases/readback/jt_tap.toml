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
class   = "CORE WELLTAP"
size_um = [0.48, 5.04]
site    = "JotileSite"
obs     = false

[[lef.pins]]
name      = "VDD"
direction = "INOUT"
use       = "POWER"

[[lef.pins]]
name      = "VSS"
direction = "INOUT"
use       = "GROUND"
