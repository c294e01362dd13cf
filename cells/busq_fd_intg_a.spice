* ==============================================================================
* busq_fd_intg_a.spice      integrator A pair: input copies, CA, taps
* ==============================================================================
* Node A's diodes are the Mnq1 units in busq_fd_qset. Every device with its
* gate on node A is built of the qset finger (0.15/1 um), so its current is an
* exact multiple of Mnq1's at every corner.

.subckt busq_fd_intg_a vdd vss inp inn nap nan nbp nbn outp outn vbp vbq

* ------------------------------------------------------------------------------
* Input copies
* ------------------------------------------------------------------------------
Xmncp  nap  inp vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u                     $ 1:4 of the input diode, equal 5 um fingers
Xmncn  nan  inn vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xmpcp  nap  vbq vdd vdd sg13_lv_pmos w=7u l=2u ng=14 as=1.48p ad=1.33p ps=13.92u pd=12.32u             $ copy's DC at typ, from the untrimmed line
Xmpcn  nan  vbq vdd vdd sg13_lv_pmos w=7u l=2u ng=14 as=1.48p ad=1.33p ps=13.92u pd=12.32u

* ------------------------------------------------------------------------------
* Node A sources
* ------------------------------------------------------------------------------
Xmpap  nap  vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=100 as=9.65p ad=9.5p ps=89.6u pd=88u                 $ Mnq1 and MnB2, one vbp finger a unit
Xmpan  nan  vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=100 as=9.65p ad=9.5p ps=89.6u pd=88u

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------
XCAp   nap  vss cap_cmim w=33.7u l=33.7u                                                                   $ 1.71 pF, about five times the node's gates and wiring
XCAn   nan  vss cap_cmim w=33.7u l=33.7u

* ------------------------------------------------------------------------------
* Taps into node B
* ------------------------------------------------------------------------------
Xmna2p nbp  nap vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u               $ gmA = 1.5 gm1 gives Q0 near 1.5
Xmna2n nbn  nan vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u

* ------------------------------------------------------------------------------
* Output taps
* ------------------------------------------------------------------------------
Xmntp  outp nap vss vss sg13_lv_nmos w=3.6u l=1u ng=24 as=0.729p ad=0.684p ps=13.62u pd=12.72u          $ m = 0.23 on node A at 10 uA peak of i_out
Xmntn  outn nan vss vss sg13_lv_nmos w=3.6u l=1u ng=24 as=0.729p ad=0.684p ps=13.62u pd=12.72u
Xmptp  outp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=24 as=2.43p ad=2.28p ps=22.72u pd=21.12u             $ one vbp finger a tap unit
Xmptn  outn vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=24 as=2.43p ad=2.28p ps=22.72u pd=21.12u
.ends busq_fd_intg_a
