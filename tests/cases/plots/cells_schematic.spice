* The cells of bench trim
* busq_core
.subckt busq_core vdd vss in out vbp vbq trim_a3 trim_a2 trim_a1 trim_a0
.ends busq_core
