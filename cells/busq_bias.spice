* ==============================================================================
* busq_bias.spice           reference mirror and f0 trim
* ==============================================================================
* Every mirror finger on a line has the same width, because sg13_lv current per
* micron depends on the finger width. vbq fingers carry 1.18 uA at 27 C.
*
* trim_f[2:0] adds vbq fingers to 12 fixed ones, so vbn carries 12 to 19 of
* them. trim_f3 raises the vbn to vbp ratio from 28:28 to 47:28, so code 1000
* sits one small step above code 0111. Every step is then at most 1/12 of
* the current, while the range spans 2.66 times.

.subckt busq_bias vdd vss vbq vbp trim_f3 trim_f2 trim_f1 trim_f0

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
Xmpref vbq vbq vdd vdd sg13_lv_pmos w=8.5u l=2u ng=17 as=1.69p ad=1.69p ps=15.76u pd=15.76u     $ 1.18 uA a finger from the 20 uA pin

* ------------------------------------------------------------------------------
* Low bits
* ------------------------------------------------------------------------------
Xmpfix vbn vbq vdd vdd sg13_lv_pmos w=6u l=2u ng=12 as=1.29p ad=1.14p ps=12.16u pd=10.56u       $ fixed part sets the largest step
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
Xmnb3  sb3 vbn vss vss sg13_lv_nmos w=9.5u l=4u ng=19 as=1.88p ad=1.88p ps=17.52u pd=17.52u     $ trim_f3 ratio 47:28
Xmns3  vbp trim_f3 sb3 vss sg13_lv_nmos w=3u l=0.13u ng=3 as=0.72p ad=0.72p ps=5.44u pd=5.44u         $ switch drop stays below 20 mV
Xmpbp  vbp vbp vdd vdd sg13_lv_pmos w=13.5u l=2u ng=27 as=2.64p ad=2.64p ps=24.56u pd=24.56u     $ 0.91 uA a finger at code 1000, one Mnq1 unit's current; raised for the drawn wiring
.ends busq_bias
