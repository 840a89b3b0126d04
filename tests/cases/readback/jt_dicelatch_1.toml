# ============================================================================
# jt_dicelatch_1.toml  expected read-back of the DICE latch views
# ============================================================================
cell   = "jt_dicelatch_1"
box_um = [0.0, 0.0, 22.56, 5.04]

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------
# Shapes a layer, read from the views of the commit that added this case:
# 14 device strips in 47 sites, 36 transistors, Metal2 runs with 20 Via1.
[gds.shapes]
"1/0"    = 36     # ring 8, NMOS and PMOS Activ of 14 strips
"5/0"    = 108    # 36 gates, pads and their necks, two GB poly strips
"6/0"    = 204
"8/0"    = 190
"8/2"    = 14     # rails, six pin bars and their landings
"8/25"   = 18     # 8 ports, A B C D, DB GB GBB of both copies
"10/0"   = 37
"14/0"   = 5      # ring 4, PMOS
"19/0"   = 20
"31/0"   = 1
"189/4"  = 1

[[gds.labels]]
text  = "VSS"
layer = "8/25"
at_um = [11.28, 0.0]

[[gds.labels]]
text  = "VDD"
layer = "8/25"
at_um = [11.28, 5.04]

[[gds.labels]]
text  = "D0"
layer = "8/25"
at_um = [0.48, 1.26]

[[gds.labels]]
text  = "G0"
layer = "8/25"
at_um = [1.44, 1.26]

[[gds.labels]]
text  = "Q0"
layer = "8/25"
at_um = [10.56, 4.2]

[[gds.labels]]
text  = "Q1"
layer = "8/25"
at_um = [12.0, 4.2]

[[gds.labels]]
text  = "G1"
layer = "8/25"
at_um = [21.12, 2.94]

[[gds.labels]]
text  = "D1"
layer = "8/25"
at_um = [22.08, 1.26]

[[gds.labels]]
text  = "A"
layer = "8/25"
at_um = [4.47, 1.68]

[[gds.labels]]
text  = "B"
layer = "8/25"
at_um = [9.11, 1.68]

[[gds.labels]]
text  = "D"
layer = "8/25"
at_um = [13.41, 1.68]

[[gds.labels]]
text  = "C"
layer = "8/25"
at_um = [18.05, 2.06]

[[gds.labels]]
text  = "DB0"
layer = "8/25"
at_um = [0.85, 2.4]

[[gds.labels]]
text  = "GB0"
layer = "8/25"
at_um = [1.87, 2.4]

[[gds.labels]]
text  = "GBB0"
layer = "8/25"
at_um = [2.89, 2.4]

[[gds.labels]]
text  = "GBB1"
layer = "8/25"
at_um = [19.63, 2.4]

[[gds.labels]]
text  = "GB1"
layer = "8/25"
at_um = [20.65, 2.4]

[[gds.labels]]
text  = "DB1"
layer = "8/25"
at_um = [21.67, 2.4]

# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------
[lef]
class    = "CORE"
size_um  = [22.56, 5.04]
site     = "JotileSite"
symmetry = "X Y"
obs      = true

# Inputs are gate bars on Metal2 tracks with the Via1 landing at y = 1.26,
# except G1 at y = 2.94, which keeps clear of the GB1 Via1. Q0 and Q1 are
# drain straps on tracks 22 and 25 with the landing at y = 4.20.
[[lef.pins]]
name      = "D0"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[0.375, 1.115, 0.585, 1.405],    # landing
             [0.400, 1.405, 0.560, 3.090]]

[[lef.pins]]
name      = "D1"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[21.975, 1.115, 22.185, 1.405],  # landing
             [22.000, 1.405, 22.160, 3.090]]

[[lef.pins]]
name      = "G0"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[1.360, 0.990, 1.520, 1.115],
             [1.335, 1.115, 1.545, 1.405],    # landing
             [1.360, 1.405, 1.520, 3.090]]

[[lef.pins]]
name      = "G1"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[21.040, 0.990, 21.200, 2.795],
             [21.015, 2.795, 21.225, 3.085],  # landing
             [21.040, 3.085, 21.200, 3.090]]

[[lef.pins]]
name      = "Q0"
direction = "OUTPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[10.480, 0.500, 10.640, 4.055],
             [10.455, 4.055, 10.665, 4.345]]  # landing

[[lef.pins]]
name      = "Q1"
direction = "OUTPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[11.920, 0.500, 12.080, 4.055],
             [11.895, 4.055, 12.105, 4.345]]  # landing

# Rails with the source straps of every strip that does not butt the ring
[[lef.pins]]
name      = "VDD"
direction = "INOUT"
use       = "POWER"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[1.280, 3.540, 1.440, 4.820],
             [2.300, 3.540, 2.460, 4.820],
             [3.320, 3.560, 3.480, 4.820],
             [5.470, 3.320, 5.630, 4.820],
             [8.520, 3.320, 8.680, 4.820],
             [9.970, 3.340, 10.130, 4.820],
             [12.430, 3.340, 12.590, 4.820],
             [13.840, 3.320, 14.000, 4.820],
             [16.890, 3.320, 17.050, 4.820],
             [19.040, 3.560, 19.200, 4.820],
             [20.060, 3.540, 20.220, 4.820],
             [21.080, 3.540, 21.240, 4.820],
             [0.000, 4.820, 22.560, 5.260]]

[[lef.pins]]
name      = "VSS"
direction = "INOUT"
use       = "GROUND"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[0.000, -0.220, 22.560, 0.220],
             [1.280, 0.220, 1.440, 0.760],
             [2.300, 0.220, 2.460, 0.760],
             [5.470, 0.220, 5.630, 0.760],
             [8.520, 0.220, 8.680, 0.760],
             [13.840, 0.220, 14.000, 0.760],
             [16.890, 0.220, 17.050, 0.760],
             [20.060, 0.220, 20.220, 0.760],
             [21.080, 0.220, 21.240, 0.760],
             [3.320, 0.220, 3.480, 1.100],
             [9.970, 0.220, 10.130, 1.100],
             [12.430, 0.220, 12.590, 1.100],
             [19.040, 0.220, 19.200, 1.100]]
