* ==============================================================================
* busq_intg_b.spice         integrator B, lossless by C3 and Mn5
* ==============================================================================
* Node C has no DC path of its own. The loop sets Mn5's current, so every DC
* error at node A ends there; keep the sources in ratio with the qset units.

.subckt busq_intg_b vdd vss na nb np vbp vbn

* ------------------------------------------------------------------------------
* Node B
* ------------------------------------------------------------------------------
Xmnb  nb  nb  vss vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u         $ gmB near 0.45 mS at 30 uA
Xmnb2 np  nb  vss vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u         $ direct feedback
Xmnb3 npc nb  vss vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u         $ drive for node C
Xmpb  nb  vbp vdd vdd sg13_lv_pmos w=37.5u l=2u as=12.75p ad=12.75p ps=75.68u pd=75.68u   $ 75 units feed MnB and the gmA tap
XCB   nb  vss cap_cmim w=31u l=31u

* ------------------------------------------------------------------------------
* Node C
* ------------------------------------------------------------------------------
Xmpc1 npc npc vdd vdd sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ short for a pole far above f0
Xmpc2 nc  npc vdd vdd sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xmnsc nc  vbn vss vss sg13_lv_nmos w=15u l=2u as=5.1p ad=5.1p ps=30.68u pd=30.68u         $ 30 units sink the copy's DC
Xmn5  np  nc  vss vss sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u         $ gm5 = gmB cancels node B's pole
XC3   nc  vss cap_cmim w=31u l=31u

* ------------------------------------------------------------------------------
* Feedback mirror into node A
* ------------------------------------------------------------------------------
Xmpr  np  vbp vdd vdd sg13_lv_pmos w=7.5u l=2u as=2.55p ad=2.55p ps=15.68u pd=15.68u      $ 15 units, so Mnq1 carries 45 uA
Xmpp1 np  np  vdd vdd sg13_lv_pmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ short for a pole far above f0
Xmpp2 na  np  vdd vdd sg13_lv_pmos w=6u l=0.25u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends busq_intg_b
