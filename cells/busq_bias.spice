* ==============================================================================
* busq_bias.spice           reference mirror and f0 trim
* ==============================================================================
* Every mirror finger on a line has the same width, because sg13_lv current per
* micron depends on the finger width. vbq fingers carry 1.18 uA at 27 C.
*
* Each trim bit scales one side of the chain, so the four ratios multiply and
* the steps stay near equal: trim_f0 adds 4 output fingers to 59 on vbp's
* NMOS copy (63:59), trim_f1 takes 7 of the 57 vbn diode fingers out (57:50),
* trim_f2 adds 6 vbq fingers to 20 (26:20), and trim_f3 takes 18 of the 44
* vbp diode fingers out (44:26), so each vbp finger and every core source
* copies 1.69 times more. Every step is 6.5 to 6.9% of the current at typ, the
* range spans 2.68 times, and f0 rises with every code. Two linear bits on a
* fixed base leave a first step of 1/14, which is 4.1% in busq_fd's f0.
*
* Both sides of the vbn to vbp mirror are cascoded from vcn, so every bottom
* finger sees the same drain voltage on vbn and on vbp, and vbp's swing with
* the supply stays off the copy. A switched NMOS group is turned off at its
* cascode gate, a switched PMOS group at its gate, so no switch carries the
* mirrored current.

.subckt busq_bias vdd vss vbq vbp trim_f3 trim_f2 trim_f1 trim_f0

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
Xmpref  vbq vbq vdd vdd sg13_lv_pmos w=8.5u l=2u ng=17 as=1.69p ad=1.69p ps=15.76u pd=15.76u   $ 1.18 uA a finger from the 20 uA pin

* ------------------------------------------------------------------------------
* vbn line and trim_f2
* ------------------------------------------------------------------------------
Xmpfix  vbn vbq vdd vdd sg13_lv_pmos w=10u l=2u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u       $ fixed part
Xmpt2_0 vbn g2  vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ one unit a line, each its own mismatch draw
Xmpt2_1 vbn g2  vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmpt2_2 vbn g2  vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmpt2_3 vbn g2  vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmpt2_4 vbn g2  vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmpt2_5 vbn g2  vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The gate switch carries no current, so the units copy vbq exactly when on.
Xmnp2   g2  trim_f2  vbq vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpp2   g2  trim_fb2 vbq vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmpu2   g2  trim_f2  vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Pin inverters
* ------------------------------------------------------------------------------
Xmpi0   trim_fb0 trim_f0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni0   trim_fb0 trim_f0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpi2   trim_fb2 trim_f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni2   trim_fb2 trim_f2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpi3   trim_fb3 trim_f3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni3   trim_fb3 trim_f3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* vcn sits 0.50 V above ground at typ and puts the bottom drains at 0.16 to
* 0.18 V. The gate drivers run from vcn and draw no current, so a switched
* group's cascode gate equals vcn when it is on. Their PMOS body sits on vcn.
Xmpcb   vcn vbq vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ one vbq finger
Xmncb   vcn vcn vss vss sg13_lv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ long, so vcn exceeds a cascode's VGS by a bottom drain
Xmpg0   vc0 trim_fb0 vcn vcn sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmng0   vc0 trim_fb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpg1   vc1 trim_f1  vcn vcn sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmng1   vc1 trim_f1  vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* vbn to vbp mirror, trim_f1 and trim_f0
* ------------------------------------------------------------------------------
Xmnbn   xn  vbn vss vss sg13_lv_nmos w=25u l=4u ng=50 as=4.9p ad=4.75p ps=45.6u pd=44u            $ diode, gate on its cascode's drain
Xmncn   vbn vcn xn  vss sg13_lv_nmos w=25u l=1u ng=50 as=4.9p ad=4.75p ps=45.6u pd=44u
Xmnb1   x1  vbn vss vss sg13_lv_nmos w=3.5u l=4u ng=7 as=0.74p ad=0.74p ps=6.96u pd=6.96u         $ trim_f1 takes these out, 57:50
Xmnc1   vbn vc1 x1  vss sg13_lv_nmos w=3.5u l=1u ng=7 as=0.74p ad=0.74p ps=6.96u pd=6.96u
Xmnbp   xp  vbn vss vss sg13_lv_nmos w=29.5u l=4u ng=59 as=5.68p ad=5.68p ps=52.72u pd=52.72u     $ fixed output
Xmncp   vbp vcn xp  vss sg13_lv_nmos w=29.5u l=1u ng=59 as=5.68p ad=5.68p ps=52.72u pd=52.72u
Xmnb0   x0  vbn vss vss sg13_lv_nmos w=2u l=4u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u           $ trim_f0 adds these, 63:59
Xmnc0   vbp vc0 x0  vss sg13_lv_nmos w=2u l=1u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u

* ------------------------------------------------------------------------------
* vbp diode and trim_f3
* ------------------------------------------------------------------------------
Xmpbp   vbp vbp vdd vdd sg13_lv_pmos w=13u l=2u ng=26 as=2.62p ad=2.47p ps=24.48u pd=22.88u       $ 0.95 uA a finger at code 1000, one Mnq1 unit's current
Xmpb3   vbp g3  vdd vdd sg13_lv_pmos w=9u l=2u ng=18 as=1.86p ad=1.71p ps=17.44u pd=15.84u        $ trim_f3 takes these out, 44:26
Xmnp3   g3  trim_fb3 vbp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpp3   g3  trim_f3  vbp vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmpu3   g3  trim_fb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends busq_bias
