* ==============================================================================
* busq_intg_b.spice         integrator B, lossless by C3 and Mn5
* ==============================================================================
* Node C has no DC path of its own. The loop sets MnB's current equal to the
* node C sink, and Mn5 takes whatever DC error is left at node A.

.subckt busq_intg_b vdd vss na nb np npl vbp

* ------------------------------------------------------------------------------
* Node B
* ------------------------------------------------------------------------------
Xmnb   nb   nb   vss  vss sg13_lv_nmos w=10u l=2.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u                  $ strong inversion keeps node B HD2 low
Xmnb2  npl  nb   vss  vss sg13_lv_nmos w=10u l=2.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmnb3  npcl nb   vss  vss sg13_lv_nmos w=10u l=2.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmpb   nb   vbp  vdd  vdd sg13_lv_pmos w=52u l=2u ng=104 as=10.03p ad=9.88p ps=93.12u pd=91.52u          $ MnB plus MnA2 at 104 vbp fingers
XCB    nb   vss  cap_cmim w=8u l=8u                                                                      $ 0.1 pF beside about 0.5 pF of gates

* ------------------------------------------------------------------------------
* Node C
* ------------------------------------------------------------------------------
Xmpc1  npc  npc  vdd  vdd sg13_lv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u              $ wide for headroom at ss, 85 C, 1.08 V
Xmpc2  nc   npc  vdd  vdd sg13_lv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
Xmn5   npl  nc   vss  vss sg13_lv_nmos w=10u l=2.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u                  $ gm5 = gmB cancels node B loss
XC3    nc   vss  cap_cmim w=17u l=17u                                                                    $ sets gm5/C3 equal to node B

* ------------------------------------------------------------------------------
* Node C sink
* ------------------------------------------------------------------------------
* The sink is folded from vbp here rather than taken from the bias block's
* vbn, so MnB, Mpb and the returns into np all follow one line.
Xmpsd  nsd  vbp  vdd  vdd sg13_lv_pmos w=19u l=2u ng=38 as=3.76p ad=3.61p ps=35.04u pd=33.44u
Xmnsd  nsd  nsd  vss  vss sg13_lv_nmos w=19u l=4u ng=38 as=3.76p ad=3.61p ps=35.04u pd=33.44u
Xmnsc  nc   nsd  vss  vss sg13_lv_nmos w=20u l=4u ng=40 as=3.95p ad=3.8p ps=36.8u pd=35.2u               $ sets MnB, 33 uA at typ

* ------------------------------------------------------------------------------
* Feedback into node A
* ------------------------------------------------------------------------------
Xmpr   npl  vbp  vdd  vdd sg13_lv_pmos w=23.5u l=2u ng=47 as=4.54p ad=4.54p ps=42.16u pd=42.16u          $ returns the copies DC but 26 uA
Xmpp1  np   np   vdd  vdd sg13_lv_pmos w=36u l=0.5u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u           $ wide for headroom at ss, 85 C, 1.08 V
Xmpp2  na   np   vdd  vdd sg13_lv_pmos w=36u l=0.5u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

* ------------------------------------------------------------------------------
* Drain cascodes
* ------------------------------------------------------------------------------
* The drains of Mnq2, MnB2, Mn5 and MnB3 would otherwise sit one PMOS VSG
* below vdd and copy with a supply-dependent DIBL error. vcas holds them
* about 60 mV below MnB's VGS, so MnB2 and Mn5 copy MnB at every corner and
* the cascodes keep saturation at ss, 85 C, 1.08 V and the top f0 code. Mpcr
* may enter triode there, which only lowers vcas a little.
Xmcas  np   vcas npl  vss sg13_lv_nmos w=20u l=0.5u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u              $ 1.3 uA a finger at typ
Xmcas2 npc  vcas npcl vss sg13_lv_nmos w=18u l=0.5u ng=18 as=3.72p ad=3.42p ps=27.44u pd=24.84u
Xmpcr  vcas vbp  vdd  vdd sg13_lv_pmos w=6u l=2u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u
Xmcr1  vcas vcas ncr  vss sg13_lv_nmos w=10u l=0.5u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u              $ Mcas density
Xmcr2  ncr  ncr  vss  vss sg13_lv_nmos w=6u l=2.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u                 $ half of MnB density
.ends busq_intg_b
