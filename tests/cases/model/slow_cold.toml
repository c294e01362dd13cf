# ==============================================================================
# slow_cold.toml            model corner slow_cold, typed estimate
# ==============================================================================
# Typed estimates for the model's tests, not bench results. The model bench
# writes measured corners under build/model/.

name = "slow_cold"

# Small-signal values at codes f 1000, A 1000 (S, F, rad/s, s)
[params]
gm1   = 0.58e-3
gmA2  = 0.58e-3
gmB   = 0.44e-3
gmB2  = 0.44e-3
gmB3  = 0.44e-3
gm5   = 0.45e-3
CA    = 2.45e-12
CB    = 0.82e-12
C3    = 0.84e-12
gA    = 5e-6
gB    = 15e-6
gC    = 7e-6
A     = 0.390625
wp    = 1.10e9
wc    = 1.63e9
tau_a = 0.0

[codes]
gm_exponent = 0.8

[spread]
a_unit = 0.04
gm     = 0.01
cap    = 0.01
