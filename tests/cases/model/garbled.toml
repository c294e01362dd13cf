# ==============================================================================
# garbled.toml              model corner that is not TOML
# ==============================================================================

[params]
gm1 = 0.56e-3
gmA2 0.56e-3
CA  = 2.40e-12
