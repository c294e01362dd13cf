# ==============================================================================
# garbled.toml              model corner that is not TOML
# ==============================================================================

name  = "garbled"
nodes = ["in", "na", "nb", "out"
drive = "in"
