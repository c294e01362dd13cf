# ==============================================================================
# typ.toml                  model corner typ, typed estimate
# ==============================================================================
# Typed estimates for the model's tests, not bench results. Transconductances
# follow the gm/ID tables at the design currents, and capacitances add gate,
# junction and extracted wiring estimates. The model bench writes measured
# corners under build/model/.

name = "typ"

# Small-signal values at codes f 1000, A 1000 (S, F, rad/s, s)
[params]
gm1   = 0.56e-3
gmA2  = 0.56e-3
gmB   = 0.42e-3
gmB2  = 0.42e-3
gmB3  = 0.42e-3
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
tau_a = 0.0

# gm over its code 1000 value goes as the bias current to this power
[codes]
gm_exponent = 0.75

# Relative sigmas
[spread]
a_unit = 0.04
gm     = 0.01
cap    = 0.01
