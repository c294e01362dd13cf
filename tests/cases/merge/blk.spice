* block of the small core
.subckt blk vdd vss a out
Xmn  n  a  vss vss sg13_lv_nmos w=2u l=1u ng=4 as=1p ad=1p ps=9u pd=9u
Xmp  out n  vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends blk
