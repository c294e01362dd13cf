* ==============================================================================
* busq_fd_intg_a.spice      integrator A pair: input copies, CA, taps
* ==============================================================================
* Node A's diodes are the Mnq1 units in busq_fd_qset, 0.15/2 um fingers at
* about 0.6 uA. The output taps use the same finger, so their current matches
* the vbp return exactly. MnA2 is in the loop and stays at L = 1 um for its
* phase, so it carries about 0.95 uA a finger at node A's voltage.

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
Xmpap  nap  vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=100 as=9.65p ad=9.5p ps=89.6u pd=88u                 $ Mnq1 (64 x 0.6 uA) and MnB2 (60 x 0.95 uA)
Xmpan  nan  vbp vdd vdd sg13_lv_pmos w=50u l=2u ng=100 as=9.65p ad=9.5p ps=89.6u pd=88u

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------
XCAp   nap  vss cap_cmim w=30u l=30u                                                                   $ 1.36 pF, over twice the node's gates and wiring; f0 5% above the first cut
XCAn   nan  vss cap_cmim w=30u l=30u

* ------------------------------------------------------------------------------
* Taps into node B
* ------------------------------------------------------------------------------
Xmna2p nbp  nap vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u               $ gmA about 1.75 gm1, so one A unit is 0.009 of 1/Q
Xmna2n nbn  nan vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u

* ------------------------------------------------------------------------------
* Output taps
* ------------------------------------------------------------------------------
Xmntp  outp nap vss vss sg13_lv_nmos w=5.7u l=2u ng=38 as=1.128p ad=1.083p ps=21.04u pd=20.14u          $ Mnq1's finger, m = 0.23 on node A at 10 uA peak of i_out
Xmntn  outn nan vss vss sg13_lv_nmos w=5.7u l=2u ng=38 as=1.128p ad=1.083p ps=21.04u pd=20.14u
Xmptp  outp vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=24 as=2.43p ad=2.28p ps=22.72u pd=21.12u             $ 24 vbp fingers return the 38 tap fingers
Xmptn  outn vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=24 as=2.43p ad=2.28p ps=22.72u pd=21.12u
.ends busq_fd_intg_a
