* no core here
.subckt other a b
R1 a b 1k
.ends other
