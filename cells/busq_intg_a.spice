* ==============================================================================
* busq_intg_a.spice         integrator A: input copy, CA, taps
* ==============================================================================
* Node A's diode is Mnq1 in busq_qset. Every device with its gate on node A is
* built of the qset unit finger (0.3/2 um), so its current is an exact multiple
* of Mnq1's at every corner.

.subckt busq_intg_a vdd vss in na nb out vbp vbq

* ------------------------------------------------------------------------------
* Input copy
* ------------------------------------------------------------------------------
Xmnc  na  in  vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u                         $ 1:4 of the input diode, equal 5 um fingers
Xmpc  na  vbq vdd vdd sg13_lv_pmos w=7u l=2u ng=14 as=1.48p ad=1.33p ps=13.92u pd=12.32u                 $ copy's DC at typ, from the same line

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------
XCA   na  vss cap_cmim w=5.6u l=5.6u                                                                     $ 48 fF, with about 0.44 pF of drawn wiring and 1.5 pF of gates

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
Xmna2 nb  na  vss vss sg13_lv_nmos w=19.2u l=2u ng=64  as=3.738p ad=3.648p ps=44.72u pd=43.52u $ gmA into node B, 64 of Mnq1's 67 units
Xmnt  out na  vss vss sg13_lv_nmos w=67.2u l=2u ng=224 as=12.86p ad=12.77p ps=153.5u pd=152.3u           $ 3.5 x MnA2 for THD at 10 uA peak, cold crossings too
Xmpa  na  vbp vdd vdd sg13_lv_pmos w=17.5u l=2u ng=35 as=3.4p ad=3.4p ps=31.6u pd=31.6u                   $ 35 of Mnq1's 67 units' DC, off the np mirror
Xmpt  out vbp vdd vdd sg13_lv_pmos w=112u l=2u ng=224 as=21.43p ad=21.28p ps=198.7u pd=197.1u   $ one vbp finger per tap unit
.ends busq_intg_a
