* ==============================================================================
* busq_intg_b.spice         integrator B, lossless by C3 and Mn5
* ==============================================================================
* Node C has no DC path of its own. The loop sets MnB's current equal to the
* node C sink, and Mn5 takes whatever DC error is left at node A.

.subckt busq_intg_b vdd vss na nb np npl vbp

* ------------------------------------------------------------------------------
* Node B
* ------------------------------------------------------------------------------
* Node B integrates on the gates of MnB, MnB2 and MnB3 and on its drawn
* wiring (about 0.15 pF), so no capacitor is drawn there.
Xmnb   nb   nb   vss  vss sg13_lv_nmos w=13.5u l=2.5u as=4.59p ad=4.59p ps=27.68u pd=27.68u                  $ strong inversion keeps node B HD2 low
Xmnb2  npl  nb   vss  vss sg13_lv_nmos w=13.5u l=2.5u as=4.59p ad=4.59p ps=27.68u pd=27.68u
Xmnb3  npcl nb   vss  vss sg13_lv_nmos w=13.5u l=2.5u as=4.59p ad=4.59p ps=27.68u pd=27.68u
Xmpb   nb   vbp  vdd  vdd sg13_lv_pmos w=59u l=2u ng=118 as=11.36p ad=11.21p ps=105.4u pd=103.8u         $ MnB plus MnA2 at 118 vbp fingers

* ------------------------------------------------------------------------------
* Node C
* ------------------------------------------------------------------------------
Xmpc1  npc  npc  vdd  vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u              $ wide for headroom at ss, 85 C, 1.08 V
Xmpc2  nc   npc  vdd  vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
Xmn5   npl  nc   vss  vss sg13_lv_nmos w=13.5u l=2.5u as=4.59p ad=4.59p ps=27.68u pd=27.68u                  $ gm5 = gmB cancels node B loss
XC3    nc   vss  cap_cmim w=19.6u l=19.6u                                                                    $ node C time constant equal to node B with the drawn wiring

* ------------------------------------------------------------------------------
* Node C sink
* ------------------------------------------------------------------------------
* The sink is folded from vbp here rather than taken from the bias block's
* vbn, so MnB, Mpb and the returns into np all follow one line.
Xmpsd  nsd  vbp  vdd  vdd sg13_lv_pmos w=25.5u l=2u ng=51 as=4.92p ad=4.92p ps=45.68u pd=45.68u
Xmnsd  nsd  nsd  vss  vss sg13_lv_nmos w=25.5u l=4u ng=51 as=4.92p ad=4.92p ps=45.68u pd=45.68u
Xmnsc  nc   nsd  vss  vss sg13_lv_nmos w=27u l=4u ng=54 as=5.28p ad=5.13p ps=49.12u pd=47.52u            $ sets MnB, 44 uA at typ

* ------------------------------------------------------------------------------
* Feedback into node A
* ------------------------------------------------------------------------------
Xmpr   npl  vbp  vdd  vdd sg13_lv_pmos w=36.5u l=2u ng=73 as=7.01p ad=7.01p ps=65.04u pd=65.04u          $ returns the copies DC but 26 uA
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
Xmcas2 npc  vcas npcl vss sg13_lv_nmos w=24u l=0.5u ng=24 as=4.86p ad=4.56p ps=35.72u pd=33.12u
Xmpcr  vcas vbp  vdd  vdd sg13_lv_pmos w=6u l=2u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u
Xmcr1  vcas vcas ncr  vss sg13_lv_nmos w=10u l=0.5u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u              $ Mcas density
Xmcr2  ncr  ncr  vss  vss sg13_lv_nmos w=6u l=2.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u                 $ half of MnB density
.ends busq_intg_b
