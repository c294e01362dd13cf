* small merged core for the model bench tests
.subckt other a b
R1 a b 1k
.ends other
.subckt busq_core vdd vss in out
Xa.xmn1 na in vss vss sg13_lv_nmos w=1u l=1u
+ ng=1
Xb.xc3 xb.nc vss cap_cmim w=5u l=5u
Cw0 na xb.nc 2f
Cw1 na vss 1.5e-15
.ends busq_core
