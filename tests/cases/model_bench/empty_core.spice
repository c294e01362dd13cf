* empty core
.subckt busq_core vdd vss
.ends busq_core
