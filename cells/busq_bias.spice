* ==============================================================================
* busq_bias.spice           reference mirror and f0 trim
* ==============================================================================
* Every mirror finger on a line has the same width, because sg13_lv current per
* micron depends on the finger width. vbq fingers carry 1.18 uA at 27 C.
*
* trim_f[2:0] adds vbq fingers to 14 fixed ones, so vbn carries 14 to 21 of
* them. trim_f3 raises the vbn to vbp ratio from 28:28 to 44:28, so code 1000
* sits one small step above code 0111. Every step is then at most 1/14 of
* the current, while the range spans 2.4 times.

.subckt busq_bias vdd vss vbq vbp trim_f3 trim_f2 trim_f1 trim_f0

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
Xmpref vbq vbq vdd vdd sg13_lv_pmos w=8.5u l=2u ng=17 as=1.69p ad=1.69p ps=15.76u pd=15.76u     $ 1.18 uA a finger from the 20 uA pin

* ------------------------------------------------------------------------------
* Low bits
* ------------------------------------------------------------------------------
Xmpfix vbn vbq vdd vdd sg13_lv_pmos w=7u   l=2u ng=14 as=1.48p ad=1.33p ps=13.92u pd=12.32u     $ fixed part sets the largest step
Xmpt0_0 st0 vbq vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ one unit a line, each its own mismatch draw
Xmpt1_0 st1 vbq vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmpt1_1 st1 vbq vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmpt2_0 st2 vbq vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmpt2_1 st2 vbq vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmpt2_2 st2 vbq vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmpt2_3 st2 vbq vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

Xmps0  st0 trim_fb0 vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ switch drop stays below 20 mV
Xmps1  st1 trim_fb1 vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmps2  st2 trim_fb2 vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Pin inverters
* ------------------------------------------------------------------------------
Xmpi0  trim_fb0 trim_f0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni0  trim_fb0 trim_f0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpi1  trim_fb1 trim_f1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni1  trim_fb1 trim_f1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpi2  trim_fb2 trim_f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni2  trim_fb2 trim_f2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Trimmed lines
* ------------------------------------------------------------------------------
Xmnbn  vbn vbn vss vss sg13_lv_nmos w=14u  l=4u ng=28 as=2.81p ad=2.66p ps=26.24u pd=24.64u     $ long, so vbp follows vbn at any supply
Xmnbp  vbp vbn vss vss sg13_lv_nmos w=14u  l=4u ng=28 as=2.81p ad=2.66p ps=26.24u pd=24.64u
Xmnb3  sb3 vbn vss vss sg13_lv_nmos w=8u   l=4u ng=16 as=1.61p ad=1.52p ps=15.04u pd=13.44u     $ trim_f3 ratio 44:28
Xmns3  vbp trim_f3 sb3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ switch drop stays below 20 mV
Xmpbp  vbp vbp vdd vdd sg13_lv_pmos w=16u  l=2u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u     $ 0.81 uA a finger at code 1000, one Mnq1 unit's current
.ends busq_bias
