* core, extracted by Magic
.subckt core vdd vss a out
X0 xb_n a vss vss sg13_lv_nmos w=1u l=1u pre_layout=0
X1 vss a xb_n vss sg13_lv_nmos w=1u l=1u pre_layout=0
X2 vdd xb_n out vdd sg13_lv_pmos w=1u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos w=0.3u l=1u pre_layout=0
X4 a vss cap_cmim w=5u l=5u
Cw0 a xb_n 2.5e-15
Cw1 out vss 1e-15
.ends core
