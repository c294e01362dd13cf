# ==============================================================================
# missing_key.toml          model corner without gmB3
# ==============================================================================

[params]
gm1   = 0.56e-3
gmA2  = 0.56e-3
gmB   = 0.42e-3
gmB2  = 0.42e-3
gm5   = 0.43e-3
CA    = 2.40e-12
CB    = 0.80e-12
C3    = 0.82e-12
gA    = 6e-6
gB    = 18e-6
gC    = 8e-6
A     = 0.390625
wp    = 9.80e8
wc    = 1.46e9

[codes]
gm_exponent = 0.75

[spread]
a_unit = 0.04
gm     = 0.01
cap    = 0.01
