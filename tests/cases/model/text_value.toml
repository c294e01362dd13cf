# ==============================================================================
# text_value.toml           model corner with a unit typed into a number
# ==============================================================================

name          = "text_value"
nodes         = ["in", "na", "out"]
drive         = "in"
output        = "out"
qset_ports    = ["na"]
sink          = []
sink_current  = 1.0
sink_exponent = 0.0

[[anchor]]
code_f      = 8
gm1         = "0.56 mS"
load        = [1e-3, 0.0]
conductance = [[1e-3, 0, 0], [1.4e-4, 5.6e-4, 0], [0, 1.96e-3, 1e-3]]
capacitance = [[1e-15, 0, 0], [0, 2.2e-12, 0], [0, 0, 1e-15]]

[qset]
conductance = []
capacitance = []
dc          = []
