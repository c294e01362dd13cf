* ==============================================================================
* cells.spice               core and Q-setting pair of the loss walk case
* ==============================================================================
* Node A carries two Mnq1 units, one Mnq2 unit, a switched trim unit with its
* steering switch and a switched return over its source. Node B carries a
* diode, its crossed copy, a tap and a source. Node A's pair side nan is
* listed too and must stay out of node A's branches.

.subckt busq_fd_core vdd vss inp inn vbp trim_a0
Xq      vdd vss nap nan vbp trim_a0 busq_fd_qset
Xmncp   nap  inp vss vss sg13_lv_nmos w=5u l=1u
Xmpap   nap  vbp vdd vdd sg13_lv_pmos w=50u
+ l=2u
Xmnb2p  nap  nbn vss vss sg13_lv_nmos w=9u l=1u
Xmnb2n  nan  nbp vss vss sg13_lv_nmos w=9u l=1u
Xmna2p  nbp  nap vss vss sg13_lv_nmos w=9u l=1u
Xmnbp   nbp  nbp vss vss sg13_lv_nmos w=9u l=1u
Xmnbxp  nbp  nbn vss vss sg13_lv_nmos w=9u l=1u
Xmpbp   nbp  vbp vdd vdd sg13_lv_pmos w=90u l=2u
XCAp    nap  vss cap_cmim w=30u l=30u
Cw_nap  nap  vss 60f
.ends busq_fd_core

.subckt busq_fd_qset vdd vss nap nan vbp trim_a0
Xmq1p_0   nap  nap      vss vss sg13_lv_nmos w=0.15u l=1u
Xmq1p_1   nap  nap      vss vss sg13_lv_nmos w=0.15u l=1u
Xmq1n_0   nan  nan      vss vss sg13_lv_nmos w=0.15u l=1u
Xmq2p_0   nap  nan      vss vss sg13_lv_nmos w=0.15u l=1u
Xmqrp     nap  vbp      vdd vdd sg13_lv_pmos w=1u l=2u
Xmip0     trim_ab0 trim_a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xmin0     trim_ab0 trim_a0 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xmq2t0p_0 nd0p nan      vss vss sg13_lv_nmos w=0.15u l=1u
Xmsw0p    nd0p trim_a0  nap vss sg13_lv_nmos w=1u l=0.13u
Xmst0p    nd0p trim_ab0 vdd vss sg13_lv_nmos w=1u l=0.13u
Xmqr0p    nr0p vbp      vdd vdd sg13_lv_pmos w=0.5u l=2u
Xmsr0p    nr0p trim_ab0 nap vdd sg13_lv_pmos w=1u l=0.13u
.ends busq_fd_qset
