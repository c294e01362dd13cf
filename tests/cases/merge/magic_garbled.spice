* garbled
.subckt core vdd vss a out
X0 xb_n a vss vss sg13_lv_nmos w=lots l=1u
Cw0 a vss 1e-15
.ends core
