# ============================================================================
# misses.toml  signal pins that no Via1 of the kit reaches
# ============================================================================
# Each row is a listed miss of tests/test_pin_access.py. A listed pin that
# gains an access point fails the test until its row is dropped.

# The latch takes ten Metal2 runs of its own nets across the cell, 0.2 um wide
# and 0.41 um apart (y = 0.615 to 4.305 um). The 0.21 um between two runs is
# exactly Mn_b, so a Via1's Metal2 fits on a pin bar only where the run at
# that height belongs to the pin. D0 and D1 have one such run each, and the
# pins below have none.
[[miss]]
cell   = "jt_dicelatch_1"
pin    = "G0"
reason = "Metal2 runs of other nets cross the bar at y = 1.435 to 3.075 um, 0.41 um apart"

[[miss]]
cell   = "jt_dicelatch_1"
pin    = "G1"
reason = "Metal2 runs of other nets cross the bar at y = 1.435 to 3.075 um, 0.41 um apart"

[[miss]]
cell   = "jt_dicelatch_1"
pin    = "Q0"
reason = "all ten Metal2 runs cross the bar between B and D, none of them on Q0"

[[miss]]
cell   = "jt_dicelatch_1"
pin    = "Q1"
reason = "all ten Metal2 runs cross the bar between B and D, none of them on Q1"
