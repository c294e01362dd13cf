# ==============================================================================
# fast_hot.toml             model corner fast_hot, typed estimate
# ==============================================================================
# Typed estimates for the model's tests, not bench results. gm_scale is the
# bias current to the power 0.7, typed out as the model bench writes it.

name = "fast_hot"

# Small-signal values at codes f 1000, A 1000 (S, F, rad/s, s)
[params]
gm1   = 0.53e-3
gmA2  = 0.53e-3
gmB   = 0.39e-3
gmB2  = 0.39e-3
gmB3  = 0.39e-3
gm5   = 0.40e-3
CA    = 2.35e-12
CB    = 0.78e-12
C3    = 0.80e-12
gA    = 7e-6
gB    = 20e-6
gC    = 9e-6
A     = 0.390625
wp    = 8.80e8
wc    = 1.32e9
tau_a = 0.1e-9

# gm over its code 1000 value, by f0 code 0000 to 1111
[codes]
gm_scale = [0.696, 0.736, 0.775, 0.814, 0.851, 0.888, 0.924, 0.960,
            1.000, 1.058, 1.114, 1.169, 1.223, 1.276, 1.328, 1.379]

[spread]
a_unit = 0.04
gm     = 0.01
cap    = 0.01
