* ==============================================================================
* resistor.spice            a node with a resistor, whose loss is not read
* ==============================================================================

.subckt busq_fd vdd vss
Xmq1p_0 nap nap vss vss sg13_lv_nmos w=0.15u l=1u
Rleak   nap vss 1meg
.ends busq_fd
