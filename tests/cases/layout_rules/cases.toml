# ==============================================================================
# cases.toml                drawn cases of tools/layout_rules.py
# ==============================================================================
# Boxes are (left, bottom, right, top) in um. A case without worst expects
# none, and an undecided case expects no verdict from its rule.

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

[lu_b_near]
rule       = "LU.b"
violations = 0
worst      = 15.0

[lu_b_near.shapes]
Activ   = [[0, 0, 2, 10], [14, 0, 17, 10]]
pSD     = [[-0.3, -0.3, 2.3, 10.3]]
GatPoly = [[15.3, -0.5, 15.7, 10.5]]

[lu_b_far]
rule       = "LU.b"
violations = 1
worst      = 25.0

[lu_b_far.shapes]
Activ   = [[0, 0, 2, 10], [22, 0, 27, 10]]
pSD     = [[-0.3, -0.3, 2.3, 10.3]]
GatPoly = [[24.3, -0.5, 24.7, 10.5]]

# one diffusion that starts near the tie and runs past 20 um
[lu_b_reach]
rule       = "LU.b"
violations = 1
worst      = 23.0

[lu_b_reach.shapes]
Activ   = [[0, 0, 2, 10], [10, 0, 25, 10]]
pSD     = [[-0.3, -0.3, 2.3, 10.3]]
GatPoly = [[12.3, -0.5, 12.7, 10.5], [22.3, -0.5, 22.7, 10.5]]

[lu_b_two_far]
rule       = "LU.b"
violations = 2
worst      = 25.0

[lu_b_two_far.shapes]
Activ   = [[0, 0, 2, 10], [18, 0, 23, 10], [-25, 0, -22, 10]]
pSD     = [[-0.3, -0.3, 2.3, 10.3]]

# P+ crossed by GatPoly is a device, not a tie
[lu_b_gated_p_plus]
rule       = "LU.b"
violations = 1
worst      = 25.0

[lu_b_gated_p_plus.shapes]
Activ   = [[-10, 0, -8, 10], [0, 0, 2, 10], [14, 0, 17, 10]]
pSD     = [[-10.3, -0.3, -7.7, 10.3], [-0.3, -0.3, 2.3, 10.3]]
GatPoly = [[0.8, -0.5, 1.2, 10.5]]

# tie butted to an NMOS in one Activ
[lu_b_butted]
rule       = "LU.b"
violations = 0
worst      = 18.0

[lu_b_butted.shapes]
Activ   = [[0, 0, 8, 10], [24, 0, 26, 10]]
pSD     = [[6, -0.3, 8.3, 10.3]]
GatPoly = [[2, -0.5, 2.5, 10.5], [24.8, -0.5, 25.2, 10.5]]

# NWell tie at 40 um is not N+ outside a well
[lu_b_well_tap]
rule       = "LU.b"
violations = 0
worst      = 15.0

[lu_b_well_tap.shapes]
Activ = [[0, 0, 2, 10], [14, 0, 17, 10], [40, 0, 42, 10]]
pSD   = [[-0.3, -0.3, 2.3, 10.3]]
NWell = [[30, -5, 50, 15]]

# P+ inside NWell is not a substrate tie
[lu_b_well_p_plus]
rule       = "LU.b"
violations = 1
worst      = 50.0

[lu_b_well_p_plus.shapes]
Activ = [[0, 0, 2, 10], [40, 0, 44, 10], [50, 0, 52, 10]]
pSD   = [[-0.3, -0.3, 2.3, 10.3], [39.7, -0.3, 44.3, 10.3]]
NWell = [[30, -5, 46, 15]]

[lu_b_no_tie]
rule       = "LU.b"
violations = 1

[lu_b_no_tie.shapes]
Activ   = [[0, 0, 2, 10]]
GatPoly = [[0.8, -0.5, 1.2, 10.5]]

[lu_b_no_n_plus]
rule      = "LU.b"
undecided = true

[lu_b_no_n_plus.shapes]
Activ = [[0, 0, 2, 10]]
pSD   = [[-0.3, -0.3, 2.3, 10.3]]

# ------------------------------------------------------------------------------
# Metal1
# ------------------------------------------------------------------------------

[m1_close]
rule       = "M1.e"
violations = 1
worst      = 0.20

[m1_close.shapes]
Metal1 = [[0, 0, 0.5, 2], [0.7, 0, 1.2, 2]]

[m1_clear]
rule       = "M1.e"
violations = 0
worst      = 0.25

[m1_clear.shapes]
Metal1 = [[0, 0, 0.5, 2], [0.75, 0, 1.25, 2]]

[m1_one_wide]
rule       = "M1.e"
violations = 1
worst      = 0.20

[m1_one_wide.shapes]
Metal1 = [[0, 0, 0.5, 2], [0.7, 0, 0.9, 2]]

# 0.30 um is not wider than 0.30 um
[m1_narrow]
rule       = "M1.e"
violations = 0

[m1_narrow.shapes]
Metal1 = [[0, 0, 0.3, 2], [0.5, 0, 0.8, 2]]

# parallel run of exactly 1.0 um
[m1_short_run]
rule       = "M1.e"
violations = 0

[m1_short_run.shapes]
Metal1 = [[0, 0, 0.5, 2], [0.7, 1, 1.2, 3]]

[m1_long_run]
rule       = "M1.e"
violations = 1
worst      = 0.20

[m1_long_run.shapes]
Metal1 = [[0, 0, 0.5, 2], [0.7, 0.8, 1.2, 2.8]]

[m1_two_gaps]
rule       = "M1.e"
violations = 2
worst      = 0.20

[m1_two_gaps.shapes]
Metal1 = [[0, 0, 0.5, 2], [0.7, 0, 1.2, 2], [1.41, 0, 1.91, 2]]

# ------------------------------------------------------------------------------
# Metal2 to Metal5
# ------------------------------------------------------------------------------

[m2_close]
rule       = "M2.e"
violations = 1
worst      = 0.22

[m2_close.shapes]
Metal2 = [[0, 0, 0.5, 2], [0.72, 0, 1.22, 2]]

[m2_clear]
rule       = "M2.e"
violations = 0
worst      = 0.26

[m2_clear.shapes]
Metal2 = [[0, 0, 0.5, 2], [0.76, 0, 1.26, 2]]

[m3_wide_close]
rule       = "M3.f"
violations = 1
worst      = 0.5

[m3_wide_close.shapes]
Metal3 = [[0, 0, 12, 12], [12.5, 0, 24.5, 12]]

[m3_wide_clear]
rule       = "M3.f"
violations = 0
worst      = 0.7

[m3_wide_clear.shapes]
Metal3 = [[0, 0, 12, 12], [12.7, 0, 24.7, 12]]

# ------------------------------------------------------------------------------
# TopMetal2
# ------------------------------------------------------------------------------

[tm2_close]
rule       = "TM2.bR"
violations = 1
worst      = 4.0

[tm2_close.shapes]
TopMetal2 = [[0, 0, 6, 60], [10, 0, 16, 60]]

[tm2_clear]
rule       = "TM2.bR"
violations = 0
worst      = 6.0

[tm2_clear.shapes]
TopMetal2 = [[0, 0, 6, 60], [12, 0, 18, 60]]

# lines of an inductor are left out
[tm2_inductor]
rule       = "TM2.bR"
violations = 0

[tm2_inductor.shapes]
TopMetal2 = [[0, 0, 6, 60], [10, 0, 16, 60]]
IND       = [[-1, -1, 17, 61]]
