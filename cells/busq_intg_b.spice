* ==============================================================================
* busq_intg_b.spice         integrator B, lossless by C3 and Mn5
* ==============================================================================
* Node C has no DC path of its own. The loop sets MnB's current equal to the
* node C sink, and Mn5 takes whatever DC error is left at node A.

.subckt busq_intg_b vdd vss na nb np npl vbp

* ------------------------------------------------------------------------------
* Node B
* ------------------------------------------------------------------------------
Xmnb   nb   nb   vss  vss sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u                  $ long against DIBL in its copies
Xmnb2  npl  nb   vss  vss sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmnb3  npcl nb   vss  vss sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xmpb   nb   vbp  vdd  vdd sg13_lv_pmos w=53u l=2u ng=106 as=10.15p ad=10p ps=94.08u pd=92.48u        $ MnB plus MnA2 at 64 vbp fingers
XCB    nb   vss  cap_cmim w=8u l=8u                                                                   $ 0.1 pF beside 0.6 pF of gates

* ------------------------------------------------------------------------------
* Node C
* ------------------------------------------------------------------------------
Xmpc1  npc  npc  vdd  vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.76u              $ wide for headroom at ss, 85 C, 1.08 V
Xmpc2  nc   npc  vdd  vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.76u
Xmn5   npl  nc   vss  vss sg13_lv_nmos w=10u l=3u as=3.4p ad=3.4p ps=20.68u pd=20.68u                  $ gm5 = gmB cancels node B's loss
XC3    nc   vss  cap_cmim w=19u l=19u                                                                 $ node C total near node B total

* ------------------------------------------------------------------------------
* Node C sink
* ------------------------------------------------------------------------------
* The sink is folded from vbp here rather than taken from the bias block's
* vbn, so MnB, Mpb and the returns into np all follow one line.
Xmpsd  nsd  vbp  vdd  vdd sg13_lv_pmos w=20u l=2u ng=40 as=3.95p ad=3.8p ps=36.8u pd=35.2u
Xmnsd  nsd  nsd  vss  vss sg13_lv_nmos w=20u l=4u ng=40 as=3.95p ad=3.8p ps=36.8u pd=35.2u
Xmnsc  nc   nsd  vss  vss sg13_lv_nmos w=21u l=4u ng=42 as=4.14p ad=3.99p ps=38.56u pd=36.96u           $ sets MnB, 35 uA at typ

* ------------------------------------------------------------------------------
* Feedback mirror into node A
* ------------------------------------------------------------------------------
Xmpr   np   vbp  vdd  vdd sg13_lv_pmos w=9.5u l=2u ng=19 as=1.88p ad=1.88p ps=17.52u pd=17.52u          $ brings Mn5 to MnB at typ
Xmpp1  np   np   vdd  vdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=48.68u pd=24.76u              $ wide for headroom at ss, 85 C, 1.08 V
Xmpp2  na   np   vdd  vdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=48.68u pd=24.76u

* ------------------------------------------------------------------------------
* Drain cascodes
* ------------------------------------------------------------------------------
* The drains of Mnq2, MnB2, Mn5 and MnB3 would otherwise sit one PMOS VSG
* below vdd and copy with a supply-dependent DIBL error. vcas holds them
* near node A's VGS. At 1.08 V and cold the cascodes fall into triode, where
* np itself is already within 40 mV of node A.
Xmcas  np   vcas npl  vss sg13_lv_nmos w=26u l=0.5u ng=26 as=5.24p ad=4.94p ps=38.48u pd=35.88u         $ 4 uA a finger
Xmcas2 npc  vcas npcl vss sg13_lv_nmos w=9u l=0.5u ng=9 as=1.86p ad=1.86p ps=13.72u pd=13.72u
Xmpcr  vcas vbp  vdd  vdd sg13_lv_pmos w=12u l=2u ng=24 as=2.43p ad=2.28p ps=22.72u pd=21.12u
Xmcr1  vcas vcas ncr  vss sg13_lv_nmos w=5u l=0.5u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u                 $ cascode finger density
Xmcr2  ncr  ncr  vss  vss sg13_lv_nmos w=7.2u l=2u ng=24 as=1.458p ad=1.368p ps=17.52u pd=16.32u         $ qset unit density, so ncr is node A's VGS
.ends busq_intg_b
