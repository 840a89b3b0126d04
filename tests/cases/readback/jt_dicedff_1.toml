# ============================================================================
# jt_dicedff_1.toml  expected read-back of the DICE register views
# ============================================================================
cell   = "jt_dicedff_1"
box_um = [0.0, 0.0, 43.68, 5.04]

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------
# Shapes a layer, read from the views built at e4fbc55: 26 device strips in
# 91 sites, 88 transistors, and 16 nets on runs of their own, eight on
# Metal2 and eight on Metal3.
[gds.shapes]
"1/0"    = 52     # ring 8, 18 strips of two rows, 8 of one
"5/0"    = 264    # 88 gates, 88 pads and their necks
"6/0"    = 432    # rail 182, diffusion 162, poly pad 88
"8/0"    = 449
"8/2"    = 14     # rails, six pin bars and their landings
"8/25"   = 22     # 8 ports, MA to MD, SA to SD, DB CKB CKBB of both copies
"10/0"   = 141    # 8 runs, 100 jogs and pads, 33 pads under Metal3 landings
"14/0"   = 5      # ring 4, PMOS
"19/0"   = 83     # one a landing
"29/0"   = 33     # Metal3 landings
"30/0"   = 74     # 8 runs, 33 jogs, 33 pads
"31/0"   = 1
"189/4"  = 1

[[gds.labels]]
text  = "VSS"
layer = "8/25"
at_um = [21.84, 0.0]

[[gds.labels]]
text  = "VDD"
layer = "8/25"
at_um = [21.84, 5.04]

[[gds.labels]]
text  = "D0"
layer = "8/25"
at_um = [0.48, 2.1]

[[gds.labels]]
text  = "CK0"
layer = "8/25"
at_um = [2.88, 2.52]

[[gds.labels]]
text  = "Q1"
layer = "8/25"
at_um = [21.12, 4.2]

[[gds.labels]]
text  = "Q0"
layer = "8/25"
at_um = [39.36, 4.2]

[[gds.labels]]
text  = "CK1"
layer = "8/25"
at_um = [41.28, 2.94]

[[gds.labels]]
text  = "D1"
layer = "8/25"
at_um = [43.2, 2.1]

[[gds.labels]]
text  = "MA"
layer = "8/25"
at_um = [5.035, 2.1]

[[gds.labels]]
text  = "SC"
layer = "8/25"
at_um = [8.55, 2.1]

[[gds.labels]]
text  = "MB"
layer = "8/25"
at_um = [13.25, 2.1]

[[gds.labels]]
text  = "SD"
layer = "8/25"
at_um = [18.44, 2.1]

[[gds.labels]]
text  = "MC"
layer = "8/25"
at_um = [22.91, 2.1]

[[gds.labels]]
text  = "SA"
layer = "8/25"
at_um = [26.425, 2.1]

[[gds.labels]]
text  = "MD"
layer = "8/25"
at_um = [31.125, 2.1]

[[gds.labels]]
text  = "SB"
layer = "8/25"
at_um = [36.315, 2.1]

[[gds.labels]]
text  = "DB0"
layer = "8/25"
at_um = [1.02, 2.1]

[[gds.labels]]
text  = "CKBB0"
layer = "8/25"
at_um = [2.035, 2.1]

[[gds.labels]]
text  = "CKB0"
layer = "8/25"
at_um = [3.245, 2.1]

[[gds.labels]]
text  = "CKBB1"
layer = "8/25"
at_um = [40.435, 2.1]

[[gds.labels]]
text  = "CKB1"
layer = "8/25"
at_um = [41.645, 2.1]

[[gds.labels]]
text  = "DB1"
layer = "8/25"
at_um = [42.66, 2.1]

# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------
[lef]
class    = "CORE"
size_um  = [43.68, 5.04]
site     = "JotileSite"
symmetry = "X Y"
obs      = true

# D0 and D1 are the input gate bars on Metal2 tracks 1 and 90 with the Via1
# landing at y = 2.10. Each also carries the Via1 of its own Metal2 run, D0
# below at y = 0.615 and D1 above at y = 4.305. CK0 and CK1 are the gate bars
# of the first clock stages on tracks 6 and 86, landed at y = 2.52 and 2.94. Q0 and Q1
# are the output drain straps on tracks 82 and 44 with the landing at
# y = 4.20. Q0 sits at the right end because the slave of copy 0 is placed
# there.
[[lef.pins]]
name      = "D0"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[0.375, 0.470, 0.585, 0.760],    # Via1 pad
             [0.400, 0.760, 0.560, 1.955],
             [0.375, 1.955, 0.585, 2.245],    # landing
             [0.400, 2.245, 0.560, 3.090]]

[[lef.pins]]
name      = "D1"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[43.120, 1.310, 43.280, 1.955],
             [43.095, 1.955, 43.305, 2.245],  # landing
             [43.120, 2.245, 43.280, 4.160],
             [43.095, 4.160, 43.305, 4.450]]  # Via1 pad

[[lef.pins]]
name      = "CK0"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[2.800, 1.310, 2.960, 2.375],
             [2.775, 2.375, 2.985, 2.665],    # landing
             [2.800, 2.665, 2.960, 3.090]]

[[lef.pins]]
name      = "CK1"
direction = "INPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[41.200, 1.310, 41.360, 2.795],
             [41.175, 2.795, 41.385, 3.085],  # landing
             [41.200, 3.085, 41.360, 3.090]]

[[lef.pins]]
name      = "Q0"
direction = "OUTPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[39.280, 0.500, 39.440, 4.055],
             [39.255, 4.055, 39.465, 4.345]]  # landing

[[lef.pins]]
name      = "Q1"
direction = "OUTPUT"
use       = "SIGNAL"
layer     = "Metal1"
rects_um  = [[21.040, 0.500, 21.200, 4.055],
             [21.015, 4.055, 21.225, 4.345]]  # landing

# Rails with the source straps of every strip except the two input
# inverters, whose sources butt the ring
[[lef.pins]]
name      = "VDD"
direction = "INOUT"
use       = "POWER"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[2.560, 3.340, 2.720, 4.820],
             [3.765, 3.560, 3.925, 4.820],
             [6.680, 3.320, 6.840, 4.820],
             [7.280, 3.560, 7.440, 4.820],
             [10.195, 3.320, 10.355, 4.820],
             [10.795, 3.600, 10.955, 4.820],
             [14.700, 3.320, 14.860, 4.820],
             [15.300, 3.600, 15.460, 4.820],
             [19.890, 3.320, 20.050, 4.820],
             [20.530, 3.340, 20.690, 4.820],
             [21.640, 3.560, 21.800, 4.820],
             [24.555, 3.320, 24.715, 4.820],
             [25.155, 3.560, 25.315, 4.820],
             [28.070, 3.320, 28.230, 4.820],
             [28.670, 3.600, 28.830, 4.820],
             [32.575, 3.320, 32.735, 4.820],
             [33.175, 3.600, 33.335, 4.820],
             [37.765, 3.320, 37.925, 4.820],
             [38.770, 3.340, 38.930, 4.820],
             [40.960, 3.340, 41.120, 4.820],
             [0.000, 4.820, 43.680, 5.260]]

[[lef.pins]]
name      = "VSS"
direction = "INOUT"
use       = "GROUND"
shape     = "ABUTMENT"
layer     = "Metal1"
rects_um  = [[0.000, -0.220, 43.680, 0.220],
             [6.680, 0.220, 6.840, 0.760],
             [10.195, 0.220, 10.355, 0.760],
             [13.680, 0.220, 13.840, 0.760],
             [18.870, 0.220, 19.030, 0.760],
             [24.555, 0.220, 24.715, 0.760],
             [28.070, 0.220, 28.230, 0.760],
             [31.555, 0.220, 31.715, 0.760],
             [36.745, 0.220, 36.905, 0.760],
             [2.560, 0.220, 2.720, 1.100],
             [3.765, 0.220, 3.925, 1.100],
             [7.280, 0.220, 7.440, 1.100],
             [10.795, 0.220, 10.955, 1.100],
             [15.300, 0.220, 15.460, 1.100],
             [20.530, 0.220, 20.690, 1.100],
             [21.640, 0.220, 21.800, 1.100],
             [25.155, 0.220, 25.315, 1.100],
             [28.670, 0.220, 28.830, 1.100],
             [33.175, 0.220, 33.335, 1.100],
             [38.770, 0.220, 38.930, 1.100],
             [40.960, 0.220, 41.120, 1.100]]
