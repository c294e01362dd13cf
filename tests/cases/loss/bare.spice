* ==============================================================================
* bare.spice                a node that only gates reach
* ==============================================================================

.subckt busq_fd vdd vss
Xmna2p out nap vss vss sg13_lv_nmos w=9u l=1u
.ends busq_fd
