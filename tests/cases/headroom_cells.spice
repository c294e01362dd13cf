* ==============================================================================
* headroom_cells.spice      second level of the headroom walk case
* ==============================================================================

.subckt busq_leaf vdd vss a b en
XMsrc  a  b  vss vss sg13_lv_nmos w=2u l=2u ng=4
XMsw   a  en b   vss sg13_lv_nmos w=1u
+ l=0.13u                                                   $ switch, triode by design
XCleaf a  vss cap_cmim w=5u l=5u
.ends busq_leaf
