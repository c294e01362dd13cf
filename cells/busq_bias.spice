* ==============================================================================
* busq_bias.spice           reference mirror and f0 trim
* ==============================================================================
* Every mirror finger on a line has the same width, because sg13_lv current per
* micron depends on the finger width. vbq fingers carry 1.18 uA at 27 C. The
* trimmed line carries (24 + code) of them, so a step is at most 1/24 of it.

.subckt busq_bias vdd vss vbq vbp trim_f3 trim_f2 trim_f1 trim_f0

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
Xmpref vbq vbq vdd vdd sg13_lv_pmos w=8.5u l=2u ng=17 as=1.65p ad=1.65p ps=15.7u pd=15.7u    $ 1.18 uA a finger from the 20 uA pin

* ------------------------------------------------------------------------------
* f0 trim DAC
* ------------------------------------------------------------------------------
Xmpfix vbn vbq vdd vdd sg13_lv_pmos w=12u  l=2u ng=24 as=2.43p ad=2.28p ps=22.72u pd=21.12u $ fixed part sets the largest step
Xmpt0  st0 vbq vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmpt1  st1 vbq vdd vdd sg13_lv_pmos w=1u   l=2u ng=2  as=0.34p ad=0.19p ps=3.36u pd=1.76u
Xmpt2  st2 vbq vdd vdd sg13_lv_pmos w=2u   l=2u ng=4  as=0.53p ad=0.38p ps=5.12u pd=3.52u
Xmpt3  st3 vbq vdd vdd sg13_lv_pmos w=4u   l=2u ng=8  as=0.91p ad=0.76p ps=8.64u pd=7.04u

Xmps0  st0 trim_fb0 vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch drop stays below 20 mV
Xmps1  st1 trim_fb1 vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmps2  st2 trim_fb2 vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmps3  st3 trim_fb3 vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Pin inverters
* ------------------------------------------------------------------------------
Xmpi0  trim_fb0 trim_f0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni0  trim_fb0 trim_f0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpi1  trim_fb1 trim_f1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni1  trim_fb1 trim_f1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpi2  trim_fb2 trim_f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni2  trim_fb2 trim_f2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpi3  trim_fb3 trim_f3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni3  trim_fb3 trim_f3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Trimmed lines
* ------------------------------------------------------------------------------
Xmnbn  vbn vbn vss vss sg13_lv_nmos w=16u l=4u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u  $ long, so vbp follows vbn at any supply
Xmnbp  vbp vbn vss vss sg13_lv_nmos w=16u l=4u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u
Xmpbp  vbp vbp vdd vdd sg13_lv_pmos w=23u l=2u ng=46 as=4.52p ad=4.37p ps=42.08u pd=40.48u  $ 0.82 uA a finger, one Mnq1 unit's current
.ends busq_bias
