* ==============================================================================
* busq_intg_b.spice         integrator B, lossless by C3 and Mn5
* ==============================================================================
* Node C has no DC path of its own. The loop sets MnB's current equal to the
* node C sink, and Mn5 takes whatever DC error is left at node A.

.subckt busq_intg_b vdd vss na nb np vbp vbn

* ------------------------------------------------------------------------------
* Node B
* ------------------------------------------------------------------------------
Xmnb  nb  nb  vss vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u               $ gmB at 30 uA
Xmnb2 np  nb  vss vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u               $ direct feedback
Xmnb3 npc nb  vss vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u               $ drive for node C
Xmpb  nb  vbp vdd vdd sg13_lv_pmos w=50.5u l=2u ng=101 as=9.67p ad=9.67p ps=89.68u pd=89.68u    $ MnB's 30 uA plus MnA2 at 64 vbp fingers
XCB   nb  vss cap_cmim w=14u l=14u

* ------------------------------------------------------------------------------
* Node C
* ------------------------------------------------------------------------------
Xmpc1 npc npc vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u             $ short, so its pole sits far above f0
Xmpc2 nc  npc vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xmnsc nc  vbn vss vss sg13_lv_nmos w=17.5u l=2u ng=35 as=3.55p ad=3.55p ps=33.1u pd=33.1u         $ MnB near 30 uA, after MnB3's lower-drain error
Xmn5  np  nc  vss vss sg13_lv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u               $ gm5 = gmB cancels node B's loss
XC3   nc  vss cap_cmim w=23u l=23u

* ------------------------------------------------------------------------------
* Feedback mirror into node A
* ------------------------------------------------------------------------------
Xmpr  np  vbp vdd vdd sg13_lv_pmos w=11u l=2u ng=22 as=2.24p ad=2.09p ps=20.96u pd=19.36u        $ sets Mn5 equal to MnB
Xmpp1 np  np  vdd vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u           $ short, so its pole sits far above f0
Xmpp2 na  np  vdd vdd sg13_lv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
.ends busq_intg_b
