* ==============================================================================
* headroom_top.spice        first level of the headroom walk case
* ==============================================================================

.subckt busq vdd vss a b en
XMload a  a  vdd vdd sg13_lv_pmos w=4u l = 1u
Xleaf  vdd vss a b en busq_leaf
XMoff  b  b  vss vss sg13_lv_nmos w=1u l=4u                 $ carries no current
.ends busq
