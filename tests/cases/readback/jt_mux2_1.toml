# ============================================================================
# jt_mux2_1.toml  expected read-back of the multiplexer views
# ============================================================================
cell   = "jt_mux2_1"
box_um = [0.0, 0.0, 4.8, 5.04]

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------
# Shapes a layer: one strip of 12 transistors in 10 sites, Metal2 runs of S,
# SB and N with 11 Via1.
[gds.shapes]
"1/0"    = 10    # ring 8, NMOS and PMOS Activ
"5/0"    = 36    # 12 gates, 12 pads and their necks
"6/0"    = 67    # rail 20, diffusion 35, poly pad 12
"8/0"    = 60
"8/2"    = 10    # rails, four pin bars and their landings
"8/25"   = 10    # 6 ports, A1B A0B SB N
"10/0"   = 21
"14/0"   = 5     # ring 4, PMOS
"19/0"   = 11
"31/0"   = 1
"189/4"  = 1

[[gds.labels]]
text  = "VSS"
layer = "8/25"
at_um = [2.4, 0.0]

[[gds.labels]]
text  = "VDD"
layer = "8/25"
at_um = [2.4, 5.04]

[[gds.labels]]
text  = "X"
layer = "8/25"
at_um = [0.48, 2.1]

[[gds.labels]]
text  = "A1"
layer = "8/25"
at_um = [1.44, 2.1]

[[gds.labels]]
text  = "A0"
layer = "8/25"
at_um = [3.36, 2.1]

[[gds.labels]]
text  = "S"
layer = "8/25"
at_um = [3.84, 2.1]

[[gds.labels]]
text  = "A1B"
layer = "8/25"
at_um = [1.81, 1.9]

[[gds.labels]]
text  = "A0B"
layer = "8/25"
at_um = [2.97, 1.9]

[[gds.labels]]
text  = "SB"
layer = "8/25"
at_um = [4.21, 1.9]

[[gds.labels]]
text  = "N"
layer = "8/25"
at_um = [2.39, 0.8]

# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------
[lef]
class    = "CORE"
size_um  = [4.8, 5.04]
site     = "JotileSite"
symmetry = "X Y"
obs      = true

# Inputs are gate bars on Metal2 tracks with the Via1 landing at y = 2.10.
# S also has the Via1 of its Metal2 run at y = 1.90, which lowers the wide
# slice. X is the drain strap (x 0.43 to 0.59) joined to its bar on track 1.
[[lef.pins]]
name      = "A0"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[3.280, 1.310, 3.440, 1.955],
             [3.255, 1.955, 3.465, 2.245],    # landing
             [3.280, 2.245, 3.440, 3.090]]

[[lef.pins]]
name      = "A1"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[1.360, 1.310, 1.520, 1.955],
             [1.335, 1.955, 1.545, 2.245],    # landing
             [1.360, 2.245, 1.520, 3.090]]

[[lef.pins]]
name      = "S"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[3.760, 1.310, 3.920, 1.755],
             [3.735, 1.755, 3.945, 2.245],    # Via1 pad and landing
             [3.760, 2.245, 3.920, 3.090]]

[[lef.pins]]
name      = "X"
direction = "OUTPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[0.400, 0.500, 0.590, 1.955],
             [0.375, 1.955, 0.590, 2.245],    # landing
             [0.400, 2.245, 0.590, 4.280]]

# Rails with the straps of the two shared source columns
[[lef.pins]]
name      = "VDD"
direction = "INOUT"
use       = "POWER"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[1.080, 3.340, 1.240, 4.820],
             [3.510, 3.340, 3.670, 4.820],
             [0.000, 4.820, 4.800, 5.260]]

[[lef.pins]]
name      = "VSS"
direction = "INOUT"
use       = "GROUND"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[0.000, -0.220, 4.800, 0.220],
             [1.080, 0.220, 1.240, 1.100],
             [3.510, 0.220, 3.670, 1.100]]
