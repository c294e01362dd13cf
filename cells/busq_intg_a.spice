* ==============================================================================
* busq_intg_a.spice         integrator A: input copy, CA, taps
* ==============================================================================
* Node A's diode is Mnq1 in busq_qset, so the pair shares one array. Every
* device here with its gate on node A has the unit's 2 um length, so its
* current follows Mnq1 at every corner.

.subckt busq_intg_a vdd vss in na nb out vbp vbq

* ------------------------------------------------------------------------------
* Input copy
* ------------------------------------------------------------------------------
Xmnc  na  in  vss vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u         $ 1:2 of the input diode halves its noise at out
Xmpc  na  vbq vdd vdd sg13_lv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u       $ 24 units return the copy's DC from the same line

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------
XCA   na  vss cap_cmim w=31u l=31u                                                         $ 1.44 pF, with 0.4 pF of devices and wire

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
Xmna2 nb  na  vss vss sg13_lv_nmos w=19.2u l=2u as=6.528p ad=6.528p ps=39.08u pd=39.08u   $ gmA into node B, equal to Mnq1
Xmnt  out na  vss vss sg13_lv_nmos w=57.6u l=2u as=19.58p ad=19.58p ps=115.9u pd=115.9u   $ 3 x Mnq1 so HD2 stays low at 10 uA peak
Xmpt  out vbp vdd vdd sg13_lv_pmos w=67.5u l=2u as=22.95p ad=22.95p ps=135.7u pd=135.7u   $ 135 units balance the tap's DC
.ends busq_intg_a
