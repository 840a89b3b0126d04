# ============================================================================
# jt_dicelatch_1.toml  expected read-back of the DICE latch views
# ============================================================================
cell   = "jt_dicelatch_1"
box_um = [0.0, 0.0, 23.04, 5.04]

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------
# Shapes a layer, read from the views built at e108be7: 12 device strips and
# the one-row ring strips of B and D in 48 sites, 52 transistors, Metal2 runs
# with 55 Via1.
[gds.shapes]
"1/0"    = 36     # ring 8, 12 strips of two rows, 4 of one
"5/0"    = 158    # 52 gates, 52 pads and their necks
"6/0"    = 258
"8/0"    = 265
"8/2"    = 14     # rails, six pin bars and their landings
"8/25"   = 18     # 8 ports, A B C D, DB GB GBB of both copies
"10/0"   = 74
"14/0"   = 5      # ring 4, PMOS
"19/0"   = 55
"31/0"   = 1
"189/4"  = 1

[[gds.labels]]
text  = "VSS"
layer = "8/25"
at_um = [11.52, 0.0]

[[gds.labels]]
text  = "VDD"
layer = "8/25"
at_um = [11.52, 5.04]

[[gds.labels]]
text  = "D0"
layer = "8/25"
at_um = [3.36, 2.1]

[[gds.labels]]
text  = "G0"
layer = "8/25"
at_um = [5.28, 2.1]

[[gds.labels]]
text  = "Q0"
layer = "8/25"
at_um = [11.04, 4.2]

[[gds.labels]]
text  = "Q1"
layer = "8/25"
at_um = [12.0, 4.2]

[[gds.labels]]
text  = "G1"
layer = "8/25"
at_um = [17.76, 2.94]

[[gds.labels]]
text  = "D1"
layer = "8/25"
at_um = [19.68, 2.1]

[[gds.labels]]
text  = "A"
layer = "8/25"
at_um = [1.31, 2.1]

[[gds.labels]]
text  = "B"
layer = "8/25"
at_um = [8.34, 2.1]

[[gds.labels]]
text  = "D"
layer = "8/25"
at_um = [14.7, 2.1]

[[gds.labels]]
text  = "C"
layer = "8/25"
at_um = [21.73, 2.1]

[[gds.labels]]
text  = "DB0"
layer = "8/25"
at_um = [4.025, 2.1]

[[gds.labels]]
text  = "GBB0"
layer = "8/25"
at_um = [4.535, 2.1]

[[gds.labels]]
text  = "GB0"
layer = "8/25"
at_um = [5.745, 2.1]

[[gds.labels]]
text  = "GB1"
layer = "8/25"
at_um = [17.295, 2.1]

[[gds.labels]]
text  = "GBB1"
layer = "8/25"
at_um = [18.505, 2.1]

[[gds.labels]]
text  = "DB1"
layer = "8/25"
at_um = [19.015, 2.1]

# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------
[lef]
class    = "CORE"
size_um  = [23.04, 5.04]
site     = "JotileSite"
symmetry = "X Y"
obs      = true

# Inputs are gate bars on Metal2 tracks 7, 11, 37 and 41 (D0 G0 G1 D1) with
# the Via1 landing at y = 2.10, except G1 at y = 2.94, which keeps clear of
# the GB1 Via1. D0 and D1 also carry the Via1 of their Metal2 runs. Q0 and Q1
# are drain straps on tracks 23 and 25 with the landing at y = 4.20.
[[lef.pins]]
name      = "D0"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[3.280, 1.310, 3.740, 1.440],
             [3.255, 1.440, 3.740, 1.570],
             [3.255, 1.570, 3.465, 2.245],    # Via1 pad and landing
             [3.280, 2.245, 3.440, 2.830],
             [3.280, 2.830, 3.740, 3.090]]

[[lef.pins]]
name      = "D1"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[19.300, 1.310, 19.760, 1.570],
             [19.600, 1.570, 19.760, 1.955],
             [19.575, 1.955, 19.785, 2.245],  # landing
             [19.600, 2.245, 19.760, 2.520],
             [19.575, 2.520, 19.785, 2.830],  # Via1 pad
             [19.300, 2.830, 19.785, 2.960],
             [19.300, 2.960, 19.760, 3.090]]

[[lef.pins]]
name      = "G0"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[5.200, 1.310, 5.460, 1.570],
             [5.200, 1.570, 5.360, 1.955],
             [5.175, 1.955, 5.385, 2.245],    # landing
             [5.200, 2.245, 5.360, 2.830],
             [5.200, 2.830, 5.460, 3.090]]

[[lef.pins]]
name      = "G1"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[17.580, 1.310, 17.840, 1.570],
             [17.680, 1.570, 17.840, 2.795],
             [17.655, 2.795, 17.865, 2.830],  # landing
             [17.580, 2.830, 17.865, 3.085],  # landing and PMOS pad jog
             [17.580, 3.085, 17.840, 3.090]]

[[lef.pins]]
name      = "Q0"
direction = "OUTPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[10.960, 0.500, 11.120, 4.055],
             [10.935, 4.055, 11.145, 4.345]]  # landing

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
rects_um  = [[2.925, 3.320, 3.085, 4.820],
             [3.435, 3.560, 3.595, 4.820],
             [5.060, 3.340, 5.220, 4.820],
             [6.285, 3.600, 6.445, 4.820],
             [9.790, 3.320, 9.950, 4.820],
             [10.450, 3.340, 10.610, 4.820],
             [12.430, 3.340, 12.590, 4.820],
             [13.240, 3.320, 13.400, 4.820],
             [16.595, 3.600, 16.755, 4.820],
             [17.820, 3.340, 17.980, 4.820],
             [19.445, 3.560, 19.605, 4.820],
             [19.955, 3.320, 20.115, 4.820],
             [0.000, 4.820, 23.040, 5.260]]

[[lef.pins]]
name      = "VSS"
direction = "INOUT"
use       = "GROUND"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[0.000, -0.220, 23.040, 0.220],
             [2.925, 0.220, 3.085, 0.760],
             [8.770, 0.220, 8.930, 0.760],
             [13.240, 0.220, 13.400, 0.760],
             [19.955, 0.220, 20.115, 0.760],
             [3.435, 0.220, 3.595, 1.100],
             [5.060, 0.220, 5.220, 1.100],
             [6.285, 0.220, 6.445, 1.100],
             [10.450, 0.220, 10.610, 1.100],
             [12.430, 0.220, 12.590, 1.100],
             [16.595, 0.220, 16.755, 1.100],
             [17.820, 0.220, 17.980, 1.100],
             [19.445, 0.220, 19.605, 1.100]]
