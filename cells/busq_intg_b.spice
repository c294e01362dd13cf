* ==============================================================================
* busq_intg_b.spice         integrator B, lossless by C3 and Mn5
* ==============================================================================
* Node C has no DC path of its own. The loop sets MnB's current equal to the
* node C sink, and Mn5 takes whatever DC error is left at node A.

.subckt busq_intg_b vdd vss na nb np vbp vbn

* ------------------------------------------------------------------------------
* Node B
* ------------------------------------------------------------------------------
Xmnb  nb  nb  vss vss sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u               $ long, so MnB3 copies it at a higher drain
Xmnb2 np  nb  vss vss sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u               $ direct feedback
Xmnb3 npc nb  vss vss sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u               $ drive for node C
Xmpb  nb  vbp vdd vdd sg13_lv_pmos w=51.5u l=2u ng=103 as=9.86p ad=9.86p ps=91.92u pd=91.92u    $ MnB plus MnA2 at 64 vbp fingers
XCB   nb  vss cap_cmim w=8u l=8u                                                          $ 0.1 pF beside 0.6 pF of gates

* ------------------------------------------------------------------------------
* Node C
* ------------------------------------------------------------------------------
Xmpc1 npc npc vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u             $ short for a pole far above f0
Xmpc2 nc  npc vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xmnsc nc  vbn vss vss sg13_lv_nmos w=15u l=4u ng=30 as=3p ad=2.85p ps=28u pd=26.4u               $ sets MnB, 33 uA at typ
Xmn5  np  nc  vss vss sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u               $ gm5 = gmB cancels node B's loss
XC3   nc  vss cap_cmim w=19u l=19u                                                        $ node C total near node B total

* ------------------------------------------------------------------------------
* Feedback mirror into node A
* ------------------------------------------------------------------------------
Xmpr  np  vbp vdd vdd sg13_lv_pmos w=7.5u l=2u ng=15 as=1.52p ad=1.52p ps=14.52u pd=14.52u       $ brings Mn5 near MnB at typ
Xmpp1 np  np  vdd vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u           $ short for a pole far above f0
Xmpp2 na  np  vdd vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends busq_intg_b
