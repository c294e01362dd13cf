* small core for the merge tests
.subckt core vdd vss a out
Xb vdd vss a out blk
XCA a vss cap_cmim w=5u l=5u
.ends core
